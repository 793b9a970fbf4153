* ------------------------------------------------------------
* leak.sp   fuse current with enable low
* ------------------------------------------------------------
.param iref_ua=10
.include rig.spice

* enable low: the sequencer's reset state
* Every fuse is intact (500 ohm) and metered. Every pin is low but DIS and DISR.
vdis  pdis  0 {vdd}
vdisr pdisr 0 {vdd}
vs0   ps0   0 0
vs1   ps1   0 0
vs2   ps2   0 0
vs3   ps3   0 0
vs4   ps4   0 0
vs5   ps5   0 0
vs6   ps6   0 0
vs7   ps7   0 0
vs8   ps8   0 0
vs9   ps9   0 0
vs10  ps10  0 0
vs11  ps11  0 0
vs12  ps12  0 0
vs13  ps13  0 0
vs14  ps14  0 0
vs15  ps15  0 0
vben  pben  0 0
vts1  pts1  0 0
vts2  pts2  0 0
vts5  pts5  0 0
vlclk plclk 0 0

* Taken from a transient, after 1 us, because an operating point that fails
* falls back to a transient one and can leave nodes unsettled.
.control
save i(vf0) i(vf1) i(vf2) i(vf3) i(vf4) i(vf5) i(vf6) i(vf7) i(vf8) i(vf9) i(vf10) i(vf11)
+ i(vf12) i(vf13) i(vf14) i(vf15)
tran 1n 1.2u
let ifuse_max_na = 0
foreach meter vf0 vf1 vf2 vf3 vf4 vf5 vf6 vf7 vf8 vf9 vf10 vf11 vf12 vf13 vf14 vf15
  meas tran iaverage avg i($meter) from=1u to=1.2u
  let inano = 1e9*abs(iaverage)
  if inano gt ifuse_max_na
    let ifuse_max_na = inano
  end
end
print ifuse_max_na
.endc

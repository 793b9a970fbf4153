* ------------------------------------------------------------
* leak.sp   fuse current with enable low
* ------------------------------------------------------------
.param iref_ua=10
.include rig.spice

* enable low: the sequencer's reset state on every pin
* Every fuse is intact (500 ohm) and metered.
.include reset_pins.spice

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

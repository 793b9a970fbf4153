* ------------------------------------------------------------
* read.sp   fuse row read in modes 00, 01 and 10
* ------------------------------------------------------------
* The read bench's deck: read.tcl runs it with the corner's header and
* netlist in place of its includes.
.param iref_ua=10
.include read_rig.spice

* three reads: mode 00, 01, 10
ven  pen  0 pwl(0 0 25n 0 25.1n {vdd} 2250n {vdd} 2250.1n 0 2325n 0 2325.1n {vdd}
+ 4550n {vdd} 4550.1n 0 4625n 0 4625.1n {vdd} 6850n {vdd} 6850.1n 0)
vtm1 ptm1 0 pwl(0 0 4580n 0 4580.1n {vdd})
vtm0 ptm0 0 pwl(0 0 2280n 0 2280.1n {vdd} 4580n {vdd} 4580.1n 0)

.control
save v(done) v(dout) v(vdd) i(vdd) i(vdig) i(vf0) i(vf1) i(vf2) i(vf3) i(vf4) i(vf5) i(vf6) i(vf7)
+ i(vf8) i(vf9) i(vf10) i(vf11) i(vf12) i(vf13) i(vf14) i(vf15)
* fuse row 1001 1101 0010 1011 (fuse 0 first)
* Blown fuses are 10 kohm, 1 Mohm and 1 Gohm, intact ones 500 ohm and one
* short (1 mohm).
compose rows values 10k 500 1m 1meg 1g 10k 500 10k 500 500 1meg 500 10k 500 1g 10k
let fuse = 0
while fuse lt 16
  let value = rows[fuse]
  alter rf$&fuse = $&value
  let fuse = fuse + 1
end
tran 50p 6860n 0 1n
meas tran vrail find v(vdd) at=1n
let vmid = vrail/2

* bits against the row, after each done
compose expected values 1 0 0 1 1 1 0 1 0 0 1 0 1 0 1 1
compose enable_rise values 25n 2325n 4625n
let errors = 0
let read = 0
while read lt 3
  let start = enable_rise[read]
  let stop = start + 2225n
  let tdone = 0
  set bits = ""
  meas tran tdone when v(done)=vmid rise=1 from=$&start to=$&stop
  if tdone lt start + 2100n
    * missing or early done: every bit of the row counts as lost
    let errors = errors + 16
  else
    let bit = 0
    while bit lt 16
      let tsample = tdone - (16 - bit)*20n + 10n
      meas tran vbit find v(dout) at=$&tsample
      let got = vbit gt vmid
      set bits = "$bits$&got"
      if got ne expected[bit]
        let errors = errors + 1
      end
      let bit = bit + 1
    end
  end
  if read eq 0
    echo "mode 00, fuse 0 to 15: $bits"
  end
  if read eq 1
    echo "mode 01, fuse 0 to 15: $bits"
  end
  if read eq 2
    echo "mode 10, fuse 0 to 15: $bits"
  end
  let read = read + 1
end

* largest fuse current
let ifuse_pk_ua = 0
foreach meter vf0 vf1 vf2 vf3 vf4 vf5 vf6 vf7 vf8 vf9 vf10 vf11 vf12 vf13 vf14 vf15
  let ipeak = 1e6*vecmax(abs(i($meter)))
  if ipeak gt ifuse_pk_ua
    let ifuse_pk_ua = ipeak
  end
end

* supplies over the first read: the analog blocks, and the pin drivers
* with the analog pins' charge
meas tran iavg avg i(vdd) from=25n to=2150n
meas tran idrive avg i(vdig) from=25n to=2150n
let idd_analog_ua = -1e6*iavg
let idd_drive_ua = -1e6*idrive
print errors ifuse_pk_ua idd_analog_ua idd_drive_ua
.endc

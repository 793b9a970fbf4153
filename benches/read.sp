* ------------------------------------------------------------
* read.sp   fuse row read in modes 00, 01 and 10
* ------------------------------------------------------------
.param iref_ua=10
.include read_rig.spice

* three reads: mode 00, 01, 10
ven  pen  0 pwl(0 0 25n 0 25.1n {vdd} 1850n {vdd} 1850.1n 0 1925n 0 1925.1n {vdd}
+ 3750n {vdd} 3750.1n 0 3825n 0 3825.1n {vdd} 5650n {vdd} 5650.1n 0)
vtm1 ptm1 0 pwl(0 0 3780n 0 3780.1n {vdd})
vtm0 ptm0 0 pwl(0 0 1880n 0 1880.1n {vdd} 3780n {vdd} 3780.1n 0)

.control
save v(done) v(dout) v(vdd) i(vdd) i(vf0) i(vf1) i(vf2) i(vf3) i(vf4) i(vf5) i(vf6) i(vf7)
+ i(vf8) i(vf9) i(vf10) i(vf11) i(vf12) i(vf13) i(vf14) i(vf15)
tran 50p 5660n
meas tran vrail find v(vdd) at=1n
let vmid = vrail/2

* bits against the row, after each done
compose expected values 1 0 0 1 1 1 0 1 0 0 1 0 1 0 1 1
compose enable_rise values 25n 1925n 3825n
let errors = 0
let read = 0
while read lt 3
  let start = enable_rise[read]
  let stop = start + 1825n
  let tdone = 0
  set bits = ""
  meas tran tdone when v(done)=vmid rise=1 from=$&start to=$&stop
  if tdone lt start + 1760n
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

* supply current over the first read
meas tran iavg avg i(vdd) from=25n to=1800n
let idd_avg_ua = -1e6*iavg
print errors ifuse_pk_ua idd_avg_ua
.endc

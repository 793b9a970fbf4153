* ------------------------------------------------------------
* latency.sp   select edge to latched bit, 10 kohm fuse
* ------------------------------------------------------------
.param iref_ua=10
.param t_first=20n
.include rig.spice
.include sequence.spice

* mode 10: a 500 ohm fuse, then a 10 kohm one
vts1 pts1 0 0
vts2 pts2 0 0
vts5 pts5 0 {vdd}

.control
alter rf1 = 10k
save v(q) v(vdd) v(s1)
tran 20p 145n
meas tran vrail find v(vdd) at=1n
let vmid = vrail/2

* from the select edge at the column select's input
meas tran tselect when v(s1)=vmid rise=1
* a wrong or missing bit prints 1000 ns
let tq = 0
meas tran tq when v(q)=vmid rise=1 from=100n
if tq gt 0
  let t_latch_ns = 1e9*(tq - tselect)
else
  let t_latch_ns = 1000
end
meas tran qfirst find v(q) at=98n
if qfirst gt vmid
  let t_latch_ns = 1000
end
print t_latch_ns
.endc

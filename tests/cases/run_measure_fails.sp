* figures::run case: a measure that fails, then a figure
* The source never reaches 2 V, so tdone fails; x prints 0.5.
vx a 0 pwl(0 0 1u 1)
rx a 0 1k
.control
tran 10n 1u
meas tran tdone when v(a)=2 rise=1
let x = 0.5
print x
.endc
.end

* figures::run case: a clean run, with a figure named errors
vx a 0 1
rx a 0 1k
.control
op
let x = v(a)*2
let errors = 0
print x errors
.endc
.end

* staged transient
.tran 1n 2u uic
r1 a 0 1k
.control
stop when time > 1u
run
option reltol=1e-6
delete all
resume
meas tran level find v(a) at=1.5u
.endc
.end

* no transient command
r1 a 0 1k
.control
op
.endc
.end

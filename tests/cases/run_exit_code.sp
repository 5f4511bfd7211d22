bench that leaves ngspice with exit code 3
vtop top 0 dc 1
r1 top 0 1k

.control
op
quit 3
.endc
.end

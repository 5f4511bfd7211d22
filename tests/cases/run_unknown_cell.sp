bench that calls a subcircuit nobody defines
vtop top 0 dc 1
x1 top 0 nosuchcell

.control
op
.endc
.end

resistive divider without kit devices
vtop top 0 dc 1
r1 top mid 1k
r2 mid 0 1k

.control
op
let ratio = v(mid)
print ratio
.endc
.end

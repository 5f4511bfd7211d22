bench whose control block reads a vector that does not exist
vtop top 0 dc 1
r1 top 0 1k

.control
op
let x = nosuchvector
print i(vtop)
.endc
.end

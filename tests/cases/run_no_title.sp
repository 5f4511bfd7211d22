
vtop top 0 dc 1
r1 top 0 1k
.op
.end

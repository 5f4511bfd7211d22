bench whose measure asks for a level the source never reaches
vtop top 0 pulse 0 1 1n 1n 1n 5n 10n
r1 top 0 1k
.tran 0.1n 20n
.meas tran t_cross when v(top)=2 rise=1
.end

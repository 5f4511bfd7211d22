RC node released from a 50 mV step, tau = 100 ns, held and recorded as benches/cmstep.sp does
* Recovery into 2% of the step takes tau ln(50) = 391.2 ns.

.param held=1 t_release=5n edge=1n
Vrest rest 0 0.9
R1 out rest 100k
C1 out 0 1p

Vhold hold 0 0.9
Vctl ctl 0 pwl(0 {held} {t_release} {held} {t_release + edge} 0)
S1 out hold ctl 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alterparam held = 0
reset
op
let out_cm = v(out)
wrdata oppoint out_cm
set rest = $$&out_cm
destroy all

alterparam held = 1
foreach sign 1 -1
  reset
  let level = $$rest + 0.05 * $$sign
  alter vhold dc = $$&level
  tran 0.5n 2u 0 2n
  let cm = v(out)
  set name = step_rc_{$$sign}
  wrdata $$name cm v(ctl) v(hold)
  destroy all
end
.endc

.end

ct_integrator common-mode step testbench: outputs released 50 mV above and below rest, code 16, RZ high and low
* The closed integrator of the noise bench, with both outputs held through switches at
* 50 mV above or below their resting common mode and then released. benches/cmstep_post.py
* reads how long the output common mode takes to come back into a band of 2% of the step.

* supplies, references and static controls
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vcmo vcmo 0 {vcmo}
Vcm vcm 0 {vin_cm}
Vcha cha 0 {vdd}
Vchb chb 0 0
Vrz rz 0 pwl(0 {vdd} {t_rz} {vdd} {t_rz + edge} {vdd * (1 - rz_low)})
Vrzb rzb 0 pwl(0 0 {t_rz} 0 {t_rz + edge} {vdd * rz_low})
Vsel sel16 0 {vdd}

* the pair's design current, read back beside the simulated one
Vpair pair_design 0 {i_pair}

Xdut vcm vcm sump sumn voutp voutn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sel16 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rz rzb cha chb vcmo ibias vdd 0 ct_integrator
Xdac sump sumn voutp voutn vcm bench_dac
Cp voutp 0 {c_load}
Cn voutn 0 {c_load}

* RZ low leaves X without a DC path, and an operating point there puts the outputs
* some 0.2 V below VCMO at tt. So every run starts at the resting point of RZ high, and
* with rz_low=1 RZ falls at t_rz. X then keeps the charge that it had at rest, and the
* switches close only after that, at t_close. Holding the outputs from the operating
* point instead would leave X charged to the step, and the outputs settled about 7 mV
* away from rest at tt.
.param rz_low=0 held_start=1 held=1 t_rz=2n t_close=1n t_release=5n edge=1n

* hold level and switches
* The switches open when ctl falls through vt, half way down the edge. The post script
* takes that crossing as the release, so vt and the 1 V swing of ctl must stay as they are.
Vhold hold 0 {vcmo}
Vctl ctl 0 pwl(0 {held_start} {t_close} {held_start} {t_close + edge} {held}
+ {t_release} {held} {t_release + edge} 0)
Sp voutp hold ctl 0 hold_switch
Sn voutn hold ctl 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* resting point, RZ high and the switches open
alterparam held_start = 0
alterparam held = 0
reset
op
let out_cm = (v(voutp) + v(voutn)) / 2
let pair_a = @m.xdut.xota.xmpa.msky130_fd_pr__pfet_01v8[id]
let pair_b = @m.xdut.xota.xmpb.msky130_fd_pr__pfet_01v8[id]
wrdata oppoint out_cm v(vcmo) pair_a pair_b v(pair_design)
set rest_high = $&out_cm
destroy all

* resting level with RZ low, from a run with the switches open
alterparam rz_low = 1
reset
tran 0.5n 1u 0 4n
let cm = (v(voutp) + v(voutn)) / 2
wrdata rest_rzlow cm
let last = cm[length(cm) - 1]
set rest_low = $&last
destroy all

* held 50 mV up and down, released, and recorded to 5 us, since RZ high settles slowly
alterparam held_start = 1
alterparam held = 1
alterparam rz_low = 0
foreach sign 1 -1
  reset
  let level = $rest_high + 0.05 * $sign
  alter vhold dc = $&level
  tran 0.5n 5u 0 4n
  let cm = (v(voutp) + v(voutn)) / 2
  set name = step_rzhigh_{$sign}
  wrdata $name cm v(ctl) v(hold)
  destroy all
end

* with RZ low, held from 10 to 300 ns
alterparam held_start = 0
alterparam t_close = 10n
alterparam t_release = 300n
alterparam rz_low = 1
foreach sign 1 -1
  reset
  let level = $rest_low + 0.05 * $sign
  alter vhold dc = $&level
  tran 0.5n 2.5u 0 4n
  let cm = (v(voutp) + v(voutn)) / 2
  set name = step_rzlow_{$sign}
  wrdata $name cm v(ctl) v(hold)
  destroy all
end
.endc

.end

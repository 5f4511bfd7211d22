ct_integrator start-up in its closed loop from VDD at 0 V
* Every supply, reference and asserted control ramps with VDD, so no node starts outside
* the rails. The bench DAC closes the loop at code 16 with RZ and CHA asserted. The test
* runs it at every corner of the specification, each with its process and temperature.
.include $XHIGH_PO
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process
.include $netlist/gain_network.spice
.include $netlist/ota_core.spice
.include $netlist/chopper_in.spice
.include $netlist/int_cap.spice
.include $netlist/ct_integrator.spice
.include $netlist/bench_values.spice
.include $netlist/bench_dac.spice
.temp $temp
.option noinit
.param vdd=1.8 ramp=20u

* ramped supplies, references and controls
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Ibias vdd ibias PWL(0 0 {ramp} $ibias_final)
Vcmo vcmo 0 PWL(0 0 {ramp} {vcmo})
Vcm vcm 0 PWL(0 0 {ramp} {vin_cm})
Vcha cha 0 PWL(0 0 {ramp} {vdd})
Vrz rz 0 PWL(0 0 {ramp} {vdd})
Vsel sel16 0 PWL(0 0 {ramp} {vdd})
Vchb chb 0 0
Vrzb rzb 0 0

* the pair's design current, read back beside the simulated one
Vpair pair_design 0 {i_pair}

Xdut vcm vcm sump sumn voutp voutn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sel16 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rz rzb cha chb vcmo ibias vdd 0 ct_integrator
Xdac sump sumn voutp voutn vcm bench_dac
Cp voutp 0 {c_load}
Cn voutn 0 {c_load}

.control
set wr_vecnames
set wr_singlescale
save voutp voutn vcmo pair_design
save @m.xdut.xota.xmpa.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmpb.msky130_fd_pr__pfet_01v8[id]

* 20 us of ramp and 20 us held. In a 60 us run the output common mode and the pair
* current at 30 us already matched the end to seven digits. The 0.1 us ceiling on the
* step gives 400 points or more.
tran 0.1u 40u 0 0.1u
let last = length(time) - 1
let points = length(time)
let end_time = time[last]
let end_cm = (v(voutp)[last] + v(voutn)[last]) / 2
let end_diff = v(voutp)[last] - v(voutn)[last]
let end_vcmo = v(vcmo)[last]
let end_pair_a = @m.xdut.xota.xmpa.msky130_fd_pr__pfet_01v8[id][last]
let end_pair_b = @m.xdut.xota.xmpb.msky130_fd_pr__pfet_01v8[id][last]
let end_design = v(pair_design)[last]
print points end_time end_cm end_diff end_pair_a end_pair_b

* one row at the last time point, for benches/oppoint.py
setplot new
let time = tran1.end_time
let out_cm = tran1.end_cm
let vcmo = tran1.end_vcmo
let pair_a = tran1.end_pair_a
let pair_b = tran1.end_pair_b
let pair_design = tran1.end_design
wrdata startup_end out_cm v(vcmo) pair_a pair_b v(pair_design)
.endc
.end

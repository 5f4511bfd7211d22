ct_integrator closed-loop feedback sign: release from a 40 mV differential output
* The block is symmetric, so the operating point converges with either sign of the DAC's
* feedback. The .ic holds the outputs 40 mV apart while ngspice solves the operating
* point (no uic) and lets them go at t = 0. Negative feedback brings them back together
* with R_D C_int (about 92 ns), and positive feedback runs them to the rails.
.include $XHIGH_PO
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $netlist/gain_network.spice
.include $netlist/ota_core.spice
.include $netlist/chopper_in.spice
.include $netlist/int_cap.spice
.include $netlist/ct_integrator.spice
.include $netlist/bench_values.spice
.include $netlist/bench_dac.spice
.temp 27
.param vdd=1.8

* supplies, references and static controls
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vcmo vcmo 0 {vcmo}
Vcm vcm 0 {vin_cm}
Vcha cha 0 {vdd}
Vchb chb 0 0
Vrz rz 0 {vdd}
Vrzb rzb 0 0
Vsel sel16 0 {vdd}

* code 16, both inputs at vin_cm
Xdut vcm vcm sump sumn voutp voutn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sel16 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rz rzb cha chb vcmo ibias vdd 0 ct_integrator
Xdac sump sumn voutp voutn vcm bench_dac
Cp voutp 0 {c_load}
Cn voutn 0 {c_load}

.ic v(voutp)={vcmo+0.02} v(voutn)={vcmo-0.02}

.control
* 3 us is over 30 time constants of the loop, and the 5 ns ceiling on the step gives
* 600 points or more, about 18 per time constant.
tran 1n 3u 0 5n
let diff = v(voutp) - v(voutn)
let last = length(time) - 1
let diff_start = diff[0]
let diff_end = diff[last]
let points = length(time)
print diff_start diff_end points
.endc
.end

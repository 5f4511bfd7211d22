Bench DAC resistor alone: resistance at 125, 27 and -40 C, thermal noise at 125 C
* One R_D of bench_dac_res from a 1 mA source to ground. The source is also the noise
* input, so inoise_spectrum is the resistor's own noise current.
.include $XHIGH_PO
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $netlist/bench_values.spice
.include $netlist/bench_dac.spice

Iprobe 0 probe dc 1e-3 ac 1
Rd probe 0 bench_dac_res r={r_dac} noisy={dac_noisy}

.control
* resistance
option temp=125
op
let r_hot = v(probe) / 1e-3
print r_hot
option temp=27
op
let r_room = v(probe) / 1e-3
print r_room
option temp=-40
op
let r_cold = v(probe) / 1e-3
print r_cold

* noise as the bench DAC is read, then switched on as benches/noise.sp does
option temp=125
noise v(probe) iprobe lin 1 10k 10k 1
let quiet_onoise = onoise_spectrum
print quiet_onoise
destroy all

alterparam dac_noisy=1
reset
option temp=125
noise v(probe) iprobe lin 1 10k 10k 1
let noisy_inoise = inoise_spectrum
let noisy_own = onoise_rd
print noisy_inoise noisy_own
.endc
.end

Noise gain of the gain network, int_cap and bench DAC around an ideal amplifier at code 16
* The amplifier is two E sources, inverting from XP to VOUTN as ota_core is. R_n sits in
* series with its P input, which draws no current, so R_n adds only its noise 4kT R_n.
.include $XHIGH_PO
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $netlist/gain_network.spice
.include $netlist/int_cap.spice
.include $netlist/bench_values.spice
.include $netlist/bench_dac.spice
.temp 27
.param vdd=1.8 amp_gain=$amp_gain r_n=$r_n

* static controls and references
Vsel sel16 0 {vdd}
Vrz rz 0 {vdd}
Vcm vcm 0 {vin_cm}
Vcmo vcmo 0 {vcmo}

* differential input about vin_cm from one source
Vin vd 0 dc 0 ac 1
Einp vinp vcm vd 0 0.5
Einn vinn vcm vd 0 -0.5

Xnet vinp vinn sump sumn xp xn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sel16 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rz 0 gain_network
Xcap xp xn voutp voutn int_cap
Xdac sump sumn voutp voutn vcm bench_dac

* ideal amplifier
Rn xp amp_p {r_n}
Eoutp voutp vcmo amp_p xn {amp_gain/2}
Eoutn voutn vcmo xn amp_p {amp_gain/2}

.control
ac lin 1 10k 10k
let closed_gain = mag(v(voutp) - v(voutn))
print closed_gain

noise v(voutp, voutn) vin lin 1 10k 10k 1
let rn_onoise = onoise_rn
print rn_onoise
.endc
.end

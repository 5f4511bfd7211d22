ct_integrator noise at 10 kHz with the operating point held by a servo, for the noise bench's cross-check
* As benches/noise.sp, but the bench DAC's R_D runs from each summing node to a fixed
* vin_cm, and a noiseless 1 Gohm resistor from each output back to the summing node
* holds the operating point. At 10 kHz its conductance is 4e-6 of the network's, so
* the noise gain is the bench's own.

Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vcmo vcmo 0 {vcmo}
Vcm vcm 0 {vin_cm}
Vcha cha 0 {vdd}
Vchb chb 0 0
Vrz rz 0 {vdd}
Vrzb rzb 0 0
Vsel sel16 0 {vdd}
Vpair pair_design 0 {i_pair}

Vin vd 0 dc 0 ac 1
Einp vinp vcm vd 0 0.5
Einn vinn vcm vd 0 -0.5

Xdut vinp vinn sump sumn voutp voutn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sel16 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rz rzb cha chb vcmo ibias vdd 0 ct_integrator
Xdac sump sumn vcm bench_dac_load
Rservo_p sump voutn 1e9 noisy=0
Rservo_n sumn voutp 1e9 noisy=0
Cp voutp 0 {c_load}
Cn voutn 0 {c_load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let out_cm = (v(voutp) + v(voutn)) / 2
let out_diff = v(voutp) - v(voutn)
let pair_a = @m.xdut.xota.xmpa.msky130_fd_pr__pfet_01v8[id]
let pair_b = @m.xdut.xota.xmpb.msky130_fd_pr__pfet_01v8[id]
let r_dac = v(vcm, sump) / @r.xdac.rdp[i]
wrdata oppoint out_cm out_diff v(vcmo) pair_a pair_b v(pair_design) r_dac
destroy all

ac lin 1 10k 10k
let gain = mag(v(voutp) - v(voutn))
wrdata gain gain
destroy all

noise v(voutp, voutn) vin lin 1 10k 10k 1
wrdata noise_row all
destroy all

alterparam dac_noisy=1
reset
noise v(voutp, voutn) vin lin 1 10k 10k 1
wrdata noise_dac all
.endc

.end

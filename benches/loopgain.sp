ct_integrator loop-gain testbench: Tian's probe on ota_core in set-ups A and B
* The cells are wired here as ct_integrator wires them, but the top-level wiring
* between gain_network, int_cap, chopper_in and ota_core is not in this bench.
* Each loop is broken by a voltage probe in series and a current probe into its
* driven side. One run injects voltage and the next current, for each state of B in
* each chopper state, and benches/loopgain_post.py combines the two returns into the
* loop gain.
* c_load, vin_cm, vcmo, ibias and i_pair come from the design values include, and
* the DAC's conductance from the bench DAC include.

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcm 0 {vin_cm}
Vcmo vcmo 0 {vcmo}
Vcha cha 0 {vdd}
Vchb chb 0 0

* A: unity feedback through shifts of vcmo - vin_cm (0.5 V), so the inputs sit at
* vin_cm (0.40 V). The differential loop is broken at the outputs, and the CMFB loop
* is closed.
Ia vdd a_ibias {ibias}
Xa_ota a_ip a_in a_op a_on cha chb vcmo a_ibias a_cmo a_cmo vdd 0 ota_core
Xa_chop a_xp a_xn a_ip a_in cha chb 0 chopper_in
Va_p a_lp a_op dc 0 ac 1
Va_n a_ln a_on dc 0 ac 1 180
Ia_p 0 a_op dc 0 ac 0
Ia_n 0 a_on dc 0 ac 0 180
Ca_p a_lp 0 {c_load}
Ca_n a_ln 0 {c_load}
Va_sp a_lp a_xn {vcmo - vin_cm}
Va_sn a_ln a_xp {vcmo - vin_cm}

* B, integrator loop in one of four states: codes 0, 16 and 31 with RZ high, and
* code 16 with RZ low. The bench DAC's conductance returns to AC ground.
* The differential loop is broken at the outputs and the CMFB loop between the CMFB
* amplifier and the top sources. The CMFB loop is read here rather than in A because
* in A the input common mode follows the outputs, which the integrator's does not.
* The integrator has no DC path of its own, so its outputs would float apart at DC.
* 1e9 H in series with the common-mode shift joins each side of X to its output, and
* at 1 Hz its 6 Gohm is far above the network's kilohms.
Vb_rz b_rz 0 {vdd}
Vb_s0 b_s0 0 0
Vb_s16 b_s16 0 {vdd}
Vb_s31 b_s31 0 0
Xb_net vcm vcm b_sp b_sn b_xp b_xn
+ b_s0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 b_s16 0 0 0 0 0 0 0 0 0 0 0 0 0 0 b_s31
+ b_rz 0 gain_network
Xb_dac b_sp b_sn vcm bench_dac_load
Lb_p b_xp b_hp 1e9
Vb_hp b_ln b_hp {vcmo - vin_cm}
Lb_n b_xn b_hn 1e9
Vb_hn b_lp b_hn {vcmo - vin_cm}
Xb_cap b_xp b_xn b_lp b_ln int_cap
Xb_chop b_xp b_xn b_ip b_in cha chb 0 chopper_in
Ib vdd b_ibias {ibias}
Xb_ota b_ip b_in b_op b_on cha chb vcmo b_ibias b_cmo b_cmi vdd 0 ota_core
Vb_p b_lp b_op dc 0 ac 1
Vb_n b_ln b_on dc 0 ac 1 180
Ib_p 0 b_op dc 0 ac 0
Ib_n 0 b_on dc 0 ac 0 180
Vb_cm b_cmi b_cmo dc 0 ac 0
Ib_cm 0 b_cmo dc 0 ac 0
Cb_p b_lp 0 {c_load}
Cb_n b_ln 0 {c_load}

* the pair's design current, read back beside the simulated ones
Vpair pair_design 0 {i_pair}

* Without a nodeset the operating point from zero converged directly at some corners
* only, and whether it did changed with a relative step of 1e-12 in VDD; the source
* stepping that followed ran into the xhigh_po body's overflow at ff -40 C in one CI
* run (doc/ct_integrator.md, "Operating point and feedback sign"). The nodeset starts
* both set-ups at their design common modes, and the operating point then converged
* directly at all five corners under eight such steps. A nodeset steers the solver away
* from a second, latched state and so can hide one (finding 34): the noise bench, which
* sets none, and the start-up transient of tests/test_feedback_sign.py at every corner
* look for that state in the closed integrator at code 16; set-up A and the other
* states of set-up B have no such ramp.
* Gmin stepping can drive the xhigh_po models past their range, where ngspice reports
* an error, so an operating point that does not converge directly is left to source
* stepping.
.nodeset v(a_op)={vcmo} v(a_on)={vcmo} v(a_xp)={vin_cm} v(a_xn)={vin_cm}
+ v(b_op)={vcmo} v(b_on)={vcmo} v(b_xp)={vin_cm} v(b_xn)={vin_cm}
.options gminsteps=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* supply level for the select and chopper lines, then every state by alter.
* On the symmetric schematic the two chopper states read the same to four digits,
* so only CHA high is run.
op
let high = v(vdd)
set supply = $&high
destroy all
foreach flag 1
  let level = $supply * $flag
  alter vcha dc = $&level
  let level = $supply * (1 - $flag)
  alter vchb dc = $&level
  foreach case 0 16 31 32
    let level = $supply * ($case eq 0)
    alter vb_s0 dc = $&level
    let level = $supply * (($case eq 16) or ($case eq 32))
    alter vb_s16 dc = $&level
    let level = $supply * ($case eq 31)
    alter vb_s31 dc = $&level
    let level = $supply * ($case ne 32)
    alter vb_rz dc = $&level

    * operating point of both set-ups, for the latch check
    op
    let a_cm = (v(a_op) + v(a_on)) / 2
    let b_cm = (v(b_op) + v(b_on)) / 2
    let a_pair_a = @m.xa_ota.xmpa.msky130_fd_pr__pfet_01v8[id]
    let a_pair_b = @m.xa_ota.xmpb.msky130_fd_pr__pfet_01v8[id]
    let b_pair_a = @m.xb_ota.xmpa.msky130_fd_pr__pfet_01v8[id]
    let b_pair_b = @m.xb_ota.xmpb.msky130_fd_pr__pfet_01v8[id]
    set name = op_{$flag}_{$case}
    wrdata $name a_cm b_cm v(vcmo) v(pair_design) a_pair_a a_pair_b b_pair_a b_pair_b
    destroy all

    * voltage injection: each return is minus the driven side over the load side
    alter @va_p[acmag] = 1
    alter @va_n[acmag] = 1
    alter @vb_p[acmag] = 1
    alter @vb_n[acmag] = 1
    alter @vb_cm[acmag] = 0
    alter @ia_p[acmag] = 0
    alter @ia_n[acmag] = 0
    alter @ib_p[acmag] = 0
    alter @ib_n[acmag] = 0
    alter @ib_cm[acmag] = 0
    ac dec 10 1 1e9
    let a = -(v(a_op) - v(a_on)) / (v(a_lp) - v(a_ln))
    let b = -(v(b_op) - v(b_on)) / (v(b_lp) - v(b_ln))
    set name = loop_v_{$flag}_{$case}
    wrdata $name a b
    destroy all

    * current injection: each return is what the driven side takes over what the load takes
    alter @va_p[acmag] = 0
    alter @va_n[acmag] = 0
    alter @vb_p[acmag] = 0
    alter @vb_n[acmag] = 0
    alter @ia_p[acmag] = 1
    alter @ia_n[acmag] = 1
    alter @ib_p[acmag] = 1
    alter @ib_n[acmag] = 1
    ac dec 10 1 1e9
    let a = (2 + (i(va_p) - i(va_n))) / -(i(va_p) - i(va_n))
    let b = (2 + (i(vb_p) - i(vb_n))) / -(i(vb_p) - i(vb_n))
    set name = loop_i_{$flag}_{$case}
    wrdata $name a b
    destroy all

    * B's CMFB loop with RZ high and low, in runs of its own with the differential
    * probes at rest. The extracted gain_network is not exactly symmetric, and a
    * common-mode drive in the differential runs moved B's differential crossing by up
    * to 0.8% at ss_hot.
    let cmfb_state = ($case eq 16) or ($case eq 32)
    if cmfb_state
      alter @ia_p[acmag] = 0
      alter @ia_n[acmag] = 0
      alter @ib_p[acmag] = 0
      alter @ib_n[acmag] = 0
      alter @vb_cm[acmag] = 1
      alter @ib_cm[acmag] = 0
      ac dec 10 1 1e9
      let cmfb = -v(b_cmo) / v(b_cmi)
      set name = cmfb_v_{$flag}_{$case}
      wrdata $name cmfb
      destroy all

      alter @vb_cm[acmag] = 0
      alter @ib_cm[acmag] = 1
      ac dec 10 1 1e9
      let cmfb = (1 + i(vb_cm)) / -i(vb_cm)
      set name = cmfb_i_{$flag}_{$case}
      wrdata $name cmfb
      destroy all
    end
  end
end
.endc

.end

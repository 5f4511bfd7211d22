ota_core start-up in unity feedback from VDD at 0 V, against the operating point at full supply
* The deck holds two copies of set-up A. Xdut ramps up with its supply and Xref sits at
* 1.8 V, so one op gives the reference currents and the transient starts Xdut from VDD at 0 V.
.include $XHIGH_PO
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $netlist/ota_core.spice
.include $netlist/chopper_in.spice
.include $netlist/bench_values.spice
.temp 27
.option noinit
.param vdd=1.8 ramp=20u

* ramped copy
* VCMO and the level shifts ramp with VDD to keep every node inside the rails. With a
* fixed 0.5 V shift the X nodes would start at -0.5 V and forward-bias the chopper drains.
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Ibias vdd ibias PWL(0 0 {ramp} $ibias_final)
Vcmo vcmo 0 PWL(0 0 {ramp} {vcmo})
Xdut ip in op on vdd 0 vcmo ibias cm cm vdd 0 ota_core
Xchop xp xn ip in vdd 0 0 chopper_in
Cp op 0 {c_load}
Cn on 0 {c_load}
Vsp op xn PWL(0 0 {ramp} {vcmo - vin_cm})
Vsn on xp PWL(0 0 {ramp} {vcmo - vin_cm})

* reference copy at full supply
Vref_dd ref_vdd 0 {vdd}
Iref ref_vdd ref_ibias {ibias}
Vref_cmo ref_vcmo 0 {vcmo}
Xref ref_ip ref_in ref_op ref_on ref_vdd 0 ref_vcmo ref_ibias ref_cm ref_cm ref_vdd 0 ota_core
Xref_chop ref_xp ref_xn ref_ip ref_in ref_vdd 0 0 chopper_in
Cref_p ref_op 0 {c_load}
Cref_n ref_on 0 {c_load}
Vref_sp ref_op ref_xn {vcmo - vin_cm}
Vref_sn ref_on ref_xp {vcmo - vin_cm}
.nodeset v(ref_op)={vcmo} v(ref_on)={vcmo} v(ref_xp)={vin_cm} v(ref_xn)={vin_cm}

.control
* ramped copy, saved for the transient
save @m.xdut.xmpa.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmpb.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xmtail.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xmsa.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmsb.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmna.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmnb.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmqa.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmqb.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xmta.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmtb.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xmua.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmub.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xmdap.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmdav.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmdbn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmdbv.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmdta.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmdtb.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmdls.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmdlc.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xmref.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmltl.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmrtl.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xmltp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmrtp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xmlpc.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmrpc.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xmpsk.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmrsk.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmpnc.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmrnc.msky130_fd_pr__nfet_01v8[id]

* reference copy
op
let op_mpa = @m.xref.xmpa.msky130_fd_pr__pfet_01v8[id]
let op_mpb = @m.xref.xmpb.msky130_fd_pr__pfet_01v8[id]
let op_mtail = @m.xref.xmtail.msky130_fd_pr__pfet_01v8[id]
let op_msa = @m.xref.xmsa.msky130_fd_pr__nfet_01v8[id]
let op_msb = @m.xref.xmsb.msky130_fd_pr__nfet_01v8[id]
let op_mna = @m.xref.xmna.msky130_fd_pr__nfet_01v8[id]
let op_mnb = @m.xref.xmnb.msky130_fd_pr__nfet_01v8[id]
let op_mqa = @m.xref.xmqa.msky130_fd_pr__pfet_01v8[id]
let op_mqb = @m.xref.xmqb.msky130_fd_pr__pfet_01v8[id]
let op_mta = @m.xref.xmta.msky130_fd_pr__pfet_01v8[id]
let op_mtb = @m.xref.xmtb.msky130_fd_pr__pfet_01v8[id]
let op_mua = @m.xref.xmua.msky130_fd_pr__pfet_01v8[id]
let op_mub = @m.xref.xmub.msky130_fd_pr__pfet_01v8[id]
let op_mdap = @m.xref.xmdap.msky130_fd_pr__nfet_01v8[id]
let op_mdav = @m.xref.xmdav.msky130_fd_pr__nfet_01v8[id]
let op_mdbn = @m.xref.xmdbn.msky130_fd_pr__nfet_01v8[id]
let op_mdbv = @m.xref.xmdbv.msky130_fd_pr__nfet_01v8[id]
let op_mdta = @m.xref.xmdta.msky130_fd_pr__nfet_01v8[id]
let op_mdtb = @m.xref.xmdtb.msky130_fd_pr__nfet_01v8[id]
let op_mdls = @m.xref.xmdls.msky130_fd_pr__pfet_01v8[id]
let op_mdlc = @m.xref.xmdlc.msky130_fd_pr__pfet_01v8[id]
let op_mref = @m.xref.xmref.msky130_fd_pr__nfet_01v8[id]
let op_mltl = @m.xref.xmltl.msky130_fd_pr__nfet_01v8[id]
let op_mrtl = @m.xref.xmrtl.msky130_fd_pr__pfet_01v8[id]
let op_mltp = @m.xref.xmltp.msky130_fd_pr__nfet_01v8[id]
let op_mrtp = @m.xref.xmrtp.msky130_fd_pr__pfet_01v8[id]
let op_mlpc = @m.xref.xmlpc.msky130_fd_pr__nfet_01v8[id]
let op_mrpc = @m.xref.xmrpc.msky130_fd_pr__pfet_01v8[id]
let op_mpsk = @m.xref.xmpsk.msky130_fd_pr__pfet_01v8[id]
let op_mrsk = @m.xref.xmrsk.msky130_fd_pr__nfet_01v8[id]
let op_mpnc = @m.xref.xmpnc.msky130_fd_pr__pfet_01v8[id]
let op_mrnc = @m.xref.xmrnc.msky130_fd_pr__nfet_01v8[id]
print op_mpa op_mpb op_mtail op_msa op_msb op_mna op_mnb op_mqa op_mqb
print op_mta op_mtb op_mua op_mub op_mdap op_mdav op_mdbn op_mdbv op_mdta op_mdtb
print op_mdls op_mdlc op_mref op_mltl op_mrtl op_mltp op_mrtp op_mlpc op_mrpc
print op_mpsk op_mrsk op_mpnc op_mrnc

* ramped copy at the end of the transient
tran 0.1u 100u
let last = length(time) - 1
let end_mpa = @m.xdut.xmpa.msky130_fd_pr__pfet_01v8[id][last]
let end_mpb = @m.xdut.xmpb.msky130_fd_pr__pfet_01v8[id][last]
let end_mtail = @m.xdut.xmtail.msky130_fd_pr__pfet_01v8[id][last]
let end_msa = @m.xdut.xmsa.msky130_fd_pr__nfet_01v8[id][last]
let end_msb = @m.xdut.xmsb.msky130_fd_pr__nfet_01v8[id][last]
let end_mna = @m.xdut.xmna.msky130_fd_pr__nfet_01v8[id][last]
let end_mnb = @m.xdut.xmnb.msky130_fd_pr__nfet_01v8[id][last]
let end_mqa = @m.xdut.xmqa.msky130_fd_pr__pfet_01v8[id][last]
let end_mqb = @m.xdut.xmqb.msky130_fd_pr__pfet_01v8[id][last]
let end_mta = @m.xdut.xmta.msky130_fd_pr__pfet_01v8[id][last]
let end_mtb = @m.xdut.xmtb.msky130_fd_pr__pfet_01v8[id][last]
let end_mua = @m.xdut.xmua.msky130_fd_pr__pfet_01v8[id][last]
let end_mub = @m.xdut.xmub.msky130_fd_pr__pfet_01v8[id][last]
let end_mdap = @m.xdut.xmdap.msky130_fd_pr__nfet_01v8[id][last]
let end_mdav = @m.xdut.xmdav.msky130_fd_pr__nfet_01v8[id][last]
let end_mdbn = @m.xdut.xmdbn.msky130_fd_pr__nfet_01v8[id][last]
let end_mdbv = @m.xdut.xmdbv.msky130_fd_pr__nfet_01v8[id][last]
let end_mdta = @m.xdut.xmdta.msky130_fd_pr__nfet_01v8[id][last]
let end_mdtb = @m.xdut.xmdtb.msky130_fd_pr__nfet_01v8[id][last]
let end_mdls = @m.xdut.xmdls.msky130_fd_pr__pfet_01v8[id][last]
let end_mdlc = @m.xdut.xmdlc.msky130_fd_pr__pfet_01v8[id][last]
let end_mref = @m.xdut.xmref.msky130_fd_pr__nfet_01v8[id][last]
let end_mltl = @m.xdut.xmltl.msky130_fd_pr__nfet_01v8[id][last]
let end_mrtl = @m.xdut.xmrtl.msky130_fd_pr__pfet_01v8[id][last]
let end_mltp = @m.xdut.xmltp.msky130_fd_pr__nfet_01v8[id][last]
let end_mrtp = @m.xdut.xmrtp.msky130_fd_pr__pfet_01v8[id][last]
let end_mlpc = @m.xdut.xmlpc.msky130_fd_pr__nfet_01v8[id][last]
let end_mrpc = @m.xdut.xmrpc.msky130_fd_pr__pfet_01v8[id][last]
let end_mpsk = @m.xdut.xmpsk.msky130_fd_pr__pfet_01v8[id][last]
let end_mrsk = @m.xdut.xmrsk.msky130_fd_pr__nfet_01v8[id][last]
let end_mpnc = @m.xdut.xmpnc.msky130_fd_pr__pfet_01v8[id][last]
let end_mrnc = @m.xdut.xmrnc.msky130_fd_pr__nfet_01v8[id][last]
print end_mpa end_mpb end_mtail end_msa end_msb end_mna end_mnb end_mqa end_mqb
print end_mta end_mtb end_mua end_mub end_mdap end_mdav end_mdbn end_mdbv end_mdta end_mdtb
print end_mdls end_mdlc end_mref end_mltl end_mrtl end_mltp end_mrtp end_mlpc end_mrpc
print end_mpsk end_mrsk end_mpnc end_mrnc
.endc
.end

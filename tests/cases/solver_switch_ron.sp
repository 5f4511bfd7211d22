nfet_01v8 on-resistance of the tap switch and SW1 at tt
* Gate at 1.8 V, channel near the 0.40 V input common mode, 10 mV across.
* One finger of w/nf, as the schematic and the extraction draw each finger, read and divided by nf.
.include $XHIGH_PO
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

vgate gate 0 dc 1.8
vsource source 0 dc 0.395
vtap tap_drain 0 dc 0.405
vrz rz_drain 0 dc 0.405
xtap tap_drain gate source 0 sky130_fd_pr__nfet_01v8 w={$tap_w/$tap_nf} l=$tap_l
xrz rz_drain gate source 0 sky130_fd_pr__nfet_01v8 w={$rz_w/$rz_nf} l=$rz_l

.control
op
let r_tap = 0.01 / (-i(vtap)) / $tap_nf
let r_rz = 0.01 / (-i(vrz)) / $rz_nf
print r_tap r_rz
.endc
.end

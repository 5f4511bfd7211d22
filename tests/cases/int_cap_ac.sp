int_cap alone at tt, admittance of each plate pair at 1 MHz
* Each X side is driven in turn while both outputs sit at AC ground through 0 V
* sources, so the imaginary part of each source current over 2 pi f is one plate-to-plate
* capacitance.
.include $XHIGH_PO
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $netlist/int_cap.spice
.temp 27

Vxp xp 0 dc 0 ac 1
Vxn xn 0 dc 0 ac 0
Voutp outp 0 dc 0
Voutn outn 0 dc 0
Xdut xp xn outp outn int_cap

.control
ac lin 1 1e6 1e6
let c_xp_outn = abs(imag(i(voutn))) / (2 * pi * 1e6)
let c_xp_outp = abs(imag(i(voutp))) / (2 * pi * 1e6)
print c_xp_outn c_xp_outp

alter @vxp[acmag] = 0
alter @vxn[acmag] = 1
ac lin 1 1e6 1e6
let c_xn_outp = abs(imag(i(voutp))) / (2 * pi * 1e6)
let c_xn_outn = abs(imag(i(voutn))) / (2 * pi * 1e6)
print c_xn_outp c_xn_outn
.endc
.end

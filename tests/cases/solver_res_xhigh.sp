sky130_fd_pr__res_xhigh_po_5p73 resistance at tt, l = 0.66 um
* The body of xhigh_po has a strong voltage coefficient (about 7% lower R
* at 1 V across the device), so the device is probed at 10 mV to compare
* with the zero-bias model equation.
.include $XHIGH_PO
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

vtop top 0 dc 0.01
xres top 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=0.66 mult=1

.control
op
let r_device = 0.01 / (-i(vtop))
print r_device
.endc
.end

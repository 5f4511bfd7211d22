sky130_fd_pr__res_xhigh_po_5p73 with the correction read after the kit
* The kit is read first, so its xhigh_po wrappers are kept and the correction's are ignored.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $XHIGH_PO
.temp 125

vwide wide 0 dc 0.01
xwide wide 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=0.66

.control
op
let wide_ohm = 0.01 / (-i(vwide))
print wide_ohm
.endc
.end

xhigh_po bench that loads the kit itself
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
vtop top 0 dc 0.01
xres top 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=0.66 mult=1

.control
op
print i(vtop)
.endc
.end

sky130_fd_pr__res_xhigh_po_5p73 resistance at the corner, l = 0.66 um
* Probed at 10 mV because the body's voltage coefficient lowers R by about 7% at 1 V.
vtop top 0 dc 0.01
xres top 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=0.66 mult=1

.control
op
let r_device = 0.01 / (-i(vtop))
print r_device
.endc
.end

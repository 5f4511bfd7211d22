* chain VINN - n1 - n2 - n3 - n4 - n5 - SUMP, one wire resistor a link, n5 broken
.subckt limits VINN SUMP VSS
X1 VINN n1__a VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.66
X2 n1__b n2__a VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.66
X3 n2__b n3__a VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.66
X4 n3__b n4__a VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.66
X5 n4__b n5__a VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.66
X6 n5__b SUMP VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.66
Rw1 n1__a n1__b 12.05
Rw2 n2__a n2__b 11.95
Rw3 n3__a n3__b 1.55
Rw4 n4__a n4__b 1.45
Rw5 n5__a n5__m 1
Rw6 n5__n n5__b 1
Cw1 n1__a n2__b 2e-15
.ends limits

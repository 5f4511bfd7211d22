* hand slice of a gain network: VINN, link sp, link br, taps tp1 and tp0
.subckt hand VINN SUMP SEL[0] SEL[1]
+ VSS
X1 VINN sp__u1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.66
X2 sp__u2 VINN__b VSS__s2 sky130_fd_pr__res_xhigh_po_5p73 l=0.66
X3 sp__l1 br__a VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.66
X4 sp__j1 sp__j2 VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.66
X5 br__b tp1__x VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.66
X6 tp0__w tp1__y VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.66
X7 VSS__d1 VSS__d2 VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.66
X8 tp1__d SEL[0]__g SUMP__s VSS sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X9 SUMP__s2 SEL[0]__g2 tp1__d2 VSS sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.775 ps=5.62 w=2.5 l=0.15
X10 tp0__e SEL[1] SUMP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
* sp: 2 || 2 from the upper pads, then 3 || (1 + 5) to the lower pad, 3 ohm in all
Rw1 sp__u1 sp__m 2
Rw2 sp__u2 sp__m 2
Rw3 sp__m sp__l1 3
Rw4 sp__m sp__k 1
Rw5 sp__k sp__l1 5
Rw6 sp__k sp__z 4
Rw7 sp__p sp__q 1
Rw8 sp__m sp__j1 0.5
Rw9 sp__j1 sp__j2 0.5
* br: unbalanced bridge, 7/5 ohm
Rw10 br__a br__c 1
Rw11 br__a br__d 2
Rw12 br__c br__d 1
Rw13 br__c br__b 2
Rw14 br__d br__b 1
* tp1: upper pad 4 || 3 and lower pad 2 || 5 to n, then 0.5 || 0.5 to the switch
Rw15 tp1__x tp1__y 1
Rw16 tp1__y tp1__n 2
Rw17 tp1__x tp1__n 4
Rw18 tp1__n tp1__d 0.5
Rw19 tp1__n tp1__d2 0.5
Rw20 tp0__w tp0__e 0.75
Cw1 sp__m br__c 1.2e-15
Cw2 tp1__n VSS 3.4e-16
.ends hand

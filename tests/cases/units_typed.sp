* Array units of a known share: five in cell, cell placed twice
.subckt cell A B C D VSS
* two units in parallel, one of each order
XA1 A UA VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XA2 UA B VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XB1 A UB VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XB2 UB B VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05

* a string of two units, high_po first
XS1 A US1 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XS2 US1 NS VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XS3 NS US2 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XS4 US2 C VSS sky130_fd_pr__res_xhigh_po_0p35
+ L=32.05 ; length on a continuation line

* a smaller unit with a capacitor on its joint
XC1 A UC VSS sky130_fd_pr__res_xhigh_po_0p35 l=16
XC2 UC B VSS sky130_fd_pr__res_high_po_0p35 l=100
CUC UC VSS 1f

* not units: a transistor on the joint, two xhigh_po pieces, a port as the joint
XT1 A UT VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XT2 UT B VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XM1 UT C VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
XX1 A UX VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XX2 UX B VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XP1 A D VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XP2 D B VSS sky130_fd_pr__res_high_po_0p35 L=289.25
.ends cell

.subckt top A B C D VSS
Xone A B C D VSS cell
Xtwo A B C D VSS cell
.ends top

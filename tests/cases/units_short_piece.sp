* a piece without its body terminal
.subckt cell A B VSS
XA1 A UA sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XA2 UA B VSS sky130_fd_pr__res_high_po_0p35 L=289.25
.ends cell

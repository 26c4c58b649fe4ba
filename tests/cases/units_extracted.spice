* typed in the style of the extraction of bpcore (lower-case l=, parasitic capacitors on the joints)
.subckt bpcore TIN OUT VCM VSS
X0 net_12_4 net_12_9 VSS sky130_fd_pr__res_high_po_0p35 l=289.25
X1 TIN net_12_4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=32.05
X2 net_12_9 VCM VSS VSS sky130_fd_pr__nfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X3 OUT VCM sky130_fd_pr__cap_mim_m3_1 l=24.65 w=24.65
X4 TIN net_30_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=71.2
X5 net_30_1 VCM VSS VSS sky130_fd_pr__nfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
Cw0 net_12_4 VSS 1.28e-14
Cw1 net_12_4 net_12_9 2.1e-15
Cw2 TIN VSS 3.4e-14
.ends bpcore

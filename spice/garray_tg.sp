.subckt garray_tg A B S0 S1 S2 S3 S4 SB0 SB1 SB2 SB3 SB4 VDD VSS
* Same compensated unit (x = 0.45) and law as garray_n. Here both ends sit
* near 0.9 to 1.3 V, where an NMOS switch alone turns off at 1.62 V, so every
* branch has a transmission gate on the TIA side. Per Glsb of its branch each
* gate has 1.68 um of pfet_01v8_lvt at L=0.35 and 0.84 um of nfet_01v8_lvt at
* L=0.15, so Ron/R is the same in every branch (0.1 to 0.3 % at slow_cold).
* Fingers are as wide as 6.72 um, as in garray_n.

* BASE, 7 PARALLEL AND A STRING OF 4 (29 GLSB)
XMBN A VDD NB VSS sky130_fd_pr__nfet_01v8_lvt W=24.36 L=0.15 nf=4 AD=7.06 AS=7.06 PD=49.30 PS=49.30 ; always-on dummy
XMBP A VSS NB VDD sky130_fd_pr__pfet_01v8_lvt W=48.72 L=0.35 nf=8 AD=14.13 AS=14.13 PD=98.02 PS=98.02 ; always-on dummy
XRB0X NB UB0 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB0H UB0 B VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB1X NB UB1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB1H UB1 B VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB2X NB UB2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB2H UB2 B VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB3X NB UB3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB3H UB3 B VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB4X NB UB4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB4H UB4 B VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB5X NB UB5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB5H UB5 B VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB6X NB UB6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB6H UB6 B VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB7H NB UB7 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB7X UB7 NB3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB8X NB3 UB8 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB8H UB8 NB2 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB9H NB2 UB9 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB9X UB9 NB1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB10X NB1 UB10 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB10H UB10 B VSS sky130_fd_pr__res_high_po_0p35 L=289.25

* BIT 4, 4 PARALLEL (16 GLSB)
XM4N A S4 N4 VSS sky130_fd_pr__nfet_01v8_lvt W=13.44 L=0.15 nf=2 AD=3.90 AS=3.90 PD=27.46 PS=27.46
XM4P A SB4 N4 VDD sky130_fd_pr__pfet_01v8_lvt W=26.88 L=0.35 nf=4 AD=7.80 AS=7.80 PD=54.34 PS=54.34
XR40X N4 U40 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR40H U40 B VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XR41X N4 U41 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR41H U41 B VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XR42X N4 U42 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR42H U42 B VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XR43X N4 U43 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR43H U43 B VSS sky130_fd_pr__res_high_po_0p35 L=289.25

* BIT 3, 2 PARALLEL (8 GLSB)
XM3N A S3 N3 VSS sky130_fd_pr__nfet_01v8_lvt W=6.72 L=0.15 nf=1 AD=1.95 AS=1.95 PD=14.02 PS=14.02
XM3P A SB3 N3 VDD sky130_fd_pr__pfet_01v8_lvt W=13.44 L=0.35 nf=2 AD=3.90 AS=3.90 PD=27.46 PS=27.46
XR30X N3 U30 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR30H U30 B VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XR31X N3 U31 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR31H U31 B VSS sky130_fd_pr__res_high_po_0p35 L=289.25

* BIT 2, 1 UNIT (4 GLSB)
XM2N A S2 N2 VSS sky130_fd_pr__nfet_01v8_lvt W=3.36 L=0.15 nf=1 AD=0.97 AS=0.97 PD=7.30 PS=7.30
XM2P A SB2 N2 VDD sky130_fd_pr__pfet_01v8_lvt W=6.72 L=0.35 nf=1 AD=1.95 AS=1.95 PD=14.02 PS=14.02
XR20X N2 U20 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR20H U20 B VSS sky130_fd_pr__res_high_po_0p35 L=289.25

* BIT 1, 2 IN SERIES (2 GLSB)
XM1N A S1 N1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XM1P A SB1 N1 VDD sky130_fd_pr__pfet_01v8_lvt W=3.36 L=0.35 nf=1 AD=0.97 AS=0.97 PD=7.30 PS=7.30
XR10H N1 U10 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XR10X U10 N11 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR11X N11 U11 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR11H U11 B VSS sky130_fd_pr__res_high_po_0p35 L=289.25

* BIT 0, 4 IN SERIES (1 GLSB)
XM0N A S0 N0 VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XM0P A SB0 N0 VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35 nf=1 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XR00H N0 U00 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XR00X U00 N03 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR01X N03 U01 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR01H U01 N02 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XR02H N02 U02 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XR02X U02 N01 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR03X N01 U03 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR03H U03 B VSS sky130_fd_pr__res_high_po_0p35 L=289.25

.ends garray_tg

.subckt garray_n A B S0 S1 S2 S3 S4 VDD VSS
* Each 525 kohm unit (1/(4 Glsb) for 20 uS at code 13) is a res_xhigh_po_0p35
* piece of L=32.05 (236 kohm) in series with a res_high_po_0p35 piece of
* L=289.25 (289 kohm), so x = 0.45 of it is xhigh_po. Lengths come from the
* effective widths of the cards (7.376 and 0.995 kohm/um plus heads). The
* kit's body tc1 of -2.47e-3 (xhigh_po, dropped by ngspice) and +0.514e-3
* (high_po, kept) leave about -0.83e-3 per K, so f0 moves +3.3 % at 70 C and
* -2.3 % at 0 C from 27 C, +3.7 % at res high. Each piece is its own
* instance so every unit keeps its own mismatch draw. Switches sit on the
* VCM side so Ron never sees the signal. Each switch is nfet_01v8 0.84/0.15
* per Glsb of its branch, so Ron/R is the same in every branch, about 0.1 %.
* Fingers are as wide as 6.72 um, because every finger is a device of its
* own in the extraction, and narrow ones made the chain's runs four times
* slower.

* BASE, 7 PARALLEL AND A STRING OF 4 (29 GLSB)
XRB0X A UB0 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB0H UB0 NB VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB1X A UB1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB1H UB1 NB VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB2X A UB2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB2H UB2 NB VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB3X A UB3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB3H UB3 NB VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB4X A UB4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB4H UB4 NB VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB5X A UB5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB5H UB5 NB VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB6X A UB6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB6H UB6 NB VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB7X A UB7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB7H UB7 NB1 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB8H NB1 UB8 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB8X UB8 NB2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB9X NB2 UB9 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XRB9H UB9 NB3 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB10H NB3 UB10 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XRB10X UB10 NB VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XMB NB VDD B VSS sky130_fd_pr__nfet_01v8 W=24.36 L=0.15 nf=4 AD=7.06 AS=7.06 PD=49.30 PS=49.30 ; always-on dummy

* BIT 4, 4 PARALLEL (16 GLSB)
XR40X A U40 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR40H U40 N4 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XR41X A U41 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR41H U41 N4 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XR42X A U42 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR42H U42 N4 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XR43X A U43 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR43H U43 N4 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XM4 N4 S4 B VSS sky130_fd_pr__nfet_01v8 W=13.44 L=0.15 nf=2 AD=3.90 AS=3.90 PD=27.46 PS=27.46

* BIT 3, 2 PARALLEL (8 GLSB)
XR30X A U30 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR30H U30 N3 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XR31X A U31 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR31H U31 N3 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XM3 N3 S3 B VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=1 AD=1.95 AS=1.95 PD=14.02 PS=14.02

* BIT 2, 1 UNIT (4 GLSB)
XR20X A U20 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR20H U20 N2 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XM2 N2 S2 B VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=1 AD=0.97 AS=0.97 PD=7.30 PS=7.30

* BIT 1, 2 IN SERIES (2 GLSB)
XR10X A U10 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR10H U10 N11 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XR11H N11 U11 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XR11X U11 N1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XM1 N1 S1 B VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 AD=0.49 AS=0.49 PD=3.94 PS=3.94

* BIT 0, 4 IN SERIES (1 GLSB)
XR00X A U00 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR00H U00 N01 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XR01H N01 U01 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XR01X U01 N02 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR02X N02 U02 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XR02H U02 N03 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XR03H N03 U03 VSS sky130_fd_pr__res_high_po_0p35 L=289.25
XR03X U03 N0 VSS sky130_fd_pr__res_xhigh_po_0p35 L=32.05
XM0 N0 S0 B VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 AD=0.24 AS=0.24 PD=2.26 PS=2.26

.ends garray_n

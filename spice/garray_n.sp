.subckt garray_n A B S0 S1 S2 S3 S4 VDD VSS
* Unit resistor is res_xhigh_po_0p35 at L=71.2 (525 kohm with heads, 1/(4 Glsb)
* for 20 uS at code 13). The narrow device keeps the 96 units near 2,400 um2
* of poly and 2 fF each to substrate, and its 0.93 % unit mismatch averages
* to about 0.25 % per array. Switches sit on the VCM side so Ron never sees
* the signal. Each switch is nfet_01v8 0.84/0.15 per Glsb of its branch, so
* Ron/R is the same in every branch, about 0.1 %. Fingers are as wide as 6.72
* um, because every finger is a device of its own in the extraction, and
* narrow ones made the chain's runs four times slower.

* BASE, 7 PARALLEL AND A STRING OF 4 (29 GLSB)
XRB0 A NB VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XRB1 A NB VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XRB2 A NB VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XRB3 A NB VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XRB4 A NB VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XRB5 A NB VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XRB6 A NB VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XRB7 A NB1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XRB8 NB1 NB2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XRB9 NB2 NB3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XRB10 NB3 NB VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XMB NB VDD B VSS sky130_fd_pr__nfet_01v8 W=24.36 L=0.15 nf=4 AD=7.06 AS=7.06 PD=49.30 PS=49.30 ; always-on dummy

* BIT 4, 4 PARALLEL (16 GLSB)
XR40 A N4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XR41 A N4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XR42 A N4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XR43 A N4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XM4 N4 S4 B VSS sky130_fd_pr__nfet_01v8 W=13.44 L=0.15 nf=2 AD=3.90 AS=3.90 PD=27.46 PS=27.46

* BIT 3, 2 PARALLEL (8 GLSB)
XR30 A N3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XR31 A N3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XM3 N3 S3 B VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=1 AD=1.95 AS=1.95 PD=14.02 PS=14.02

* BIT 2, 1 UNIT (4 GLSB)
XR20 A N2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XM2 N2 S2 B VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=1 AD=0.97 AS=0.97 PD=7.30 PS=7.30

* BIT 1, 2 IN SERIES (2 GLSB)
XR10 A N11 VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XR11 N11 N1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XM1 N1 S1 B VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 AD=0.49 AS=0.49 PD=3.94 PS=3.94

* BIT 0, 4 IN SERIES (1 GLSB)
XR00 A N01 VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XR01 N01 N02 VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XR02 N02 N03 VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XR03 N03 N0 VSS sky130_fd_pr__res_xhigh_po_0p35 L=71.2
XM0 N0 S0 B VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 AD=0.24 AS=0.24 PD=2.26 PS=2.26

.ends garray_n

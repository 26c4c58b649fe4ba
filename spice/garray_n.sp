.subckt garray_n A B S0 S1 S2 S3 S4 VDD VSS
* Unit resistor is res_xhigh_po_0p35 at L=142.4 (1.05 Mohm with heads). The
* narrow device keeps the 96 units near 5,000 um2 of poly and 4 fF each to
* substrate, and its 0.66 % unit mismatch averages to about 0.2 % per array.
* Switches sit on the VCM side so Ron never sees the signal. Each switch is
* nfet_01v8 0.42/0.15 per Glsb of its branch (nf fingers of 0.42), so Ron/R
* is the same in every branch, about 0.1 %.

* BASE, 7 PARALLEL AND A STRING OF 4 (29 GLSB)
XRB0 A NB VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRB1 A NB VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRB2 A NB VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRB3 A NB VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRB4 A NB VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRB5 A NB VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRB6 A NB VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRB7 A NB1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRB8 NB1 NB2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRB9 NB2 NB3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRB10 NB3 NB VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XMB NB VDD B VSS sky130_fd_pr__nfet_01v8 W=12.18 L=0.15 nf=29 AD=3.53 AS=3.53 PD=24.94 PS=24.94 ; always-on dummy, 29 x 0.42

* BIT 4, 4 PARALLEL (16 GLSB)
XR40 A N4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XR41 A N4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XR42 A N4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XR43 A N4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XM4 N4 S4 B VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=16 AD=1.95 AS=1.95 PD=14.02 PS=14.02

* BIT 3, 2 PARALLEL (8 GLSB)
XR30 A N3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XR31 A N3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XM3 N3 S3 B VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=8 AD=0.97 AS=0.97 PD=7.30 PS=7.30

* BIT 2, 1 UNIT (4 GLSB)
XR20 A N2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XM2 N2 S2 B VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=4 AD=0.49 AS=0.49 PD=3.94 PS=3.94

* BIT 1, 2 IN SERIES (2 GLSB)
XR10 A N11 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XR11 N11 N1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XM1 N1 S1 B VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2 AD=0.24 AS=0.24 PD=2.26 PS=2.26

* BIT 0, 4 IN SERIES (1 GLSB)
XR00 A N01 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XR01 N01 N02 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XR02 N02 N03 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XR03 N03 N0 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XM0 N0 S0 B VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42

* WIRING
CWA A VSS 20f ; estimated wire load, 200 um across the resistor block
CWB B VSS 20f ; estimated wire load, 200 um along the switch row
.ends garray_n

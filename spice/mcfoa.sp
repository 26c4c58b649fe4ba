.subckt mcfoa X Y Z W O IB VDD VSS

* BIAS
* Every fixed source drops a set voltage on a source resistor, which holds
* its current noise near 4kT/R instead of 4kT gm: 0.25 V on the NMOS side,
* 0.1 V on the PMOS side, where the fvf's M3 needs the headroom at 1.62 V.
* Each resistor is that drop over its current, so the mirror ratios stay
* those of the widths.
XP0 IB IB SP0 VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=15 AD=8.7 AS=8.7 PD=60.58 PS=60.58 ; 5 uA from the bias block
XRP0 VDD SP0 VSS sky130_fd_pr__res_high_po_0p35 L=20 ; 20 kohm
XP1 NB IB SP1 VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=15 AD=6.96 AS=6.96 PD=48.58 PS=48.58 ; 4 uA, so that XN6 copies the diode 1:1
XRP1 VDD SP1 VSS sky130_fd_pr__res_high_po_0p35 L=25 ; 25 kohm
XN1 NB NB SN1 VSS sky130_fd_pr__nfet_01v8 W=15 L=15 AD=4.35 AS=4.35 PD=30.58 PS=30.58
XRN1 SN1 VSS VSS sky130_fd_pr__res_high_po_0p35 L=62.5 ; 62.5 kohm

* GATE LINE FILTERS, ABOUT 10 KHZ
* The sources that feed Y and Z see the diodes, and through XP0 the bias
* block, through 1 Mohm and gate capacitors of 14 to 18 pF, so the diode
* branches' noise is cut about ten times at f0. The resistors are high_po,
* whose noise .noise sees.
XRFI IB IBF VSS sky130_fd_pr__res_high_po_0p35 L=1000 ; 1 Mohm
XCFI0 VDD IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=15 AD=8.7 AS=8.7 PD=60.58 PS=60.58 ; four of about 4 pF
XCFI1 VDD IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=15 AD=8.7 AS=8.7 PD=60.58 PS=60.58
XCFI2 VDD IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=15 AD=8.7 AS=8.7 PD=60.58 PS=60.58
XCFI3 VDD IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=15 AD=8.7 AS=8.7 PD=60.58 PS=60.58
XRFN NB NBF VSS sky130_fd_pr__res_high_po_0p35 L=1000 ; 1 Mohm
XCFN0 VSS NBF VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=20 AD=11.6 AS=11.6 PD=80.6 PS=80.6 ; three of about 6 pF
XCFN1 VSS NBF VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=20 AD=11.6 AS=11.6 PD=80.6 PS=80.6
XCFN2 VSS NBF VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=20 AD=11.6 AS=11.6 PD=80.6 PS=80.6

* X FOLLOWER AND Z COPY
* The cascode gate is X lifted by a PMOS follower, so the copy drain follows X
* within a few tens of mV. Driving the gate from Y lets the core latch at
* power-up with Y near VSS, because the copy dies with Y.
XFX Y X DX DX GX IBF NBF VDD VSS fvf
XN2 CX GX VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=15 AD=4.35 AS=4.35 PD=30.58 PS=30.58
XN3 Z KX CX CX sky130_fd_pr__nfet_01v8_lvt W=10 L=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58
XP5 VSS X KX KX sky130_fd_pr__pfet_01v8_lvt W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP6 KX IBF SP6 VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=15 AD=1.74 AS=1.74 PD=12.58 PS=12.58 ; 1 uA
XRP6 VDD SP6 VSS sky130_fd_pr__res_high_po_0p35 L=100 ; 100 kohm
XP2 Z IBF SP2 VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=15 AD=6.96 AS=6.96 PD=48.58 PS=48.58 ; removes the 4 uA bias
XRP2 VDD SP2 VSS sky130_fd_pr__res_high_po_0p35 L=25 ; 25 kohm

* W FOLLOWER AND Y COPY
XFW Z W DW DW GW IBF NBF VDD VSS fvf
XN4 CW GW VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=15 AD=4.35 AS=4.35 PD=30.58 PS=30.58
XN5 PY KW CW CW sky130_fd_pr__nfet_01v8_lvt W=10 L=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58
XP7 VSS W KW KW sky130_fd_pr__pfet_01v8_lvt W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP8 KW IBF SP8 VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=15 AD=1.74 AS=1.74 PD=12.58 PS=12.58 ; 1 uA
XRP8 VDD SP8 VSS sky130_fd_pr__res_high_po_0p35 L=100 ; 100 kohm
* The mirror has no source resistors: PY must stay a Vds above CW for XN5,
* and at 1.62 V, ss, a 0.25 V drop left XN5 at 35 mV.
XP3 PY PY VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=15 AD=6.96 AS=6.96 PD=48.58 PS=48.58
XP4 Y PY VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=15 AD=6.96 AS=6.96 PD=48.58 PS=48.58 ; sign inversion
XN6 Y NBF SN6 VSS sky130_fd_pr__nfet_01v8 W=15 L=15 AD=4.35 AS=4.35 PD=30.58 PS=30.58 ; removes the 4 uA bias
XRN6 SN6 VSS VSS sky130_fd_pr__res_high_po_0p35 L=62.5 ; 62.5 kohm

* START-UP
* The core can still settle with Y near VSS, the X follower starved and Z high,
* where the copy cannot match a shunt driven into triode. A starved follower
* lifts its M1 drain to VDD, which turns these devices on and pulls its input
* up. In operation the M1 drain sits within 0.15 V of the input, so they stay
* off by more than a threshold.
XN7 VDD DX Y VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 AD=0.15 AS=0.15 PD=1.58 PS=1.58
XN8 VDD DW Z VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 AD=0.15 AS=0.15 PD=1.58 PS=1.58

* OUTPUT FOLLOWER
* O copies W from Z so the user load stays out of the filter loop. With no copy
* on its shunt gate, O needs the MIM cap there to hold 2 pF with margin.
XFO Z O DO DO GO IBF NBF VDD VSS fvf
XCO GO VSS sky130_fd_pr__cap_mim_m3_1 W=24.3 L=24.3 ; 1.2 pF, stands in for the missing copy gate

* WIRING
C1 CX VSS 10f ; estimated wire load
C2 CW VSS 10f ; estimated wire load
C3 PY VSS 15f ; estimated wire load
C4 NBF VSS 30f ; estimated wire load
C5 IB VSS 30f ; estimated wire load

.ends mcfoa

.subckt fvf IN OUT D S G PB NB VDD VSS

* FOLLOWER
* M1 sits in its own p-well in deep n-well, so the body goes on the source
* and the follower gain stays near one.
XM1 D IN OUT OUT sky130_fd_pr__nfet_01v8_lvt W=10 L=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58 ; 4 uA
* No source resistor: at the trough of a 0.4 Vpp output, W is 0.25 V, and
* 0.1 V of degeneration put the shunt in triode (THD -21 dBc at 1.62 V).
XM2 OUT G VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=15 AD=4.35 AS=4.35 PD=30.58 PS=30.58 ; long, matches the copy

* BIAS
XM3 D PB S3 VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=15 AD=8.7 AS=8.7 PD=60.58 PS=60.58 ; 5 uA, 4 to M1 and 1 to the shift
XR3 VDD S3 VSS sky130_fd_pr__res_high_po_0p35 L=20 ; 20 kohm, 0.1 V as on the PB diode

* LEVEL SHIFT
* D sits about 0.2 V above G, which keeps M1 saturated at the top of the
* window. The MIM bypass holds the shift out of the loop above a few hundred kHz.
* high_po rather than xhigh_po, because xhigh_po here let the operating point
* settle with G at hundreds of volts.
XR1 S G VSS sky130_fd_pr__res_high_po_0p35 L=200 ; 200 kohm
XC1 S G sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XM4 G NB S4 VSS sky130_fd_pr__nfet_01v8 W=3.75 L=15 AD=1.09 AS=1.09 PD=8.08 PS=8.08 ; 1 uA
XR4 S4 VSS VSS sky130_fd_pr__res_high_po_0p35 L=250 ; 250 kohm, 0.25 V as on the NB diode

* WIRING
C1 OUT VSS 20f ; estimated wire load
C2 D VSS 5f ; estimated wire load
C3 G VSS 10f ; estimated wire load

.ends fvf

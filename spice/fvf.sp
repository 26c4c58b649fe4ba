.subckt fvf IN OUT D S G PB NB VDD VSS

* FOLLOWER
* M1 sits in its own p-well in deep n-well, so the body goes on the source
* and the follower gain stays near one.
XM1 D IN OUT OUT sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=5.8 AS=5.8 PD=40.58 PS=40.58 ; 8 uA, the density of the VREF replica
* The shunt runs at 2 uA a square so that its Vdsat stays near 0.19 V at the
* 15.4 uA trough peak. Its source resistor is what the trough leaves at that
* peak with 50 mV of saturation margin at slow_hot, and the copies carry the
* same resistor.
XM2 OUT G S2 VSS sky130_fd_pr__nfet_01v8 W=60 L=15 AD=17.4 AS=17.4 PD=120.58 PS=120.58
XR2 S2 VSS VSS sky130_fd_pr__res_high_po_0p35 L=6 ; 6.9 kohm, 0.07 V at 10.7 uA

* BIAS
XM3 D PB S3 VDD sky130_fd_pr__pfet_01v8_lvt W=108 L=8 AD=31.32 AS=31.32 PD=216.58 PS=216.58 ; 9 uA, 8 to M1 and 1 to the shift, Vdsat 0.16 V
XR3 VDD S3 VSS sky130_fd_pr__res_high_po_0p35 L=10.1 ; 11.1 kohm, 0.1 V as on the PB diode

* LEVEL SHIFT
* D sits 0.3 V above G, which keeps M1 saturated at the W peak at ff, 70 C,
* 1.62 V. The MIM bypass holds the shift out of the loop above a few hundred
* kHz. high_po rather than xhigh_po, because xhigh_po here let the operating
* point settle with G at hundreds of volts.
XR1 S G VSS sky130_fd_pr__res_high_po_0p35 L=299 ; 300 kohm
XC1 S G sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XM4 G NB S4 VSS sky130_fd_pr__nfet_01v8 W=7.5 L=15 AD=2.18 AS=2.18 PD=15.58 PS=15.58 ; 1 uA
XR4 S4 VSS VSS sky130_fd_pr__res_high_po_0p35 L=299 ; 300 kohm, 0.3 V as on the NB diode

.ends fvf

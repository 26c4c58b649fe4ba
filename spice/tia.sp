.subckt tia IN OUT FB VREF IB VDD VSS

* BIAS
* Every current is a copy of 1 uA unit devices, repeated rather than widened so that
* the ratios hold. L = 4 keeps the copies within 3 % across the Vds they see.
XMP0A IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; IB diode, five units
XMP0B IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMP0C IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMP0D IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMP0E IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMP1 NB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; 1 uA into the NMOS diode
XMN0 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* INPUT STAGE
XMN5A TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; tail, six units
XMN5B TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN5C TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN5D TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN5E TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN5F TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN1 MIR IN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 AD=8.7 AS=8.7 PD=60.58 PS=60.58 ; weak inversion, flicker well under thermal at 100 kHz
XMN2 N1 VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 AD=8.7 AS=8.7 PD=60.58 PS=60.58
XMP3 MIR MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=2 AD=0.87 AS=0.87 PD=6.58 PS=6.58 ; low gm for noise, mirror pole kept above 40 MHz
XMP4 N1 MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=2 AD=0.87 AS=0.87 PD=6.58 PS=6.58

* OUTPUT STAGE
XMP6 OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.75 AD=6.96 AS=6.96 PD=48.58 PS=48.58 ; 155 to 177 uS at 13 uA, L = 0.75 keeps gds low at the 1.42 V peak
XMN7A OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; sink, fourteen units, so that it takes the ALC's 10 uA back with the signal
XMN7B OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN7C OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN7D OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN7E OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN7F OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN7G OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN7H OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN7I OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN7J OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN7K OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN7L OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN7M OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN7N OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* Cc of 0.36 pF sets the GBW near 24 MHz. Rz of 41 kohm is well above 1/gm of XMP6, so its
* zero sits in the left half plane near 11 MHz and buys 10 to 16 deg.
XCC N1 CZ sky130_fd_pr__cap_mim_m3_1 W=13.3 L=13.3
XRZ CZ OUT VSS sky130_fd_pr__res_high_po_0p35 L=40

* FEEDBACK
XRF IN FB VSS sky130_fd_pr__res_xhigh_po_0p35 L=13.59 ; 100 kohm at tt
XCF IN FB sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 ; 1.0 pF, bottom plate on the driven side

.ends tia

.subckt vcm_buf VCM VREF IB DRV SNS VDD VSS
* VCM is the sum of three steps, each one Vgs up and one Vgs down, and
* rises with temperature so that the core's troughs keep their room at
* slow_hot and its tops at slow_cold:
*   XU3 - XD2  Vgs(nfet_01v8) - Vgs(nfet_01v8_lvt) at one density, the
*              implant offset, 0.111 to 0.123 V and nearly flat
*   XU2 - XD1  nfet_01v8 at densities of 55 to 1, the lower device deep
*              in weak inversion, 0.235 V at tt and +0.57 mV/K
*   XU1 - XM1  nfet_01v8 against the lvt follower at an eighth of its
*              density, the implant offset plus a small PTAT part, 0.19
*              to 0.20 V
* This gives 0.527 V at slow_cold, 0.549 V at tt, 0.575 V at slow_hot and
* 0.534 V at fast (follower_loop, schematic). The length of XU2 trims the
* level, about 8 mV per um. Every stacked device has its body on its
* source (isolated p-well in deep n-well).
*
* The follower is a flipped voltage follower with its input device XM1
* cascoded and its shunt XM2 driven through an lvt level shift, so that XM1
* keeps 0.3 V across it and XM2 can sit in moderate inversion. DRV and SNS
* are the follower loop, broken here at the level shift's gate and joined
* in hoappg.

* MIRROR FROM THE BIAS BLOCK, 5 UA IN
XP0 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=16 nf=20 AD=11.6 AS=11.6 PD=80.6 PS=80.6 ; 20 units
XP1 V1 IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XP2 V2 IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XP3 V5 IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XP5 NT IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XP6 DRV IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=16 nf=50 AD=29 AS=29 PD=201 PS=201 ; 12.5 uA, so the shunt idles above 16 uA with the replica's 4 uA
XP7 VR0 IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=16 nf=16 AD=9.28 AS=9.28 PD=64.6 PS=64.6 ; 4 uA replica bias

* SINKS
XN4 NT NT NS NS sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; lifts XP5 to the Vsd of the stack sources
XN0 NS NS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XN1 V3 NSF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XN2 V4 NSF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 ; XD2 and XU3
XN3 G2 NSF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=4 AD=2.32 AS=2.32 PD=16.6 PS=16.6 ; 1 uA level shift

* GATE LINE FILTERS
* The mirror gates see the bias block and the diodes through 5 Mohm, so
* that noise stays out of the follower current. No DC flows here.
XRI0 IB RI1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRI1 RI1 RI2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRI2 RI2 RI3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRI3 RI3 RI4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRI4 RI4 IBF VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRN0 NS RN1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRN1 RN1 RN2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRN2 RN2 RN3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRN3 RN3 RN4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRN4 RN4 NSF VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XCN VSS NSF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 AD=5.8 AS=5.8 PD=40.58 PS=40.58 ; 3 pF

* STACK, UP UP DOWN DOWN UP
XU1 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 ; carries XU2 as well, 1 uA per square
XU2 V2 V2 V1 V1 sky130_fd_pr__nfet_01v8 W=1 L=11 AD=0.29 AS=0.29 PD=2.58 PS=2.58 ; 2.75 uA per square, L sets the level
XD1 VDD V2 V3 V3 sky130_fd_pr__nfet_01v8 W=40 L=8 nf=4 AD=11.6 AS=11.6 PD=80.6 PS=80.6 ; 0.05 uA per square, deep in weak inversion
XD2 VDD V3 V4 V4 sky130_fd_pr__nfet_01v8_lvt W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU3 V5 V5 V4 V4 sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* STACK NOISE FILTER, 1.7 KHZ
* 5.2 Mohm and 18 pF, so that VCM settles within 0.5 ms of the supply ramp
* while the stack and the resistor bodies add about 6 nV/rtHz at 100 kHz.
* The gate capacitance here also keeps RF from following VCM through the
* Cgs of XM1, which would cost follower gain and add its noise.
XRF0 V5 RF1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRF1 RF1 RF2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRF2 RF2 RF3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRF3 RF3 RF4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRF4 RF4 RF VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XCF0 VSS RF VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=20 AD=11.6 AS=11.6 PD=80.6 PS=80.6 ; 3 x 6 pF, gates at 0.97 V
XCF1 VSS RF VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=20 AD=11.6 AS=11.6 PD=80.6 PS=80.6
XCF2 VSS RF VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=20 AD=11.6 AS=11.6 PD=80.6 PS=80.6

* FOLLOWER
* XMC takes its gate from V2, so XM1 keeps 0.30 to 0.36 V of drain-source
* voltage over the corners. Without the cascode the loop gain is set by the
* DIBL of XM1 (gm/gds near 80) and VCM comes near 100 ohm at 100 kHz at
* slow_hot.
XMC DRV V2 K K sky130_fd_pr__nfet_01v8_lvt W=100 L=1 nf=10 AD=29 AS=29 PD=200.6 PS=200.6 ; cascode, 0.12 uA per square
XM1 K RF VCM VCM sky130_fd_pr__nfet_01v8_lvt W=200 L=2 nf=20 AD=58 AS=58 PD=400.6 PS=400.6 ; 0.12 uA per square for gm/Id near 24
XLS VDD SNS G2 G2 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; drops 0.52 V, so DRV sits near 1.14 V
XM2 VCM G2 VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 AD=5.8 AS=5.8 PD=40.6 PS=40.6 ; 16.5 uA shunt at gm/Id near 20

* COMPENSATION
* Cd on DRV sets the loop's integrator, and so VCM's impedance at 100 kHz
* (about Cd / gm1 gm2, 43 ohm at tt). Rz puts a zero near 3 MHz that
* leaves the loop gain flat above it at gm2 Rz times the VCM pole, which
* keeps the margin above 70 deg from 8.6 to 18.6 pF.
XCD0 DRV CZ DRV DRV sky130_fd_pr__pfet_01v8_lvt W=20 L=16 AD=5.8 AS=5.8 PD=40.6 PS=40.6 ; 2 x 2.45 pF, 1.14 V across
XCD1 DRV CZ DRV DRV sky130_fd_pr__pfet_01v8_lvt W=20 L=16 AD=5.8 AS=5.8 PD=40.6 PS=40.6
XRZ CZ VSS VSS sky130_fd_pr__res_high_po_0p35 L=9.2 ; 10 kohm

* SNUBBER
* About 2.5 kohm in series with 27 pF of gate capacitance adds a real part
* to the VCM node above 2 MHz and holds the crossover between 3 and
* 9 MHz. The gates sit at VCM, where an lvt gate still gives 6 fF/um2.
XRS VCM CS VSS sky130_fd_pr__res_high_po_0p35 L=1.6
XCS0 VSS CS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=10 AD=58 AS=58 PD=400.6 PS=400.6
XCS1 VSS CS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=10 AD=58 AS=58 PD=400.6 PS=400.6
XCS2 VSS CS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=10 AD=58 AS=58 PD=400.6 PS=400.6
XCS3 VSS CS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=10 AD=58 AS=58 PD=400.6 PS=400.6

* VREF REPLICA
XMR VR0 VR0 VCM VCM sky130_fd_pr__nfet_01v8_lvt W=10 L=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58 ; W follower input device at 4 uA
XRV0 VR0 RV1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRV1 RV1 RV2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRV2 RV2 RV3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRV3 RV3 RV4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRV4 RV4 RV5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRV5 RV5 RV6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRV6 RV6 RV7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRV7 RV7 VREF VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XCV0 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 ; 4 pF, 4.7 kHz with 8.4 Mohm
XCV1 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XCV2 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XCV3 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5

.ends vcm_buf

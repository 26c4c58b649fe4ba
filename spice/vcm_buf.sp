.subckt vcm_buf VCM VREF IB DRV SNS VDD VSS
* VCM is four steps of Vgs(nfet_01v8) - Vgs(nfet_01v8_lvt) at one current
* density, so the thresholds cancel to first order and the offset between
* the two implants (about 0.11 V, nearly flat over temperature) sets the
* level. The last lvt step is the follower device XM1 itself. Every stacked
* device has its body on its source (isolated p-well in deep n-well).
* DRV and SNS are the follower loop, broken here and joined in refs.
*
* All ratios are whole fingers of one unit, so the densities match at every
* corner: pfet 2/16 at 0.25 uA, nfet sink 2/16, stack 2/8 at 1 uA per
* square, where the implant offset spreads least over the corners.

* MIRROR FROM THE BIAS BLOCK, 5 UA IN
XP0 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=16 nf=20 AD=11.6 AS=11.6 PD=80.6 PS=80.6 ; 20 units
XP1 V1 IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XP2 V2 IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XP3 V4 IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XP4 V7 IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XP5 NT IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XP6 DRV IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=16 nf=16 AD=9.28 AS=9.28 PD=64.6 PS=64.6 ; 4 uA follower bias
XP7 VR0 IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=16 nf=16 AD=9.28 AS=9.28 PD=64.6 PS=64.6 ; 4 uA replica bias

* SINKS
XN4 NT NT NS NS sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; lifts XP5 to the Vsd of the stack sources
XN0 NS NS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XN1 V3 NSF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 ; 0.5 uA
XN2 V5 NSF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XN3 V6 NSF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 ; 0.5 uA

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

* STACK, UP UP DOWN UP DOWN DOWN UP
XU1 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 ; carries XU2 as well
XU2 V2 V2 V1 V1 sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD1 VDD V2 V3 V3 sky130_fd_pr__nfet_01v8_lvt W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU3 V4 V4 V3 V3 sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD2 VDD V4 V5 V5 sky130_fd_pr__nfet_01v8_lvt W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD3 VDD V5 V6 V6 sky130_fd_pr__nfet_01v8_lvt W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU4 V7 V7 V6 V6 sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* STACK NOISE FILTER, 700 HZ
* The gate capacitance here also keeps RF from following VCM through the
* Cgs of XM1, which would cost follower gain and add its noise.
XRF0 V7 RF1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRF1 RF1 RF2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRF2 RF2 RF3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRF3 RF3 RF4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRF4 RF4 RF5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRF5 RF5 RF6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRF6 RF6 RF7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRF7 RF7 RF8 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRF8 RF8 RF9 VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XRF9 RF9 RF VSS sky130_fd_pr__res_xhigh_po_0p35 L=142.4
XCF0 VSS RF VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=20 AD=11.6 AS=11.6 PD=80.6 PS=80.6 ; 3 x 6 pF, gates at 0.95 V
XCF1 VSS RF VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=20 AD=11.6 AS=11.6 PD=80.6 PS=80.6
XCF2 VSS RF VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=20 AD=11.6 AS=11.6 PD=80.6 PS=80.6

* FOLLOWER
XM1 DRV RF VCM VCM sky130_fd_pr__nfet_01v8_lvt W=34 L=8 nf=17 AD=9.86 AS=9.86 PD=68.6 PS=68.6 ; 16 units of current in 17 fingers centres VCM
XM2 VCM SNS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 AD=0.29 AS=0.29 PD=2.58 PS=2.58 ; 8 uA shunt, short L for gm at a Vgs that keeps XM1 saturated

* SNUBBER
* The follower output is inductive above 1 MHz (Cdrv / gm1 gm2, about
* 10 uH) and rings with any load capacitance. About 480 ohm in series with
* 84 pF of gate capacitance damps it with or without 10 pF outside. The
* gates sit at VCM, where an lvt gate still gives 6 fF/um2 at every corner.
XRS VCM CS VSS sky130_fd_pr__res_high_po_1p41 L=0.85
XCS0 VSS CS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=10 AD=5.8 AS=5.8 PD=44 PS=44
XCS1 VSS CS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=10 AD=5.8 AS=5.8 PD=44 PS=44
XCS2 VSS CS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=10 AD=5.8 AS=5.8 PD=44 PS=44
XCS3 VSS CS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=10 AD=5.8 AS=5.8 PD=44 PS=44
XCS4 VSS CS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=10 AD=5.8 AS=5.8 PD=44 PS=44
XCS5 VSS CS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=10 AD=5.8 AS=5.8 PD=44 PS=44
XCS6 VSS CS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=10 AD=5.8 AS=5.8 PD=44 PS=44
XCS7 VSS CS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=10 AD=5.8 AS=5.8 PD=44 PS=44
XCS8 VSS CS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=10 AD=5.8 AS=5.8 PD=44 PS=44
XCS9 VSS CS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=10 AD=5.8 AS=5.8 PD=44 PS=44
XCS10 VSS CS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=10 AD=5.8 AS=5.8 PD=44 PS=44
XCS11 VSS CS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=10 AD=5.8 AS=5.8 PD=44 PS=44
XCS12 VSS CS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=10 AD=5.8 AS=5.8 PD=44 PS=44
XCS13 VSS CS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=10 AD=5.8 AS=5.8 PD=44 PS=44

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
XCV VREF VSS sky130_fd_pr__cap_mim_m3_1 W=45 L=45 ; 4 pF, 4.7 kHz with 8.4 Mohm

* WIRING
CW0 VCM VSS 100f ; estimated wire load, VCM route to the core and the pin
CW1 DRV VSS 10f ; estimated wire load
CW2 VREF VSS 50f ; estimated wire load, route to the TIA
.ends vcm_buf

.subckt bias IREF IB_TIA IB_CORE IB_REF IB_ALC VDD VSS
* Wide-swing cascode mirror. VC is the Vgs of a quarter-size copy of the
* input device at half its current, and the cascodes are LVT, so the mirror
* devices sit at Vds = Vgs(nfet_01v8) - Vgs(nfet_01v8_lvt) + Vov, about
* 0.25 V at every corner. Outputs hold 5 uA within 0.15 % from 0.35 V up.

* INPUT
XMC0 IREF VC D0 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XM0 D0 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58 ; 64 um2 for about 0.7 % sigma

* OUTPUTS
XM1 D1 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMC1 IB_TIA VC D1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XM2 D2 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMC2 IB_CORE VC D2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XM3 D3 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMC3 IB_REF VC D3 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XM6 D6 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58 ; 1 uA to the ALC, narrower devices lose 10 % or more
XMC6 IB_ALC VC D6 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* CASCODE GATE, 2.5 UA
XM4 P1 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58 ; half of the input device
XMP1 P1 P1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMP2 VC P1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM5 VC VC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; twice the input density

.ends bias

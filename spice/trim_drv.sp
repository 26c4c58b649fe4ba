.subckt trim_drv T0 T1 T2 T3 T4 S0 S1 S2 S3 S4 SB0 SB1 SB2 SB3 SB4 VDD VSS
* Static code, so minimum inverters. The first stage gives SB and drives the
* second, which gives S.

* BIT 0
XN0A SB0 T0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XP0A SB0 T0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XN0B S0 SB0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XP0B S0 SB0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26

* BIT 1
XN1A SB1 T1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XP1A SB1 T1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XN1B S1 SB1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XP1B S1 SB1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26

* BIT 2
XN2A SB2 T2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XP2A SB2 T2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XN2B S2 SB2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XP2B S2 SB2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26

* BIT 3
XN3A SB3 T3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XP3A SB3 T3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XN3B S3 SB3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XP3B S3 SB3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26

* BIT 4
XN4A SB4 T4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XP4A SB4 T4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XN4B S4 SB4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XP4B S4 SB4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
.ends trim_drv

.subckt bpcore TIN OUT VCM IB T0 T1 T2 T3 T4 VDD VSS

XA X Y Z W OUT IB VDD VSS mcfoa

* INTEGRATING CAPACITORS
* Six equal units, four for C1 (63.6 pF) and two for C2 (31.8 pF), with Y and
* Z on the top plate
XC1A Y VCM sky130_fd_pr__cap_mim_m3_1 W=89 L=89 ; 15.9 pF
XC1B Y VCM sky130_fd_pr__cap_mim_m3_1 W=89 L=89 ; 15.9 pF
XC1C Y VCM sky130_fd_pr__cap_mim_m3_1 W=89 L=89 ; 15.9 pF
XC1D Y VCM sky130_fd_pr__cap_mim_m3_1 W=89 L=89 ; 15.9 pF
XC2A Z VCM sky130_fd_pr__cap_mim_m3_1 W=89 L=89 ; 15.9 pF
XC2B Z VCM sky130_fd_pr__cap_mim_m3_1 W=89 L=89 ; 15.9 pF

* LEAD CAPACITORS
* They cancel the phase lag of the long mirror devices at f0, which would
* otherwise raise Q.
XCLX X VCM sky130_fd_pr__cap_mim_m3_1 W=49.9 L=49.9 ; 5 pF
XCLW W VCM sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 ; 2.5 pF

* TRIM ARRAYS
XG1 W VCM S0 S1 S2 S3 S4 VDD VSS garray_n
XG2A X VCM S0 S1 S2 S3 S4 VDD VSS garray_n
XG2B X VCM S0 S1 S2 S3 S4 VDD VSS garray_n
XG3 TIN Z S0 S1 S2 S3 S4 SB0 SB1 SB2 SB3 SB4 VDD VSS garray_tg
XTD T0 T1 T2 T3 T4 S0 S1 S2 S3 S4 SB0 SB1 SB2 SB3 SB4 VDD VSS trim_drv

* WIRING
C1 Y VSS 40f ; estimated wire load
C2 Z VSS 40f ; estimated wire load
C3 X VSS 60f ; estimated wire load
C4 W VSS 60f ; estimated wire load
C5 OUT VSS 50f ; estimated wire load
C6 TIN VSS 50f ; estimated wire load

.ends bpcore

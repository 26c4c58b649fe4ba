.subckt bpcore TIN OUT VCM IB T0 T1 T2 T3 T4 VDD VSS

XA X Y Z W OUT IB VDD VSS mcfoa

* CAPACITORS
* One common-centroid array of 1.23 pF units (the kit's generator stops at
* 30 um), with Y, Z, X and W on the top plates and VCM on the shared bottom
* plate: 50 units for C1 (61.5 pF), 25 for C2 (30.8 pF), and for the lead
* capacitors 4 on X (4.9 pF) and 2 on W (2.5 pF). The units are 2.7 % smaller
* than the 63.6 pF and 31.8 pF of the schematic before layout, because the
* extraction adds that much to Y and Z, mostly as top-plate wiring over the
* bottom plate. The lead capacitors cancel the phase lag of the long mirror
* devices at f0, which would otherwise raise Q.
XC1 Y VCM sky130_fd_pr__cap_mim_m3_1 W=24.65 L=24.65 m=50
XC2 Z VCM sky130_fd_pr__cap_mim_m3_1 W=24.65 L=24.65 m=25
XCLX X VCM sky130_fd_pr__cap_mim_m3_1 W=24.65 L=24.65 m=4
XCLW W VCM sky130_fd_pr__cap_mim_m3_1 W=24.65 L=24.65 m=2

* TRIM ARRAYS
XG1 W VCM S0 S1 S2 S3 S4 VDD VSS garray_n
XG2A X VCM S0 S1 S2 S3 S4 VDD VSS garray_n
XG2B X VCM S0 S1 S2 S3 S4 VDD VSS garray_n
XG3 TIN Z S0 S1 S2 S3 S4 SB0 SB1 SB2 SB3 SB4 VDD VSS garray_tg
XTD T0 T1 T2 T3 T4 S0 S1 S2 S3 S4 SB0 SB1 SB2 SB3 SB4 VDD VSS trim_drv

.ends bpcore

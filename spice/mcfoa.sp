.subckt mcfoa X Y Z W O IB VDD VSS

* BIAS
* Every fixed source drops a set voltage on a source resistor, which holds
* its current noise near 4kT/R instead of 4kT gm: 0.1 V on the PMOS line,
* where the Z bias removal meets the Z peak at 1.62 V, and 0.3 V on the NMOS
* line. Each resistor is that drop over its current, so the mirror ratios
* stay those of the widths.
XP0 IB IB SP0 VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=8 AD=17.4 AS=17.4 PD=120.58 PS=120.58 ; 5 uA from the bias block
XRP0 VDD SP0 VSS sky130_fd_pr__res_high_po_0p35 L=19 ; 20 kohm
XP1 NB IB SP1 VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=8 AD=6.96 AS=6.96 PD=48.58 PS=48.58 ; 2 uA
XRP1 VDD SP1 VSS sky130_fd_pr__res_high_po_0p35 L=49 ; 50 kohm
XN1 NB NB SN1 VSS sky130_fd_pr__nfet_01v8 W=15 L=15 AD=4.35 AS=4.35 PD=30.58 PS=30.58
XRN1 SN1 VSS VSS sky130_fd_pr__res_high_po_0p35 L=149 ; 150 kohm

* GATE LINE FILTERS
* The sources that feed Y and Z see the diodes, and through XP0 the bias
* block, through 1 Mohm. The PMOS line holds about 60 pF (40 pF of gate
* capacitors and the sources' own gates) for a corner near 2.7 kHz, because
* its noise reaches Y through the W follower's M3 with nothing to cancel it.
* The NMOS line needs 18 pF more for about 7 kHz. The resistors are high_po,
* whose noise .noise sees.
XRFI IB IBF VSS sky130_fd_pr__res_high_po_0p35 L=1000 ; 1 Mohm
XCFI0 VDD IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=20 AD=11.6 AS=11.6 PD=80.58 PS=80.58 ; six of about 6.7 pF
XCFI1 VDD IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=20 AD=11.6 AS=11.6 PD=80.58 PS=80.58
XCFI2 VDD IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=20 AD=11.6 AS=11.6 PD=80.58 PS=80.58
XCFI3 VDD IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=20 AD=11.6 AS=11.6 PD=80.58 PS=80.58
XCFI4 VDD IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=20 AD=11.6 AS=11.6 PD=80.58 PS=80.58
XCFI5 VDD IBF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=20 AD=11.6 AS=11.6 PD=80.58 PS=80.58
XRFN NB NBF VSS sky130_fd_pr__res_high_po_0p35 L=1000 ; 1 Mohm
XCFN0 VSS NBF VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=20 AD=11.6 AS=11.6 PD=80.6 PS=80.6 ; three of about 6 pF
XCFN1 VSS NBF VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=20 AD=11.6 AS=11.6 PD=80.6 PS=80.6
XCFN2 VSS NBF VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=20 AD=11.6 AS=11.6 PD=80.6 PS=80.6

* X FOLLOWER AND Z COPY
* The cascode is a twin of the follower's M1 with its gate on Y, so the copy
* drain sits at X + Vgs(M1) - Vgs(XN3) and follows X within 30 mV at every
* corner. A PMOS follower from X put it 0.1 V high at ss, 0 C and 0.13 V low
* at ff, 70 C, where the copy left saturation at the X trough.
XFX Y X DX DX GX IBF NBF VDD VSS fvf
XN2 CX GX SN2 VSS sky130_fd_pr__nfet_01v8 W=60 L=15 AD=17.4 AS=17.4 PD=120.58 PS=120.58 ; copy of the X shunt
XRN2 SN2 VSS VSS sky130_fd_pr__res_high_po_0p35 L=6 ; as the shunt's
XN3 Z Y CX CX sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=5.8 AS=5.8 PD=40.58 PS=40.58 ; as M1, body on the source
XP2 Z IBF SP2 VDD sky130_fd_pr__pfet_01v8_lvt W=96 L=8 AD=27.84 AS=27.84 PD=192.58 PS=192.58 ; removes the 8 uA bias
XRP2 VDD SP2 VSS sky130_fd_pr__res_high_po_0p35 L=11.5 ; 12.5 kohm

* W FOLLOWER AND Y COPY
XFW Z W DW DW GW IBF NBF VDD VSS fvf
XN4 CW GW SN4 VSS sky130_fd_pr__nfet_01v8 W=60 L=15 AD=17.4 AS=17.4 PD=120.58 PS=120.58 ; copy of the W shunt
XRN4 SN4 VSS VSS sky130_fd_pr__res_high_po_0p35 L=6 ; as the shunt's
XN5 PY Z CW CW sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=5.8 AS=5.8 PD=40.58 PS=40.58 ; as M1, body on the source
* PY must stay a Vdsat of XN5 above the W peak at 3.3 uA, so the mirror runs
* at low density with a Vsg near 0.67 V at ss, 0 C there, and its resistors
* drop only 0.05 V at that current (0.12 V at rest).
XP3 PY PY SP3 VDD sky130_fd_pr__pfet_01v8_lvt W=50 L=4 AD=14.5 AS=14.5 PD=100.58 PS=100.58
XRP3 VDD SP3 VSS sky130_fd_pr__res_high_po_0p35 L=14 ; 15 kohm
XP4 Y PY SP4 VDD sky130_fd_pr__pfet_01v8_lvt W=50 L=4 AD=14.5 AS=14.5 PD=100.58 PS=100.58 ; sign inversion
XRP4 VDD SP4 VSS sky130_fd_pr__res_high_po_0p35 L=14 ; 15 kohm
XN6 Y NBF SN6 VSS sky130_fd_pr__nfet_01v8 W=60 L=15 AD=17.4 AS=17.4 PD=120.58 PS=120.58 ; removes the 8 uA bias
XRN6 SN6 VSS VSS sky130_fd_pr__res_high_po_0p35 L=36.5 ; 37.5 kohm

* START-UP
* The core can still settle with Y near VSS, the X follower starved and Z high,
* where the copy cannot match a shunt driven into triode. A starved follower
* lifts its M1 drain to VDD, which turns these devices on and pulls its input
* up. In operation the M1 drain sits at most 0.4 V above the input, and the
* input near 1 V lifts their threshold to about 0.7 V, so they stay off.
XN7 VDD DX Y VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 AD=0.15 AS=0.15 PD=1.58 PS=1.58
XN8 VDD DW Z VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 AD=0.15 AS=0.15 PD=1.58 PS=1.58

* OUTPUT FOLLOWER
* O copies W from Z so the user load stays out of the filter loop. With no copy
* on its shunt gate, O needs the MIM cap there to hold 2 pF with margin.
XFO Z O DO DO GO IBF NBF VDD VSS fvf
XCO GO VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=4 ; 5.1 pF, stands in for the missing copy gate

.ends mcfoa

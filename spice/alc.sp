.subckt alc SENSE IN IB INT GATE VDD VSS
* The loop holds SENSE (TIA_OUT) at IN plus 1 uA across a copy of Rf, so
* that Rf and G3 keep the operating point of 1 uA whatever the ambient, and
* the source supplies the rest of the photodiode's DC. The pairs compare
* with IN, which the TIA holds at VREF, because VREF itself sits behind
* 8.4 Mohm and 4 pF, and their gate capacitance would put TIA_OUT's signal
* on it (0.2 % at 10 kHz, which moved the TIA's response like 0.24 pF more
* of Cf). INT and GATE are the loop, broken here between the integrator and
* the source and joined in hoappg.

* BIAS, 1 UA IN
XPB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XPBD ND IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; 1 uA into the degenerated diode
XPBU NU IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; 0.25 uA into the tail diode

* DEGENERATED DIODE
* Five devices on eight resistor units. The sink is eight devices on five
* units and the replica's sink five on eight, so they carry 1.6 and 1 uA
* exactly whatever the resistor's corner.
XND1 ND ND SD VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XND2 ND ND SD VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XND3 ND ND SD VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XND4 ND ND SD VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XND5 ND ND SD VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XRD1 SD RD1 VSS sky130_fd_pr__res_high_po_0p35 L=75 ; 75 kohm units, 0.6 V at 1 uA
XRD2 RD1 RD2 VSS sky130_fd_pr__res_high_po_0p35 L=75
XRD3 RD2 RD3 VSS sky130_fd_pr__res_high_po_0p35 L=75
XRD4 RD3 RD4 VSS sky130_fd_pr__res_high_po_0p35 L=75
XRD5 RD4 RD5 VSS sky130_fd_pr__res_high_po_0p35 L=75
XRD6 RD5 RD6 VSS sky130_fd_pr__res_high_po_0p35 L=75
XRD7 RD6 RD7 VSS sky130_fd_pr__res_high_po_0p35 L=75
XRD8 RD7 VSS VSS sky130_fd_pr__res_high_po_0p35 L=75

* The standing sink's gates see the diode through 10 Mohm and 2 pF, so that
* the noise of XPBD stays out of IN. No DC flows here. The replica's sink
* stays on the diode, because through this line its drain would couple
* TIA_OUT into IN like a second Cf (0.2 pF at 10 kHz).
XRF1 ND RF1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=271.3
XRF2 RF1 RF2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=271.3
XRF3 RF2 RF3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=271.3
XRF4 RF3 RF4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=271.3
XRF5 RF4 NF VSS sky130_fd_pr__res_xhigh_po_0p35 L=271.3
XCNFA NF VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 ; 2 pF in four units
XCNFB NF VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCNFC NF VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCNFD NF VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

* STANDING SINK AT IN
* 1.6 uA, so that the source still carries 0.6 uA with no photocurrent and
* Rf's 1 uA returned into IN. With the source off, TIA_OUT then sits 50 to
* 70 mV over its target, past the slew path's threshold, so a source that
* has been driven off, from the supply ramp or a fall in ambient light, is
* brought back by the slew path rather than the integrator's 0.5 nA.
XNS1 IN NF SS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XNS2 IN NF SS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XNS3 IN NF SS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XNS4 IN NF SS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XNS5 IN NF SS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XNS6 IN NF SS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XNS7 IN NF SS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XNS8 IN NF SS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XRS1 SS RS1 VSS sky130_fd_pr__res_high_po_0p35 L=75
XRS2 RS1 RS2 VSS sky130_fd_pr__res_high_po_0p35 L=75
XRS3 RS2 RS3 VSS sky130_fd_pr__res_high_po_0p35 L=75
XRS4 RS3 RS4 VSS sky130_fd_pr__res_high_po_0p35 L=75
XRS5 RS4 VSS VSS sky130_fd_pr__res_high_po_0p35 L=75

* TARGET
* A copy of Rf carries 1 uA from SENSE, so that SEN sits at IN when SENSE
* is on its target.
XRREP SENSE SEN VSS sky130_fd_pr__res_xhigh_po_0p35 L=13.59 ; Rf's device
XNR1 SEN ND SR VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XNR2 SEN ND SR VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XNR3 SEN ND SR VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XNR4 SEN ND SR VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XNR5 SEN ND SR VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XRR1 SR RR1 VSS sky130_fd_pr__res_high_po_0p35 L=75
XRR2 RR1 RR2 VSS sky130_fd_pr__res_high_po_0p35 L=75
XRR3 RR2 RR3 VSS sky130_fd_pr__res_high_po_0p35 L=75
XRR4 RR3 RR4 VSS sky130_fd_pr__res_high_po_0p35 L=75
XRR5 RR4 RR5 VSS sky130_fd_pr__res_high_po_0p35 L=75
XRR6 RR5 RR6 VSS sky130_fd_pr__res_high_po_0p35 L=75
XRR7 RR6 RR7 VSS sky130_fd_pr__res_high_po_0p35 L=75
XRR8 RR7 VSS VSS sky130_fd_pr__res_high_po_0p35 L=75

* SIGNAL FILTER
* TIA_OUT carries the whole 0.4 Vpp tone, which would overdrive the
* integrator's pair and open the slew path on every peak. 8 Mohm and 4 pF
* put a pole near 5 kHz, five times the loop's unity-gain frequency, and
* leave +-10 mV of tone at the pair.
XRI1 SEN RI1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=271.3
XRI2 RI1 RI2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=271.3
XRI3 RI2 RI3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=271.3
XRI4 RI3 SF VSS sky130_fd_pr__res_xhigh_po_0p35 L=271.3
XCSFA SF VSS sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35 ; 4 pF in four units
XCSFB SF VSS sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
XCSFC SF VSS sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
XCSFD SF VSS sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35

* TAIL LINE, 50 NA A UNIT
XNU1 NU NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XNU2 NU NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XNU3 NU NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XNU4 NU NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XNU5 NU NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* INTEGRATOR
* 10 nA in the pair and a tenth of each side's current at INT give about
* 14 nS, which with the source and Rf puts the loop near 0.3 kHz at 0.5 uA
* and 0.8 kHz at 10 uA.
XNT1 TM NU TA VSS sky130_fd_pr__nfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58 ; 10 nA, a fifth of a unit
XNT2 TA NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM1 DM1 SF TM VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XM2 DM2 IN TM VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1 DM1 DM1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XP1C N3 DM1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XN3A N3 N3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58 ; ten units
XN3B N3 N3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XN3C N3 N3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XN3D N3 N3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XN3E N3 N3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XN3F N3 N3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XN3G N3 N3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XN3H N3 N3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XN3I N3 N3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XN3J N3 N3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XN3O INT N3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58 ; pulls INT down as SENSE rises
XP2A DM2 DM2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58 ; ten units
XP2B DM2 DM2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XP2C DM2 DM2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XP2D DM2 DM2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XP2E DM2 DM2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XP2F DM2 DM2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XP2G DM2 DM2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XP2H DM2 DM2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XP2I DM2 DM2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XP2J DM2 DM2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XP2O INT DM2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XCIA VDD INT sky130_fd_pr__cap_mim_m3_1 W=28.3 L=28.3 ; 6.4 pF in four units, on VDD so that the source starts off
XCIB VDD INT sky130_fd_pr__cap_mim_m3_1 W=28.3 L=28.3
XCIC VDD INT sky130_fd_pr__cap_mim_m3_1 W=28.3 L=28.3
XCID VDD INT sky130_fd_pr__cap_mim_m3_1 W=28.3 L=28.3

* SLEW PATH
* A second pair of 200 nA whose side currents reach INT only beyond the
* 150 nA that a sink takes first, so it acts when SF is more than about
* 40 mV from IN, past the tone's ripple there. Its outputs are half the
* excess, which moves INT at about 1.3 V/ms (1.8 V, 27 C): faster, and the
* gate overshoots by what it moves while the signal filter lags.
XNT3 TS NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58 ; four units
XNT4 TS NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XNT5 TS NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XNT6 TS NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMS1 DS1 SF TS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMS2 DS2 IN TS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XPS1 DS1 DS1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58 ; L = 8 keeps the copy at 1.4 V from carrying more than its diode, which moved the threshold to 23 mV at ff, 1.62 V, 70 C
XPS1C K1 DS1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XPS2 DS2 DS2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XPS2C K2 DS2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XNK1A K1 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58 ; three units
XNK1B K1 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XNK1C K1 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XNK2A K2 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58 ; three units
XNK2B K2 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XNK2C K2 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XND6 K1 K1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XND6O INT K1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58 ; SENSE high, INT down
XND7 K2 K2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XND7O PU K2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XPU PU PU VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XPUO INT PU VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58 ; SENSE low, INT up

* SOURCE INTO IN
* 30 kohm drops 0.3 V at 10 uA, the most that leaves the device 50 mV of
* room at 1.62 V with IN at 1.07 V.
XRSRC VDD SRC VSS sky130_fd_pr__res_high_po_0p35 L=30
XMSRC IN GATE SRC VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=4 AD=23.2 AS=23.2 PD=160.58 PS=160.58 ; L = 4 halves the supply ripple that its output conductance lets into IN

.ends alc

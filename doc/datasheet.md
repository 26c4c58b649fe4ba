# hoappg datasheet

hoappg is the receive channel of a wrist-worn pulse oximeter, delivered as a
hard analog macro on SKY130 1.8 V devices. A transimpedance amplifier (TIA)
holds the photodiode at a fixed bias and converts its current, and a
band-pass biquad around one modified current-feedback op-amp (MCFOA) selects
the 100 kHz modulation. The channel gives 100 dBohm at its centre with a Q
of 1. A 5-bit code trims the centre frequency in production, and the code
is held over supply and temperature.

- 100 dBohm at f0, Q of 1, f0 trimmed to within 1.7 % of 100 kHz at every corner in
  ngspice, which drops res_xhigh_po's coefficient, and 97.2 to 103.2 kHz with the
  kit's coefficients (model)
- f0 held within 92 to 108 kHz from 0 to 70 C with the kit's resistor coefficients
- ambient-light cancellation at IN from 0 to 10 uA of DC photocurrent, every row held
- 1.64 pA/rtHz input noise at 100 kHz (1.62 V, slow, 70 C)
- -51 dBc THD at 0.4 Vpp output, also on a photocurrent that never goes below zero,
  with IREF driven as the operating conditions give it and in ngspice, which drops
  res_xhigh_po's coefficient. The -50 dBc stretch fails otherwise (see the
  electrical characteristics).
- 227 uW from 1.8 V
- 1.62 to 1.98 V, 0 to 70 C
- drawn macro 406,720 um2 (756.1 x 537.9 um), LEF abstract and Verilog stub

## Block diagram

```
             IN               TIA_OUT                                   OUT
 photodiode --+--[ TIA ]-------+--[ G3 ]--+ Z           +--[ O follower ]--+
  10 pF, DC   |  Rf 100k       |          |             |
              |  Cf 1.0 pF     |        [C2]   MCFOA    +-- W --[ G1 ]-- VCM
              |   VREF         |          |     Y --[C1]-- VCM
              +--[ ALC ]<------+         VCM    X --[ G2 ]-- VCM
 IREF --[ bias ]-- every block           TRIM[4:0] --> G1, G2, G3 ganged
 [ refs ]-- VCM, VREF
 ALC: holds TIA_OUT at IN + 1 uA x Rf and supplies the rest of the DC into IN
```

The filter is the five-passive universal topology of "Voltage-Mode
Universal Filters Employing Single Modified Current Feedback Operational
Amplifier (MCFOA)" (section 3), driven at its BP3 input. With the tracking
errors of the MCFOA,

    w0 = sqrt(alpha1 alpha2 beta1 beta2 G1 G2 / (C1 C2)),  Q = sqrt(alpha1 alpha2 beta1 beta2 C2 G1 G2 / C1) / G3

and the gain at f0 is close to one, so the transimpedance is set by Rf. G1,
G2 and G3 are ganged res_xhigh_po arrays, G(code) = (29 + code) Gnom / 42,
so in these equations the code moves f0 alone. The MCFOA's own lags make Q
and the gain follow f0 over the codes, and Q leaves 0.88 to 1.12 at the
highest codes at tt and fast, so the Q and gain rows hold at the trimmed
codes (every code on the whole macro's extraction of b6ed636's circuit,
before trim, outside CI). OUT is a follower on Z whose current is copied
nowhere, so the load on OUT stays out of the filter loop.

## Pins

Every pin is a metal4 rectangle on the macro's edge, in the macro's own
coordinates (756.1 x 537.9 um, origin at the lower-left corner). The LEF
abstract (`make views`) gives the same rectangles with the rest of every
layer as obstruction.

| Pin | Direction | Layer, side | Position (um) | Function |
|---|---|---|---|---|
| VDD | supply | metal4, west | y 527.92 to 531.92 | 1.62 to 1.98 V; the core's north bus |
| VSS | supply | metal4, west | y 533.92 to 537.92, north-west corner | ground; the core's north bus |
| IN | analog input | metal4, west | y 202.15 to 204.15 | photodiode cathode, held at VREF (about 1.05 V); anode on VSS; the ALC supplies its DC from 0 to 10 uA and leaves 1 uA in Rf |
| IREF | analog input | metal4, west | y 205.75 to 207.75 | 5 uA bias current into the macro |
| VCM | analog output | metal4, west | y 220.15 to 222.15 | filter reference, 0.53 V at 0 C, 0.55 V at 27 C, 0.58 V at 70 C; the next stage may add up to 10 pF and push or pull up to 2 uA |
| TRIM0 to TRIM4 | digital input | metal4, west | y 227.35 to 243.75, 3.6 um pitch, TRIM0 lowest | static trim code, 1.8 V CMOS; 13 is nominal |
| OUT | analog output | metal4, east | y 292.12 to 295.12 | band-pass output, read against VCM, for 2 pF |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Photodiode | 10 pF, 0 to 10 uA DC (20 uA at tt as a goal); the specification's rows are judged at 1 uA |
| IREF | 5 uA from a source of 10 Mohm and 1 pF, returned across the source to VDD as the benches drive it |
| OUT load | 2 pF to VSS |
| VCM load | 0 to 10 pF, -2 to +2 uA |
| Trim | code found at 1.8 V and 27 C on the part's process, then held |

The corners are tt (1.8 V, 27 C), slow_cold and slow_hot (ss with resistors
and capacitors high, 1.62 V, 0 and 70 C) and fast (ff with resistors and
capacitors low, 1.98 V, 0 C).

## Electrical characteristics

Every figure below comes from the CI run of b6ed636 (`.ci/run` on a fresh
clone, SIGNOFF PASS for every configuration; build/signoff/hoappg/spec/values.csv
holds every corner), except the records named in their own sections.
The View column says what was simulated: "blocks" is the channel with the
front end and the core each from the extraction of its own layout, joined
by spice/hoappg.sp with the estimated loads of the routes between them;
"front" is the front end alone from its extraction, its loop broken at its
ports; "macro" is the extraction of the whole drawn macro; "model" is the
Verilog-A model fitted on the blocks at the corner. "After trim" means the
code found by the trim search at 1.8 V and 27 C and held at the corner.
Unless a row says otherwise, the photodiode carries 1 uA of DC and the ALC
is on.

| Parameter | Limit | Typical (tt) | Worst (corner) | View | Trim | Bench |
|---|---|---|---|---|---|---|
| Transimpedance of a tone through the whole macro, from a supply ramp | 97 to 103 dBohm | 100.10 dBohm | 98.47 dBohm, fast; 101.55 dBohm, slow_hot | macro | after | tone (signoff/macro.toml) |
| f0 | 92 to 108 kHz | 100.32 kHz (code 14) | 98.34 kHz, slow_hot; 100.85 kHz, fast | blocks | after | trim |
| Q | 0.88 to 1.12 | 1.012 | 0.991, fast; 1.036, slow_hot | blocks | after | trim |
| Transimpedance at f0 | 97 to 103 dBohm | 100.10 dBohm | 98.48 dBohm, fast; 101.56 dBohm, slow_hot | blocks | after | trim |
| Transimpedance of a tone, from a supply ramp | 97 to 103 dBohm | 100.10 dBohm | 98.47 dBohm, fast; 101.55 dBohm, slow_hot | blocks | after | tone |
| Trim span, code 0 | -30 % or lower | -31.0 % | -30.9 %, fast | blocks | before | trim_map |
| Trim span, code 31 | +30 % or higher | +41.8 % | +40.9 %, fast | blocks | before | trim_map |
| Trim step | 2.5 % or less | 2.46 % | 2.46 %, slow_cold | blocks | before | trim_map |
| Input noise at 100 kHz | 2.0 pA/rtHz at slow_hot (stretch 1.2) | 1.93 pA/rtHz | 1.64 pA/rtHz at slow_hot; 2.44 pA/rtHz, fast | blocks | after | noise |
| THD at 0.4 Vpp out | -40 dBc at slow_cold and slow_hot (stretch -50) | | -52.9 dBc, slow_cold; -51.1 dBc, slow_hot | blocks | after | thd |
| Yield, 50 mismatch samples at slow_hot | 0.96 | | 50 of 50 at slow_hot | blocks | after | mismatch |
| Power, 1 uA photocurrent | 250 uW at tt | 226.8 uW | | blocks | before (code 13) | power |
| TIA phase margin, codes 0 and 31, ALC's gate held | 50 deg at slow_cold and slow_hot | | 69.5 deg, slow_hot | front | none | tia_loop |
| TIA closed-loop bandwidth, ALC's gate held | 1 MHz | 1.92 MHz | 1.49 MHz, slow_cold | front | none | tia_loop |
| Follower and VCM loop phase margin | 45 deg | | 68.6 deg, fast | front for the VCM loop, schematic with extracted node capacitance for the core's followers | before (code 13) | follower_loop |
| Model against transistors on f0 | 2 % | -0.20 % | -0.27 %, slow_hot | model and blocks | after | model |
| f0 with the kit's resistor coefficients, at the corner's temperature | 92 to 108 kHz | 100.3 kHz | 97.2 kHz, slow_cold; 103.2 kHz, slow_hot | model | trimmed at 1.8 V and 27 C, held | model |
| Transimpedance with the kit's resistor coefficients | 97 to 103 dBohm | 100.0 dBohm | 98.9 dBohm, fast; 101.8 dBohm, slow_cold | model | trimmed at 1.8 V and 27 C, held | model |
| Core Q, driven by the TIA, 2 pF on OUT | 0.88 to 1.12 | 1.006 | 0.961, slow_cold; 1.057, fast | blocks | before (code 13) | core_ac |
| Core Q with OUT open | 0.88 to 1.12 | 1.007 | 0.962, slow_cold; 1.059, fast | blocks | before (code 13) | core_ac |
| Change of core Q with 2 pF on OUT | -3 to 3 % | -0.09 % | -0.11 %, fast | blocks | before (code 13) | core_ac |
| OUT against VCM, DC | -100 to 100 mV | 8.3 mV | 8.3 mV, tt | blocks | before (code 13) | core_ac |
| VCM during the tone | 0.51 to 0.56 V at 0 C, 0.53 to 0.57 V at 27 C, 0.555 to 0.60 V at 70 C | 0.551 V | 0.532 V, slow_cold; 0.533 V, fast; 0.581 V, slow_hot | blocks | after | tone |
| VCM settled within 25 mV after the supply ramp | 1500 us | 395 us | 453 us, slow_hot | blocks | after | tone |
| TIA_OUT settled within 25 mV after the supply ramp, mean over each tone period | 1500 us | 479 us | 607 us, slow_cold | blocks | after | tone |
| alpha1, Z over X current | 0.98 to 1.02 | 0.9995 | 0.9984, slow_hot | blocks, fitted | before (code 13) | model |
| alpha2, Y over W current, inverted | 0.98 to 1.02 | 0.9975 | 0.9945, slow_hot | blocks, fitted | before (code 13) | model |
| beta1, X over Y voltage, unloaded | 0.98 to 1.02 | 0.9873 | 0.9868, fast | blocks, fitted | before (code 13) | model |
| beta2, W over Z voltage, unloaded | 0.98 to 1.02 | 0.9870 | 0.9866, fast | blocks, fitted | before (code 13) | model |
| Model against transistors on f0, 20 mismatch samples at slow_hot | -2 to 2 % | | -0.37 to -0.11 % | model and blocks | after | model |
| TIA_OUT against VREF + 1 uA x Rf, worst of 0, 1 and 10 uA of DC | -25 to 25 mV | 4.9 mV | -5.3 mV, slow_hot | blocks | after | dc_range |
| f0, Q and gain over 0, 1 and 10 uA of DC | the f0, Q and gain limits | 100.32 kHz, 1.012, 100.10 to 100.11 dBohm | 98.34 kHz, slow_hot; 1.037, slow_hot; 98.47 dBohm, fast; 101.56 dBohm, slow_hot | blocks | after | dc_range |
| The same at 20 uA of DC, a goal | as above, stretch | 7.6 mV, 100.33 kHz, 1.014, 100.09 dBohm | tt only | blocks | after | dc_range |
| TIA_OUT within 25 mV after a 0 to 10 uA step and back, slower edge | 2 ms | 0.53 ms | 0.58 ms, slow_hot | blocks | after | alc_step |
| ALC loop phase margin at 0.5 and 10 uA | 60 deg | 80.2 to 85.2 deg, 0.37 to 0.74 kHz deg | 77.9 deg, slow_cold; 0.31 kHz, slow_hot to 0.87 kHz, fast | front | code 13 | alc_loop |
| ALC loop unity-gain frequency at 0.5 and 10 uA | 0.1 to 2 kHz | 0.37 to 0.74 kHz | 0.31 (slow_hot) to 0.87 kHz (fast) | front | code 13 | alc_loop |
| ALC's share of the input noise at 100 kHz, 1 uA | 0.6 pA/rtHz at slow_hot | | 0.48 pA/rtHz (slow_hot) | blocks | after | noise |
| Input noise at 100 kHz, 10 uA of DC | 2.0 pA/rtHz at slow_hot | | 1.71 pA/rtHz (slow_hot), ALC's share 0.66 | blocks | after | noise_top |
| THD, DC of the tone's peak plus 0.3 uA | -40 dBc at slow_cold and slow_hot (stretch -50) | | -52.9 dBc, slow_cold; -51.1 dBc, slow_hot | blocks | after | thd_physical |
| THD, 10 uA of DC | -46 dBc at slow_cold and slow_hot | | -53.2 dBc, slow_cold; -51.3 dBc, slow_hot | blocks | after | thd_top |

The limits are the specification's, and the rows from "f0 with the kit's
resistor coefficients" down are the project's own. The stretch goals are a
noise of 1.2 pA/rtHz, which is missed (1.64), and a THD of -50 dBc. The
-50 dBc stretch is met at slow_hot only with IREF driven as the operating
conditions give it and in ngspice, which drops res_xhigh_po's temperature
coefficient. It fails with the source's 10 Mohm and 1 pF returned to VSS
(-48.5 and -48.6 dBc, thd and thd_physical at slow_hot on the block
extractions of 2c5eaf8, after trim, outside CI), and it fails with
res_xhigh_po's temperature coefficient restored (whole macro's extraction
of b6ed636's circuit, after trim, outside CI). The ALC's loop bench
(alc_loop) breaks the loop between the integrator and the source at the
front's ports, with the G3 array at code 13 on TIA_OUT, and reads the
unity-gain frequency at 0.5 and 10 uA, where the source's gain is lowest
and highest in the range judged.

## Typical curves

![Transimpedance after trim at each corner](transimpedance.png)

Transimpedance OUT/IN after trim at each corner (trim bench of `make plots` on fd9d023,
chain with the core from its extraction, the front end from its schematics
and the ALC on; not redrawn on the drawn front end, whose f0, Q and gain at
each corner are in the table above). The peak sits within 1.7 % of 100
kHz at every corner in ngspice, which drops res_xhigh_po's coefficient, and
97.2 to 103.2 kHz with the kit's coefficients (model). The gain spread
follows Rf.

![Input noise after trim at each corner](noise.png)

Input-referred current noise after trim (noise bench of `make plots` on fd9d023,
chain with the front end from its schematics and the ALC on; not redrawn
on the drawn front end). ngspice's device noise, which includes the res_high_po pieces of
the array units, is shown with the thermal noise of the res_xhigh_po bodies
of Rf and of the units' xhigh_po pieces added at every frequency, because
ngspice's .noise leaves them silent.

![f0 against trim code](trim_map.png)

f0 at every code before trim (`make trim-map` on f4cb121, before the ALC): the model as lines, the
transistors as markers. The model's worst error over all 32 codes and four
corners is -0.75 % (fast).

![Layout of hoappg](hoappg_layout.png)

The whole macro from layout/hoappg.tcl (`make layout-plot`): bpcore in the
north, front in the south with its four blocks (TIA, ALC, bias, references
from west to east) under their channel, and the second channel between
them, whose tracks leave on the west edge.

![Layout of bpcore](bpcore_layout.png)

The drawn core, bpcore, from layout/bpcore.tcl (`make layout-plot`): the
trim block, whose resistor row runs under the capacitor array, and the
MCFOA from west to east.

## Noise at every corner

The noise row of the specification judges slow_hot only. The referral of a
current noise at Z to IN scales with 1 / (R C) of the corner, so fast is the
noisiest corner and slow the quietest. The ALC's source and standing sink
add a current noise at IN that the referral does not scale.

| Corner | Code | Input noise at 100 kHz | ALC's share (source, sink) |
|---|---|---|---|
| tt | 14 | 1.93 pA/rtHz | 0.51 (0.45, 0.21) pA/rtHz |
| slow_cold | 25 | 1.47 pA/rtHz | 0.47 (0.43, 0.19) pA/rtHz |
| slow_hot | 25 | 1.64 pA/rtHz | 0.51 (0.47, 0.21) pA/rtHz |
| fast | 4 | 2.44 pA/rtHz | 0.51 (0.45, 0.21) pA/rtHz |

These are from the chain after trim with 1 uA of DC (noise bench, run of
9d4725e, with the front end from its schematics; on the drawn front end the
CI run of b6ed636 gives 1.93 (tt), 1.47 (slow_cold), 1.64 (slow_hot), 2.44 (fast) pA/rtHz, and an ALC share of 0.48 pA/rtHz at
slow_hot). With 10 uA of DC the input noise at slow_hot is 1.71 pA/rtHz, of
which the ALC gives 0.69 (noise_top bench, same run; 1.71 pA/rtHz and 0.66 pA/rtHz on the
drawn front end), under the photodiode's
own shot noise of 1.8 pA/rtHz at that current. Before the ALC the same bench
gave 1.56 pA/rtHz at slow_hot. The own stretch row that holds 2.0 pA/rtHz at
every corner is missed at fast. ngspice's .noise gives the units' res_high_po
pieces their own noise, and the bench adds the res_xhigh_po bodies that it
leaves silent. The ALC's degeneration resistors are res_high_po, so .noise
sees them; its filter resistors are res_xhigh_po and silent, behind
capacitors that leave their noise far under these figures.

## Supply rejection

The supply sensitivity is the ripple of OUT against VCM for 1 V of AC on
VDD, divided by the transimpedance at the same frequency: the photocurrent
at IN that would give the same ripple. Only VDD carries the AC; IREF's
source and the trim pins stay quiet. "Through TIA_OUT" is the ripple of
TIA_OUT against VCM carried by the core's own transfer, over the same
transimpedance. The figures are from the psrr bench (`signoff sim
signoff/hoappg.toml psrr --corner tt,slow_cold,slow_hot,fast --samples 0`
on 9d4725e, chain with the core from its extraction and the TIA, ALC, bias
and references from their schematics, after trim, 1 uA of DC). No row judges
them yet, and the bench was not run again on the drawn front end.

| Corner | Code | f0 | At IN, 10 kHz | At IN, f0 | At IN, 1 MHz | Through TIA_OUT, 10 kHz, f0 | OUT against VCM, f0 | TIA_OUT against VCM, f0 and 1 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | 14 | 100.3 kHz | 1.51 uA/V | 166 nA/V | 2.45 uA/V | 28, 57 nA/V | -35.5 dB | -44.9, -12.6 dB |
| slow_cold | 25 | 100.4 kHz | 1.61 uA/V | 195 nA/V | 2.63 uA/V | 161, 60 nA/V | -32.8 dB | -43.2, -11.5 dB |
| slow_hot | 25 | 98.4 kHz | 1.70 uA/V | 211 nA/V | 3.04 uA/V | 214, 64 nA/V | -32.0 dB | -42.6, -10.0 dB |
| fast | 4 | 100.8 kHz | 1.92 uA/V | 200 nA/V | 2.08 uA/V | 37, 54 nA/V | -35.5 dB | -46.8, -15.3 dB |

The dB figures are against VDD. The same bench on the chain before the ALC
(6ecaa91) gave 123 nA/V at f0 at tt and 133 at slow_hot, with 47 to 51
nA/V through TIA_OUT. With the ALC the share through TIA_OUT at f0 is 54 to
64 nA/V and the total 166 to 211 nA/V. The ALC's source hangs from VDD, and
its output conductance lets about 58 nA/V of the supply into IN at tt
(measured with a zero-volt source in its drain); the rest of the rise was
not traced. At 10 kHz the slow corners show 161 and 214 nA/V through
TIA_OUT, against 28 and 37 at tt and fast, which was not traced either.
At 10 kHz the band-pass gain is 20 dB down while the
core's own ripple is not, so the sensitivity at IN is eight to ten times
that at f0. At 1 MHz the TIA's loop no longer rejects the supply, and
TIA_OUT carries 1.9 to 3.0 uA/V of it.

## Trim

The tester measures f0 at 1.8 V and 27 C, binary-searches the code to the
one nearest 100 kHz, and writes it to TRIM[4:0]. The trimmed codes are 14
at tt, 25 at slow_cold and slow_hot, and 4 at fast. A step is 2.46 % of the
nominal code's f0, so f0 after trim is within about 1.2 % of 100 kHz before
supply and temperature move it.

On the model, 500 mismatch samples at each corner, each trimmed by the same
search, all meet the f0, Q and gain rows (`make yield` on f4cb121, doc/yield.md). Their
f0 spans 97.5 to 102.3 kHz, Q 0.96 to 1.07 and the gain 97.88 to
102.02 dBohm over the four corners, and the codes used run from 3 to 27.

## Ambient-light cancellation

The photodiode's DC (ambient light and the LED's mean) is supplied at IN by
the ALC, so that Rf carries 1 uA and TIA_OUT sits 1 uA x Rf over VREF
whatever the DC. G3 and the MCFOA then keep the operating point at which
the rows were first met, and the top of TIA_OUT no longer rises with the
DC. An integrator compares TIA_OUT, less 1 uA across a copy of Rf, with IN
and drives a degenerated PMOS source into IN; a standing sink of 1.6 uA at
IN keeps the source conducting with no photocurrent. Its capacitor is tied
to VDD, so the source starts off from a supply ramp. The loop's figures are
in the table above, from the drawn front end. The table below is from the
front end's schematics, at the sign-off corners (run of 9d4725e, the step
from the CI run of 30059d5, chain, after trim):

| Corner | TIA_OUT against target at 0, 1, 10 uA | Gate at 0 and 10 uA | Step 0 to 10 uA and back | Loop at 0.5 and 10 uA |
|---|---|---|---|---|
| tt | -4.2, -3.6, -1.0 mV | 1.37, 0.80 V | 0.28, 0.40 ms | 0.39, 0.77 kHz, 85.3 and 80.3 deg |
| slow_cold | -10.1, -9.6, -6.8 mV | 1.06, 0.46 V | 0.37, 0.40 ms | 0.41, 0.75 kHz, 83.7 and 78.1 deg |
| slow_hot | -9.4, -8.8, -5.7 mV | 1.19, 0.55 V | 0.43, 0.48 ms | 0.32, 0.58 kHz, 85.0 and 80.7 deg |
| fast | -2.7, -2.3, +0.1 mV | 1.58, 1.06 V | 0.20, 0.33 ms | 0.45, 0.91 kHz, 85.9 and 81.2 deg |

The target is VREF + 1 uA x Rf with Rf read from a biased copy of the TIA's
resistor. The bias block's copy gives the ALC 0.96 uA in place of 1 uA (at
tt, measured on the bias block alone) and the integrator's pair adds its
offset, so TIA_OUT sits 1 to 10 mV low. The loop settles a step in under 0.5 ms, and after the
step down its gate overshoots into the range where the source is off and
then creeps back over about 1 ms, inside the 25 mV band. At 20 uA at tt
TIA_OUT is 1.7 mV over its target, and f0, Q and gain are within 0.01 %,
0.2 % and 0.02 dB of their values at 1 uA.

The DC range at the slow corners was swept from 0 to 20 uA (`make
dc-range` on 8537104, doc/dc_range.md, chain, after trim; the circuit is
that of 9d4725e). Every row holds from 0 to 15 uA at both corners, with f0,
Q and gain within 0.02 %, 0.006 and 0.06 dB of their values at 1 uA and
THD -52.3 to -53.5 dBc at slow_cold and -45.8 to -51.2 dBc at slow_hot; at
15 uA at slow_hot the source nears the end of its room at 1.62 V and TIA_OUT
has risen 57 mV. At 20 uA the source runs out of room at both slow corners,
TIA_OUT leaves its target and OUT sits 0.43 to 0.49 V from VCM, which the
benches refuse as an operating point, so 20 uA has no figures there. The
range at 1.62 V is therefore 0 to 15 uA, and 20 uA holds at tt only.

The THD of the specification's row is read with 1 uA of DC under a tone of
1.67 to 1.71 uA peak, so the bench's source swings below zero, which a
photodiode's current never does. The thd_physical bench therefore puts the
same tone on 2.0 uA of DC (its peak plus 0.3 uA): -52.4 dBc at slow_cold
and -51.0 dBc at slow_hot, and thd_top on 10 uA: -52.7 and -51.2 dBc.
Before the ALC, THD missed -40 dBc above 1.5 uA of DC.

## f0 over temperature

ngspice drops the temperature coefficient of res_xhigh_po and keeps that of
res_high_po, so the transistor rows above see only part of the resistors'
drift. The kit gives res_xhigh_po's body tc1 = -1.47e-3 - 5e-7 times the
sheet resistance (-2.47e-3 per K at the typical sheet) and tc2 = 2.7e-6 per
K2 about 25 C, and res_high_po's tc1 = +0.514e-3 and tc2 = 1.22e-6 about
30 C. Each array unit holds 45 % of its resistance in res_xhigh_po and the
rest in res_high_po, so its coefficient is about -0.83e-3 per K. The model
was fitted at 0, 27 and 70 C at each corner's supply and process and run
with res_xhigh_po's coefficients on Rf and on the xhigh_po share of every
unit, with the code trimmed at 1.8 V and 27 C and held (`make
f0-temperature` on 29db0c2, doc/f0_temperature.md, model fitted on the
extraction, after trim):

| Corner | Code | f0 at 0 C | f0 at 27 C | f0 at 70 C | Single xhigh_po units at 70 C |
|---|---|---|---|---|---|
| tt | 14 | 98.1 kHz | 100.4 kHz | 103.5 kHz | 110.2 kHz |
| ss, 1.62 V | 25 | 97.3 kHz | 99.7 kHz | 103.3 kHz | 110.2 kHz |
| ff, 1.98 V | 4 | 98.3 kHz | 100.4 kHz | 103.1 kHz | 109.4 kHz |

From its value at 27 C, f0 moves +2.7 to +3.5 % at 70 C and -2.0 to -2.5 %
at 0 C, inside the 92 to 108 kHz of the specification at every corner. The
last column is the same model with every unit taken as res_xhigh_po alone,
which leaves the window at 70 C. The transimpedance moves with Rf, a single
res_xhigh_po, by about -0.7 dB at 70 C and +0.5 dB at 0 C. The own rows
f0_kit_tc and gain_kit_tc hold these figures at every sign-off corner in CI
(see the table above).

## Model

model/hoappg_channel.va is a Verilog-A model of the channel for OpenVAF. It
holds the photodiode capacitance, Rf, Cf and a one-pole op-amp, C1, C2, the
lead capacitance on X and W, G1, G2 and G3 on the trim law, and the MCFOA's
tracking errors alpha1, alpha2, beta1 and beta2, with each follower's output
impedance and each copy's lag. The ALC enters as a current into IN of
wu v(TIA_OUT) / (Rf (s + wl) (1 + s / wp)): its integrator with the leak of
its output devices, behind its signal filter. With res_xhigh_po's tc1 and
tc2 given, the model applies them to Rf and to the xhigh_po share of every
unit, and nothing to the high_po share, whose coefficient ngspice already
applied in the runs the model is fitted from. The model bench fits it at
each corner from runs of the chain with the core held at its operating
point and the ALC's gate held, at code 13; the ALC's terms come from the
TIA's response between 100 Hz and 5 kHz with the gate free and held. It then
runs the model and the transistors at the trimmed code (run of 9d4725e,
with the front end from its schematics; the model's rows in the table above
are from the drawn front end):

| Parameter | tt | slow_cold | slow_hot | fast |
|---|---|---|---|---|
| Rf (kohm) | 99.65 | 114.63 | 114.56 | 84.68 |
| Cf (pF) | 1.028 | 1.136 | 1.138 | 0.934 |
| op-amp unity gain (Mrad/s) | 155.3 | 149.0 | 125.8 | 183.1 |
| ALC fu, leak, filter pole (Hz) | 458, 1.9, 4419 | 475, 1.8, 3502 | 380, 1.6, 3451 | 529, 2.4, 5772 |
| C1, C2 (pF) | 63.06, 32.32 | 70.67, 36.17 | 70.67, 36.16 | 55.87, 28.68 |
| X, W lead capacitance (pF) | 5.81, 2.60 | 6.45, 2.93 | 6.46, 2.93 | 5.19, 2.29 |
| G1, G2, G3 at code 13 (uS) | 20.02, 39.98, 19.97 | 17.95, 35.83, 17.91 | 17.59, 35.12, 17.55 | 23.24, 46.43, 23.20 |
| alpha1, alpha2 | 0.9995, 0.9975 | 0.9986, 0.9945 | 0.9985, 0.9945 | 0.9993, 0.9985 |
| beta1, beta2 | 0.9873, 0.9870 | 0.9874, 0.9873 | 0.9876, 0.9874 | 0.9868, 0.9865 |
| X port (ohm, mH) | 288, 0.96 | 308, 0.95 | 347, 1.15 | 254, 0.83 |
| W port (ohm, mH) | 323, 1.06 | 338, 1.04 | 385, 1.26 | 284, 0.92 |
| xhigh_po share of a unit | 0.450 | 0.464 | 0.455 | 0.444 |
| code | 14 | 25 | 25 | 4 |
| f0 transistors, model (kHz) | 100.32, 100.10 | 100.45, 100.20 | 98.35, 98.07 | 100.84, 100.85 |
| Q transistors, model | 1.012, 1.014 | 1.018, 1.016 | 1.037, 1.035 | 0.991, 0.996 |
| f0, gain with the kit's coefficients | 100.32 kHz, 100.04 dBohm | 97.21 kHz, 101.83 dBohm | 103.23 kHz, 100.61 dBohm | 98.27 kHz, 98.93 dBohm |

The ALC moves the model's f0 and Q by -0.013 to -0.030 % and its gain by
under 0.003 dB. The fitted fu is that of the whole chain at 1 uA, above the
0.39 kHz that alc_loop reads at 0.5 uA with ideal references. The X and W
port impedances are about 660 and 740 ohm at 100 kHz at tt, above the 500
ohm of the design plan, which no row holds.

## Area and power

| Item | Value |
|---|---|
| hoappg, the whole macro | 406,720 um2, 756.1 x 537.9 um (`signoff run signoff/macro.toml`), against 250,000 um2 in the plan |
| bpcore (MCFOA, C1, C2, lead capacitors, trim arrays, switches, drivers) | 196,406 um2, 674.5 x 291.2 um (`signoff run signoff/bpcore.toml`) |
| front (TIA with Rf and Cf, ALC, bias mirrors, references) | 150,574 um2, 756.1 x 199.1 um (`signoff run signoff/front.toml`) |
| Power at 1.8 V, tt, 1 uA of photocurrent | 226.8 uW (power bench, blocks, CI run of b6ed636); 225.6 uW with the front end from its schematics, 207.0 uW before the ALC |

The ALC takes 1 uA from the bias block, 1 uA in its degenerated diode and
1 uA in the copy of Rf, 0.6 uA more in its source than the photocurrent
needs, and about 0.7 uA in its pairs and mirrors, and the TIA's class-A
sink grew from 9 to 14 uA so that it can take the source's 10 uA back
through Rf while the gate follows a fall in ambient light.

## Not run

- Only the tone's gain runs on the whole macro's extraction (macro_function,
  `signoff run signoff/macro.toml`); every other chain figure runs on the
  extractions of front and bpcore, joined by spice/hoappg.sp with the
  estimated loads of the routes between them.
- The core's followers are judged on their schematic with the extracted
  node capacitances, because their loops cannot be broken inside the
  core's extraction. The TIA's, the ALC's and the VCM follower's loops are
  broken at the front's ports and judged on its extraction.
- The crossings of process against the passives (doc/crossings.md) were run
  once outside CI, with the core from its extraction and the front end from
  its schematics, before the front end was drawn.
- Mismatch was run at slow_hot only, at 1 uA of DC (50 samples for the yield
  row, 20 for the model's own row, 50 for the model's yield record). The
  model's yield draws the mismatch of slow_hot at every corner. The ALC's
  offset under mismatch was not run.
- The ALC's DC range, step and loop were run at the four sign-off corners;
  20 uA of DC only at tt.
- No transient noise and no start-up over supply ramps slower than 20 us.
- The records of the model (`make trim-map`, `make yield`,
  `make f0-temperature`) and `make dc-range` were not made again on the
  drawn front end.
- f0 over temperature with res_xhigh_po's coefficient comes from the model
  alone, because ngspice drops it. The model records were made before the
  ALC was added and name their commit.

## Limits of the kit

- res_xhigh_po's temperature coefficient is dropped by ngspice while
  res_high_po's is kept, so the transistor runs show f0 falling about 1.4 % at
  70 C where the silicon rises about 3 %. See "f0 over temperature".
- The kit's MIM generator stops at 30 um a side, so C1 and C2 are arrays of
  24.65 um units.
- The fitted C1 and C2 moved by less than 0.01 % over the 50 mismatch
  samples (doc/yield.md), so the kit's mismatch of the MIM units hardly
  enters the yield, which rests on the resistors and transistors.

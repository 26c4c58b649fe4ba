# hoappg

hoappg is a hard analog macro for the receive channel of a wrist-worn pulse
oximeter. A transimpedance amplifier (TIA) converts the photodiode current,
and a band-pass biquad built around one modified current-feedback op-amp
(MCFOA) shapes it. The channel gives 100 dBohm at a 100 kHz centre with a Q
of 1, and a 5-bit code trims the centre frequency in production. It is
built on SKY130 1.8 V devices and runs from 1.62 to 1.98 V over 0 to 70 C.
The datasheet, [doc/datasheet.md](doc/datasheet.md), gives its pins,
operating conditions, every figure with the run that made it, its curves
and the limits of the kit.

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

## Results

Every figure below was made by the CI run of b6ed636 (`.ci/run` on a
fresh clone; `signoff run` on each configuration ended SIGNOFF PASS), whose
build/signoff/NAME/spec/values.csv holds every corner, unless its line says
otherwise. The View column says what was simulated. "Block extractions"
means front and bpcore, each from the extraction of its own layout (Magic,
capacitance only), joined by spice/hoappg.sp with the estimated loads of the
routes between them; "front's extraction" means the front end alone from
its extraction, with its loop broken at its ports; "whole macro" means the
extraction of the assembled macro, routes and pins included; "model" means
the Verilog-A model fitted at the corner from runs on the block extractions.
"tt" is 1.8 V, 27 C, and the worst of the four corners (tt, slow_cold,
slow_hot, fast) is named. "After trim" means the code that the trim
procedure found at 1.8 V and 27 C on the corner's process, held at the
corner's supply and temperature. The photodiode carries 1 uA of DC unless a
line says otherwise, and the ALC is on. The column "Front from schematics"
gives the figures of the previous landing, with the core extracted and the
front end from its schematics (run of 9d4725e outside CI, and the CI run of
30059d5 for the ALC's settling and TIA_OUT's start; the CI run of de0161a
printed the same values).

| Figure | tt | Worst corner | Limit | Front from schematics | Bench, trim | View |
|---|---|---|---|---|---|---|
| Gain of a tone through the whole drawn macro, from a supply ramp | 100.10 dBohm | 98.47 dBohm, fast; 101.55 dBohm, slow_hot | 97 to 103 dBohm | | tone, after trim (signoff/macro.toml) | whole macro |
| f0 | 100.32 kHz (code 14) | 98.34 kHz, slow_hot; 100.85 kHz, fast | 92 to 108 kHz | 100.3 kHz; 98.4 kHz, slow_hot | trim, after trim | block extractions |
| Q | 1.012 | 0.991, fast; 1.036, slow_hot | 0.88 to 1.12 | 1.012; 1.037, slow_hot | trim, after trim | block extractions |
| Gain at f0 | 100.10 dBohm | 98.48 dBohm, fast; 101.56 dBohm, slow_hot | 97 to 103 dBohm | 100.1; 98.5 dBohm, fast | trim, after trim | block extractions |
| Gain of a tone through the chain, from a supply ramp | 100.10 dBohm | 98.47 dBohm, fast; 101.55 dBohm, slow_hot | 97 to 103 dBohm | 100.1; 98.5 dBohm, fast | tone, after trim | block extractions |
| f0 with the kit's resistor coefficients, at the corner's temperature | 100.3 kHz | 97.2 kHz, slow_cold; 103.2 kHz, slow_hot | own row, 92 to 108 kHz | 103.2; 97.2 kHz | model, trimmed on the model at 1.8 V and 27 C and held | model (4) |
| Gain with the kit's resistor coefficients | 100.0 dBohm | 98.9 dBohm, fast; 101.8 dBohm, slow_cold | own row, 97 to 103 dBohm | 98.9; 101.8 dBohm | model, as above | model (4) |
| Input noise at 100 kHz | 1.93 pA/rtHz | 1.64 pA/rtHz at slow_hot; 2.44 pA/rtHz, fast (2) | 2.0 pA/rtHz at slow_hot | 1.93; 1.64 at slow_hot | noise, after trim | block extractions |
| THD at 0.4 Vpp | | -52.9 dBc, slow_cold; -51.1 dBc, slow_hot | -40 dBc at slow_cold and slow_hot | -51.0 dBc, slow_hot | thd, after trim | block extractions |
| Power, 1 uA photocurrent | 226.8 uW | | 250 uW at tt | 225.6 uW | power, before trim (code 13) | block extractions |
| TIA phase margin, worst of codes 0 and 31 | | 69.5 deg, slow_hot | 50 deg at slow_cold and slow_hot | 69.8 deg, slow_hot | tia_loop, codes 0 and 31, ALC's gate held | front's extraction, with the G3 array's schematic as load |
| The same, the front's own row | | 69.5 deg, slow_hot | 50 deg at slow_cold and slow_hot | | tia_loop (signoff/front.toml) | front's extraction |
| TIA closed-loop bandwidth | 1.92 MHz | 1.49 MHz, slow_cold | 1 MHz | 2.02; 1.56 MHz, slow_hot | tia_loop, as above | front's extraction |
| Follower and VCM buffer phase margin | | 68.6 deg, fast | 45 deg | 72.1 deg, slow_cold | follower_loop (VCM with 0 and 10 pF and with -2 and +2 uA), before trim (code 13) | VCM loop on the front's extraction; the core's followers on their schematic with the extraction's node capacitances (3) |
| Core Q, driven by the TIA, 2 pF on OUT | 1.006 | 0.961, slow_cold; 1.057, fast | own row, 0.88 to 1.12 | 1.006; 0.962 to 1.058 | core_ac, before trim (code 13) | block extractions |
| Trim step, spans | 2.46 %, -31.0 %, +41.8 % | 2.46 %, slow_cold; -30.9 %, fast; +40.9 %, fast | 2.5 %, -30 %, +30 % | 2.46 %, -31.0 %, +41.8 % | trim_map, every code | block extractions |
| Mismatch yield, 50 samples | | 50 of 50 at slow_hot | 0.96 | 50 of 50 | mismatch, each sample trimmed | block extractions |
| VCM during the tone | 0.551 V | 0.532 V, slow_cold; 0.533 V, fast; 0.581 V, slow_hot | own rows, by temperature | 0.551 V; 0.529 and 0.577 V | tone, after trim | block extractions |
| VCM settled within 25 mV of that level after the ramp | 395 us | 453 us, slow_hot | own row, 1500 us | 387; 443 us | tone, after trim | block extractions |
| Model against transistors on f0 | -0.20 % (code 14) | -0.27 %, slow_hot | 2 % | -0.22; -0.28 % | model, after trim | model and block extractions |
| Model against transistors on f0, 20 mismatch samples at slow_hot | | -0.37 to -0.11 % | own row, -2 to 2 % | -0.45 to -0.06 % | model, after trim | model and block extractions |
| MCFOA tracking, alpha1, alpha2, beta1, beta2 | 0.9995, 0.9975, 0.9873, 0.9870 | 0.9945, slow_hot (alpha2); 0.9866, fast (beta2) | own rows, 0.98 to 1.02 | the same to 0.0002 | model, before trim (code 13) | fitted on the block extractions |
| TIA_OUT against VREF + 1 uA x Rf, worst of 0, 1 and 10 uA of DC | 4.9 mV | -5.3 mV, slow_hot | own row, -25 to 25 mV | -4.2; -10.1 mV, slow_cold | dc_range, after trim | block extractions |
| f0, Q, gain over 0, 1 and 10 uA of DC | 100.32 kHz, 1.012, 100.10 to 100.11 dBohm | 98.34 kHz, slow_hot; 1.037, slow_hot; 98.47 dBohm, fast; 101.56 dBohm, slow_hot | own rows, the specification's limits | the same to 0.01 | dc_range, after trim | block extractions |
| The same at 20 uA, a goal | 7.6 mV, 100.33 kHz, 1.014, 100.09 dBohm | tt only | own stretch rows | +1.7 mV, 100.32 kHz, 1.014, 100.08 dBohm | dc_range, after trim | block extractions |
| TIA_OUT within 25 mV after a 0 to 10 uA step and back | 0.53 ms | 0.58 ms, slow_hot | own row, 2 ms | 0.40; 0.48 ms, slow_hot | alc_step, after trim | block extractions |
| TIA_OUT within 25 mV after the supply ramp, mean over each tone period | 479 us | 607 us, slow_cold | own row, 1500 us | 469; 614 us, slow_cold | tone, after trim | block extractions |
| ALC loop phase margin, unity-gain frequency, at 0.5 and 10 uA | 80.2 to 85.2 deg, 0.37 to 0.74 kHz | 77.9 deg, slow_cold; 0.31 kHz, slow_hot to 0.87 kHz, fast | own rows, 60 deg, 0.1 to 2 kHz | 80.3 deg; 78.1 deg, slow_cold; 0.32 to 0.91 kHz | alc_loop, code 13 | front's extraction |
| ALC's share of the input noise; input noise at 10 uA of DC | | 0.48 at slow_hot; 1.71 pA/rtHz at 10 uA, slow_hot, ALC's share 0.66 | own rows, 0.6 pA/rtHz; 2.0 and 1.0 pA/rtHz at 10 uA | 0.51; 1.71 and 0.69 pA/rtHz | noise and noise_top, after trim | block extractions |
| THD on a DC of the tone's peak plus 0.3 uA (2.0 uA) | | -52.9 dBc, slow_cold; -51.1 dBc, slow_hot | own row, -40 dBc (stretch -50) | -51.0 dBc, slow_hot | thd_physical, after trim | block extractions |
| THD on 10 uA of DC | | -53.2 dBc, slow_cold; -51.3 dBc, slow_hot | own row, -46 dBc | -51.2 dBc, slow_hot | thd_top, after trim | block extractions |

(2) The noise row judges slow_hot only. An own stretch row holds the same
figure to 2.0 pA/rtHz at every corner and is missed at fast, where the
referral to IN scales with 1/(R C); slow_cold gives 1.47 pA/rtHz. The
noise bench also prints each device's share at IN (dev_INSTANCE_pa, from
ngspice's device noise) and the share of each res_xhigh_po body that it
adds (rf_pa, and g1_pa, g2_pa, g3_pa for the xhigh_po share of the units).
It prints the units' res_high_po pieces from ngspice's own device noise
against 4kT G of their share (high_po_pa and high_po_expected_pa), and the
ALC's source, standing sink and whole block (alc_source_pa, alc_sink_pa,
alc_pa). The stretch goal of 1.2 pA/rtHz at slow_hot is missed. The
stretch goal of -50 dBc THD is met at slow_hot only with IREF driven as the
benches drive it, its source's 10 Mohm and 1 pF returned across the source
to VDD, and in ngspice, which drops res_xhigh_po's temperature
coefficient. It fails with the source's 10 Mohm and 1 pF returned to VSS,
and it fails with res_xhigh_po's temperature coefficient restored (runs
outside CI, named in the datasheet under its electrical characteristics).

(3) The core's followers cannot be opened inside the core's extraction, so
they run from their schematic with each node's wiring capacitance taken
from it. The front end's loops are broken at its ports, so the TIA's, the
ALC's and the VCM follower's loops run on its extraction.

(4) ngspice drops res_xhigh_po's temperature coefficient, so no transistor
row sees it. The model bench finds the units in the extracted netlist
(96 units, x = 0.444 to 0.464 of each in res_xhigh_po over the corners),
trims the model fitted at 1.8 V and 27 C on the corner's process, and runs
the model fitted at the corner with res_xhigh_po's tc1 and tc2 on Rf and on
that share of every unit.

The blocks' shortest benches, the ALC's loop among them, were also run at
the crossings of process against passives (`make crossings`), with the core
from its extraction and the front end from its schematics, before the front
end was drawn; doc/crossings.md records them and the view of each bench.
The records too long for CI are made on the model (`make trim-map`,
`make yield`, `make f0-temperature`) or on the chain (`make dc-range`) and
kept in doc/ with the command that made them. The model records were made
before the ALC was added, and the DC-range record before the front end was
drawn; each names its commit. The supply rejection,
which no row holds yet, is in the datasheet.
doc/design_notes.md records the design failures met and the attempts on
each missed row.

## Circuit

The filter is the five-passive universal topology driven at its BP3 input,
with C1 = 61.5 pF, C2 = 30.8 pF, G1 = G3 = 20 uS and G2 = 40 uS at the
nominal code, and about 1.6 pF and 1.1 pF more on Y and Z from the wiring
of the drawn core. Its gain at f0 is one, so the whole 100 dBohm comes from Rf.
OUT is a third follower on Z whose current is copied nowhere, so the load on
OUT does not enter the filter loop. MIM lead capacitors from X and W to VCM
cancel the lag of the long mirror devices at f0. The MCFOA's shunts, copies
and Y mirror carry 8 uA and are degenerated by source resistors, which sets
most of the input noise.

G1, G2 and G3 are built from one 525 kohm unit, switched by the five trim
pins. Each unit is a res_xhigh_po piece (32.05 um, 45 % of the unit) in
series with a res_high_po piece (289.25 um), so that the two materials'
temperature coefficients nearly cancel and f0 moves about +3 % at 70 C and
-2.3 % at 0 C with the code held from 27 C. ngspice drops res_xhigh_po's
coefficient, so the transistor rows cannot show this; the model carries it
and gives the own rows f0_kit_tc and gain_kit_tc.

The ambient-light cancellation loop (ALC, spice/alc.sp) sits beside the
TIA. An integrator compares TIA_OUT, less 1 uA across a copy of Rf, with
IN, and drives a PMOS source with 30 kohm of degeneration that supplies the
photodiode's DC into IN. A standing sink of 1.6 uA at IN keeps the source
conducting with no photocurrent. Rf and G3 therefore keep the operating
point of 1 uA whatever the ambient, where the MCFOA's distortion is lowest.
The integrator sees TIA_OUT through 8 Mohm and 4 pF, which leaves about
10 mV of the tone at its input, and a second pair moves the gate when the
error exceeds about 40 mV. The loop's unity-gain frequency stays at 0.3 to
0.9 kHz, so it leaves the band-pass alone, and its capacitor is tied to
VDD, so the source starts off from a supply ramp.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | analog input | photodiode cathode, held at VREF (about 1.05 V); anode on VSS; the ALC supplies its DC from 0 to 10 uA and leaves 1 uA in Rf |
| OUT | analog output | band-pass output, read against VCM, for 2 pF |
| VCM | analog output | filter reference, 0.53 V at 0 C, 0.55 V at 27 C and 0.58 V at 70 C; the next stage may add at most 10 pF and push or pull at most 2 uA; no decoupling capacitor beyond that |
| IREF | analog input | 5 uA bias current into the macro |
| TRIM[4:0] | digital input | static trim code, 1.8 V CMOS, 13 is nominal (the trim procedure sets 14 at tt) |

## Layout

The macro is drawn in three cells, each by one short Magic script from the
kit's device generators: bpcore (the MCFOA, C1, C2, the lead capacitors,
the four trim arrays with their switches and inverters) by
layout/bpcore.tcl, front (the TIA with Rf and Cf, the ALC with its
integrator capacitor, the bias mirrors and the references) by
layout/front.tcl, and the macro, hoappg, by layout/hoappg.tcl, which places
front south of bpcore, joins them and the front's three loops in a channel
of metal4 tracks with metal5 risers, and pins the macro. layout/draw.tcl
holds the drawing helpers that the three scripts share. `make layout`
writes build/layout/bpcore.gds, front.gds, hoappg.gds and the macro's LEF
abstract, none of which is committed; `make views` adds the Verilog stub
under build/views; `make layout-plot` draws the pictures below.

![hoappg, drawn by layout/hoappg.tcl: bpcore north, front south](doc/hoappg_layout.png)

![bpcore, drawn by layout/bpcore.tcl](doc/bpcore_layout.png)

| Block (west to east) | Size | Matching |
|---|---|---|
| trim block (bpcore) | 378 x 180 um | 96 units of G1, G2A, G2B and G3 interleaved common-centroid in one horizontal row, a dummy line at each end; each unit a res_xhigh_po_0p35 finger in series with a res_high_po_0p35 finger, the two pieces in two generated cells side by side; every second unit of a string turned, so that its joints stay at one end of the row; switches and inverters south-west of the row |
| capacitor array (bpcore) | 259 x 265 um, over the east 259 um of the resistor row | 81 MIM units of 24.65 um (50 on Y, 25 on Z, 4 on X, 2 on W) in a 9 x 9 common-centroid map, a ring of dummies, Y and Z on the top plates, the VCM bottom plate joined to a metal3 sheet that shields the whole row |
| MCFOA (bpcore) | 250 x 278 um | each shunt interdigitated with its copy, and the Y mirror pair, as dummy, A, B, B, A, dummy; the five body-on-source devices in isolated p-wells in one deep n-well |
| tia (front) | 169.5 x 38.0 um | input pair in four 7.5 um units each, D A B B A A B B A D; the mirror rows interdigitated with dummies at the ends; Rf vertical at the east edge, Cf beside it |
| alc (front) | 178.8 x 136.9 um | the copy of Rf at the west edge, 4 um from Rf across the boundary; both pairs A B B A with dummies; diode, standing sink and replica sink units interleaved in one row and their 75 kohm units in one resistor row with dummies, the diode's centroid on the row's centre and the others within half a unit of it; MIM units of 15.8 to 28.3 um over the poly resistors |
| bias (front) | 125.7 x 35.0 um | the mirror devices in one row, D M0 M1 M2 M3 M6 M4 M3 M2 M1 M0 D, the copies of XM0 to XM3 sharing one centroid; the cascodes in a row with dummies |
| vcm_buf (front) | 276.2 x 121.0 um | the PMOS mirror of 90 units on one gate line, symmetric about its middle row; every device whose body is not VSS in its own isolated p-well in one deep n-well, the VREF replica among them, 7 um from the north edge under the core's MCFOA |

Each cell has its own configuration of kind analog with one locked row on
that cell alone. The CI run of b6ed636 gave:

| Cell, configuration | Area | DRC (the kit's KLayout deck and Magic's full rules), LVS | Locked row | Planted layout fault |
|---|---|---|---|---|
| bpcore, signoff/bpcore.toml | 196,406 um2 (674.5 x 291.2 um), against 75,000 um2 in the plan | no violation; match | core Q at code 13, before trim, with the front end from its schematics as fixtures: 0.962, slow_cold; 1.058, fast | one Y unit of the array moved to Z, caught by LVS |
| front, signoff/front.toml | 150,574 um2 (756.1 x 199.1 um) | no violation; match | TIA phase margin on the front's extraction, codes 0 and 31: 69.5 deg, slow_hot (limit 50 deg) | the east dummy of the input pair wired in as an XMN1 unit, caught by LVS |
| hoappg, signoff/macro.toml | 406,720 um2 (756.1 x 537.9 um), against 250,000 um2 in the plan | no violation; match; the LEF abstract's size, pins and obstructions pass | tone's gain through the whole extracted macro, after trim: 100.10 dBohm at tt, 98.47 dBohm, fast; 101.55 dBohm, slow_hot (limit 97 to 103 dBohm) | |

The macro is 63 % over the plan's 250,000 um2. The core alone is 2.6 times
its planned 75,000 um2, and the front end's blocks stand on one south edge
under one channel, which leaves the space above the TIA and the bias block
empty; the second channel, between front and bpcore, adds 48 um of height.

## Using the repository## Using the repository

The project needs ngspice 45, Magic 8.3, OpenVAF, the SKY130 kit under
`$PDK_ROOT`, Python 3.11 or newer, and `signoff`, the project's sign-off
tool; the layout plot needs KLayout's Python module (`$PYTHON_EXE`), and the
datasheet's curves matplotlib, which `make plots` installs from PyPI into a
venv under build/. Only a `signoff run`
whose last line is `SIGNOFF PASS` is signed off. Items not met yet are
listed in `signoff/pending` with their reasons and best figures.

| Command | What it does |
|---|---|
| `make` | simulates the chain at the typical corner and prints its figures |
| `make test` | compiles the model, builds the views and runs the tests of the trim, measurement, model and view code |
| `make model` | compiles model/hoappg_channel.va with OpenVAF into build/model |
| `make layout` | draws bpcore, front and the macro from their scripts into build/layout, with the macro's LEF abstract |
| `make views` | the layout, then the macro's LEF abstract and Verilog stub under build/views |
| `make layout-plot` | draws the layout again and redraws doc/bpcore_layout.png and doc/hoappg_layout.png from it |
| `make check` | the tests, the layout, then `signoff run` on every configuration in signoff/ (this is what CI runs) |
| `make crossings` | runs the short benches once at the crossings of process against the passives, outside CI, and writes every run's figures to build/crossings.log |
| `make trim-map` | fits the model at the four corners, runs its 32-code trim map beside the transistors', and writes doc/trim_map.md and doc/trim_map.csv |
| `make yield` | fits the model at the corners, at the trim conditions and on 50 transistor mismatch samples, and writes the 500-sample yield to doc/yield.md |
| `make f0-temperature` | fits the model from 0 to 70 C and runs it with the kit's res_xhigh_po coefficients on Rf and on the units' xhigh_po share, beside single xhigh_po units, into doc/f0_temperature.md |
| `make dc-range` | sweeps the DC photocurrent from 0 to 20 uA at the slow corners through the trim and thd benches, with the ALC on, into doc/dc_range.md |
| `signoff sim signoff/hoappg.toml psrr --corner tt,slow_cold,slow_hot,fast --samples 0` | the supply rejection after trim, which no row holds yet, so `signoff run` leaves it out |
| `make plots` | runs trim and noise at every corner and draws the datasheet's curves into doc/ |

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written; front.sp is the front end's cell and hoappg.sp the macro, with the estimated loads of its routes for runs of the blocks' extractions |
| layout/ | the Magic scripts that draw bpcore, front and the macro, their shared helpers, and the script of the plots |
| model/ | the Verilog-A model of the channel |
| benches/ | ngspice testbenches and the chain fixture |
| hoappg/ | trim procedure, measurement code, the model's fit and records, and the plots (Python) |
| tests/ | tests of that code; tests/cases holds their inputs, tests/faults the planted faults |
| signoff/ | sign-off configurations (hoappg.toml for the chain, bpcore.toml, front.toml and macro.toml for the drawn cells), locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, which reuses the benches of signoff/hoappg.toml |
| doc/ | the datasheet and its curves, design review, design notes, and the records of the crossings, trim map, yield, f0 over temperature and DC range |

# Design notes

Each design failure met so far, with its cause and fix. Figures name the
deck and corner that made them and come from the schematic unless said
otherwise. The sections up to "References" describe the first circuit
(filter at 10 uS, shunts at 4 uA, VCM at 0.45 V); "Second revision"
describes the circuit that replaced it, and "Layout of the core" its drawn
core.

## TIA

- Mirror ratios were off by up to 35 %. Copies drawn as single devices of
  different widths (W = 1 against 5 and 10) carried 1.2, 8.9 and 16 uA in
  place of 1, 6 and 12, and the TIA drew 33 uA. Every copy is now a repeated
  1 uA unit (W = 2, L = 4).
- The mirror output sat at the edge of triode. A wide second stage (60/0.35)
  left the mirror load 0.29 V of drain voltage against 0.27 V of saturation
  voltage. The second stage is now 40/0.5 with 3/2 loads (0.42 V against
  0.27 V).
- Long mirror loads cost about 5 deg. Loads of 4/4, tried for noise, put the
  mirror pole near 15 MHz. The 3/2 loads keep it above 40 MHz.
- Without a nulling resistor the margin was 50 to 53 deg, because the
  right-half-plane zero of Cc and a second pole near 17 MHz both took phase.
  A 29 kohm Rz in series with Cc gives 54 to 68 deg over the four corners
  (tia_loop with the stand-in load).
- A DC sweep of photocurrent at fast found a false operating point with OUT
  at 2.18 V, above VDD, and the res_xhigh_po model overflowed at slow_hot.
  The output swing is now checked with a slow transient ramp, and tia_loop
  sets a nodeset on the loop nodes and prints out_dc_v as a check.
- The input voltage noise is 24 to 31 nV/rtHz against the 15 nV/rtHz of the
  plan. Each input device gives 17 nV/rtHz of thermal noise at 3 uA, and 15
  nV/rtHz would take about four times the pair current. The TIA's share of
  the input current noise is 0.28 to 0.35 pA/rtHz against 0.3, which moves
  the channel's budget sum from 1.70 to about 1.71 pA/rtHz, so we keep it.

## Measurement

- The body of res_xhigh_po is an expression-valued resistor, which ngspice's
  .noise treats as silent. A 100 kohm unit showed 0.019 pA/rtHz where a
  plain 100 kohm resistor shows 0.407. Rf and the three arrays were nearly
  silent in the chain's .noise. The noise bench now injects each part's
  4kT G across it in AC runs at the same operating point, with G read from
  a biased copy of the part at the same code, and adds the result in power.
  The res_xhigh_po bodies in the references (filter resistors behind
  capacitors) are not corrected. res_high_po has a plain model resistor as
  its body, which .noise sees: the noise bench's device parts list the
  MCFOA's high_po source resistors.
- A biquad fit over a factor of three around the peak read the gain at
  slow_cold 2 dB high (141 k against a measured peak of 112.6 kohm), because
  the TIA's poles bend the response. f0, Q and gain are now read from the
  -3 dB points and the peak, which equal w0, Q and gain for a pure
  band-pass.
- With biased copies of the arrays in the same deck as the chain, ngspice
  found a second operating point of the chain with OUT near 0.89 V. The
  copies now sit in a separate deck. The second solution itself is a
  start-up question for the core, which the tone bench answers from a
  supply ramp.

## Chain operating point

- The chain's AC decks found a false operating point at tt, with TIA_OUT
  at 2.65 V, Z at -1.1 V and OUT at 0 V: Newton failed from zero and gmin
  stepping ended there. A hand nodeset on the core nodes fixed tt, but at
  slow_hot and fast gmin stepping still ended on false points (W at -1.9 V
  in core_ac), and a nodeset taken at tt went stale with every change of
  the MCFOA. Each Python bench now starts its operating points from the
  state that the chain reaches 0.3 ms after a supply ramp at the same
  header (hoappg.chain.Chain.start), and checks that VCM, OUT, X, Y, Z and
  W sit inside the rails. core_ac keeps a hand nodeset of every MCFOA node,
  and the power bench reads its current after a ramp.
- A singular matrix or an overflow of the res_xhigh_po voltage law met
  during gmin stepping failed whole benches, although the stepping then
  converged. Such a line now fails a run only if no stepping completes
  after it (hoappg.simulate._recovered, with tests in tests/test_start.py).

## MCFOA noise

The noise row asks for 2.0 pA/rtHz at slow_hot. Every figure below is from
the noise bench (signoff sim, schematic, after trim).

- First cut: 4.55 pA/rtHz at tt. The largest parts were the NB diode XN1
  (2.4 pA), copied twice into Y by XN6, and the shunts and copies XN2,
  XN4 and the followers' XM2 (1.3 to 1.4 pA each). One nfet_01v8 of
  W/L = 15/15 at 4 uA gives 1.29 pA/rtHz of drain noise in this kit, about
  twice the 4kT (2/3) gm of the budget.
- Attempt 1: every fixed source (PMOS from IB, NMOS from NB, and the Y
  mirror) drops 0.25 V on a res_high_po source resistor, so its noise
  current falls towards 4kT/R. 3.35 pA/rtHz at tt.
- Attempt 2: the NB branch carries 4 uA so XN6 copies it 1:1, and the
  shunts and their copies drop 0.1 V on 25 kohm. 2.34 pA/rtHz at tt.
- Attempt 3: the gate lines of the fixed sources are filtered by 1 Mohm of
  res_high_po and 14 to 18 pF of gate capacitance. 2.12 pA/rtHz at tt.
- These cost headroom at 1.62 V. At slow_hot the trimmed f0 fell to
  74 kHz, because XN5's drain (the mirror diode PY, lowered by 0.25 V) sat
  35 mV above its source and the followers' M3 were in triode. The Y mirror
  lost its resistors and the PMOS drop became 0.1 V; f0 after trim then held
  94 to 102 kHz at the four corners, and noise was 1.88 pA/rtHz at slow_hot.
- The shunt degeneration then gave THD of -23 dBc at slow_cold and -21 dBc
  at slow_hot: at the trough of 0.4 Vpp, W is 0.25 V, and 0.1 V on the
  source resistor put the W shunt and its copy in triode. The shunts and
  copies have no resistors again. THD is -43.7 dBc at slow_cold and
  -52.5 dBc at slow_hot, and noise is 3.23 pA/rtHz at tt and 2.66 pA/rtHz
  at slow_hot, which misses the row.
- What is left is set by the four shunt and copy devices, about 1.3 pA/rtHz
  each, which reach IN one to one. Lower gm at 4 uA needs more Vds than the
  0.25 V that W keeps at its trough with VCM at 0.45 V, and less current
  leaves no class-A margin over the 2 uA signal peak. The row stays on the
  pending list after these three attempts; meeting it needs a change of
  the architecture (the level of VCM and W, or the copy scheme), which
  goes to design review first.

## Q and the lead capacitors

- With the shunt degeneration of attempt 2 the core's Q rose to 1.08 at tt
  and 1.11 at fast, and lead capacitors of 4.05 and 2.02 pF brought it
  back. Without the degeneration those gave Q = 0.90 at tt (core_ac), so
  the lead capacitors are again 2.5 pF on X and 1.25 pF on W: core_ac gives
  Q = 0.94 to 1.05 at code 13 over the four corners, and the trimmed chain
  0.98 to 1.01.

## References

- VCM settles through the 700 Hz filter of the stack (10.5 Mohm and
  18 pF, about 0.19 ms a time constant). The tone bench first read the tone
  0.5 ms after the supply ramp, when VCM was still 27 mV low. It now reads
  the tone 1.5 ms after the ramp and prints vcm_start_us, the time after
  which VCM stays within 25 mV of 0.45 V (598 us at tt), held by the
  project's vcm_start row.
- The VCM buffer's loop has 56 to 57 deg of margin with nothing on VCM,
  but 41.8 deg at slow_cold and 44.6 deg at slow_hot with the port limit of
  10 pF and 2 uA pushed in (follower_loop). A capacitor on DRV, tried to
  lower the crossover, made it worse (33.5 deg at slow_cold with 0.3 pF),
  because the 84 pF snubber sets the dominant pole at VCM and DRV is the
  second. The follower_pm row stays on the pending list.
- The follower's level shift first used res_xhigh_po, and the operating
  point then settled with the shift's gate at hundreds of volts; it is
  res_high_po now.

## Second revision

The filter now runs at twice its former conductance and capacitance
(G1 = G3 = 20 uS, G2 = 40 uS, C1 = 63.6 pF, C2 = 31.8 pF), with 525 kohm
array units and switches twice as wide. The MCFOA carries 8 uA in its
shunts, copies and Y mirror, VCM rises to about 0.55 V with a law that
rises with temperature, and the TIA drives the heavier G3 load. Figures
below come from the schematic; benches run through `signoff sim` unless a
note says a scratch deck made them.

### MCFOA

- The shunts and their copies are nfet_01v8 60/15 at 2 uA a square, with
  equal 6.9 kohm res_high_po source resistors. At the X trough at slow_hot
  (15.4 uA) the resistor drops 0.12 V and Vdsat is 0.19 V, which the
  trough of about 0.41 V holds with 0.1 V to spare (thd bench probes, after
  trim at code 26).
- The copy cascodes were first driven from PMOS followers on X and W, as
  in the first circuit. Their Vsg does not track the NMOS cascode's Vgs:
  the copy drain sat 0.1 V above the shunt's at slow_cold and up to
  0.12 V below it at ff, 70 C. At slow_cold the Y mirror's cascode then
  kept 30 mV at the W peak, and THD was -49.0 dBc at slow_cold (scratch
  chain with an ideal VCM of 0.535 V). Each cascode is now a twin of the
  follower's M1, driven from the follower's input (Y for the Z copy, Z for
  the Y copy), so the copy drain follows X and W within 40 mV at every
  corner. THD at slow_cold became -56.8 dBc on the same deck.
- With a 0.3 V level shift and the PMOS bias line at L = 15 (Vdsat 0.21 V
  at slow_hot), THD was -49.6 dBc at slow_hot and -43.0 dBc at the ff,
  70 C, 1.62 V crossing, where M1 of the W follower kept 0.11 V at the W
  peak. A 0.36 V shift made it worse (-44.0 and -36.8 dBc), because M3 then
  kept 0.18 V against its 0.16 V Vdsat at the troughs, and the start-up
  devices saw 0.48 V of Vgs. The shift is back at 0.3 V with the PMOS line
  at L = 8 (Vdsat 0.16 V): -53.5 dBc at slow_hot and -50.8 dBc at the
  crossing (scratch chain, ideal VCM).
- A diode in series with each start-up device, tried to lift its
  threshold, left the core latched with Y at 0.19 V after the supply
  ramp: body effect held the path to about 4 uA against the 8 uA of the Y
  bias removal. The start-up devices are single again. In operation their
  sources sit near 1 V, which lifts their threshold to about 0.7 V
  against at most 0.39 V of Vgs.
- Without the PMOS gate line's filter capacitors, the line's 1 Mohm
  resistor gave 0.40 pA/rtHz at slow_hot (0.72 at fast), because that
  line's noise reaches Y through the W follower's M3 with nothing to
  cancel it. 40 pF of gate capacitors bring it to 0.09 pA/rtHz.
- The follower bias sources M3 share the PMOS line with the Z bias
  removal XP2, so that their currents keep the 9 to 8 ratio that cancels
  M1's bias at Z. The Z peak at slow_cold leaves XP2 0.35 V under VDD,
  which limits the line's source drop to 0.1 V. M3 then keeps 0.26 V of
  Vsd at the X trough at slow_hot against its 0.16 V Vdsat, and it and its
  resistor give 0.25 and 0.34 pA/rtHz at IN.
- The lead capacitors are twice the first circuit's (5 pF on X, 2.5 pF on
  W), as the conductances are. core_ac then gives the core's Q at code 13
  as 0.95 to 1.05 over the four corners, and the trimmed chain 0.99 to
  1.03 (signoff run).

### Noise

Attempt 4 on the noise row is this revision: 1.55 pA/rtHz at slow_hot
(noise bench, after trim at code 26), against 2.66 for the first circuit.
The own stretch row of 2.0 pA/rtHz at every corner is missed at fast
(2.40 pA/rtHz, code 3), where the referral to IN scales with 1/(R C) as the
plan expects. The largest shares at slow_hot, in pA/rtHz at IN:

| Source | First circuit | Second revision |
|---|---|---|
| X shunt, Z copy | 1.10, 1.11 | 0.41, 0.41 |
| their source resistors | none | 0.32, 0.33 |
| W shunt, Y copy | 1.03, 1.03 | 0.40, 0.41 |
| their source resistors | none | 0.29, 0.30 |
| Y mirror (XP3, XP4) and its resistors | 0.48, 0.48 | 0.17, 0.16 and 0.25, 0.25 |
| follower bias sources M3 (X, W) and resistors | 0.38, 0.35 | 0.25, 0.22 and 0.34, 0.30 |
| X follower input M1 | 0.34 | 0.24 |
| bias removals at Z and Y and resistors | 0.25, 0.25 | 0.18, 0.15 and 0.26, 0.21 |
| G1, G2, G3 bodies | 0.35, 0.50, 0.36 | 0.25, 0.35, 0.25 |
| Rf body | 0.41 | 0.41 |
| TIA | 0.35 | input pair 0.23, 0.22 |
| VCM buffer | 0.24 | input device 0.09 |
| total | 2.66 | 1.55 |

### References

- The VCM buffer was rebuilt for the revision. VCM is an implant-offset
  step (nfet_01v8 against nfet_01v8_lvt at one density), a PTAT step (two
  nfet_01v8 at 55 to 1 in weak inversion, +0.57 mV/K) and the follower's
  own step: 0.527 V at slow_cold, 0.549 V at tt, 0.575 V at slow_hot and
  0.534 V at fast (follower_loop).
- A plain follower with its input device at L = 1 or 2 left VCM at 78 to
  165 ohm at 100 kHz, because that device's DIBL (gm/gds 60 to 90) set the
  loop gain. The input device is now cascoded from the stack and the shunt
  gate level-shifted, for 38 to 53 ohm at 100 kHz.
- An integrator capacitor on DRV with only a snubber on VCM needed 100 to
  150 pF of snubber for 45 to 55 deg. A resistor in series with the DRV
  capacitor (zero near 3 MHz) gives 75 deg or more with 27 pF.
- An nfet gate capacitor on DRV with its channel on the resistor node
  shorted the zero through its channel-to-body capacitance and left 9.8 dB
  of gain margin. A pfet_01v8_lvt with its gate on the resistor node gives
  12 dB or more (scratch decks).
- The level was first tuned on decks without ngbehavior=hsa, which the
  sign-off runs use, and came out 22 mV low there. It is tuned on the
  sign-off's own settings now.
- A ten-segment stack filter made start-up 0.67 to 0.77 ms. Five segments
  give 0.34 to 0.44 ms (follower_loop start-up copies) at about 0.5
  nV/rtHz more.
- Attempt 2 on follower_pm is this buffer: 75.3 deg at worst (fast, 10 pF
  with 2 uA pulled out), and the X, W and O followers 72.3 deg at worst
  (slow_cold), against 45.

### TIA

- With the G3 array at 37 to 73 kohm the margins held, but the TIA's own
  THD was -57.5 dBc at slow_hot (code 31, scratch deck), because the
  40/0.5 second stage swings from 6.5 to 20 uA and its gds rises towards
  the 1.42 V peak. A 24/0.75 device gives -60.4 to -61.2 dBc at no extra
  current. 80/0.5 made THD worse (-55.5 dBc) and 80/1 cost 6 to 7 deg
  through its gate capacitance.
- The 24/0.75 device with the 29 kohm nulling resistor left 54.0 deg at
  fast; 41 kohm puts the zero near 11 MHz for 57.2 deg.

## Layout of the core

bpcore is drawn by layout/bpcore.tcl in three blocks placed west to east:
the trim block (mirrored, so that its filter pins face the array), the
capacitor array and the MCFOA, joined through two channels of metal5 tracks
and two supply buses along the north edge. Every device comes from the
kit's Magic generators. DRC (the kit's KLayout deck and Magic's full rules),
LVS and the capacitance extraction are those of `signoff run
signoff/bpcore.toml`; the figures below name that run or a `signoff sim`
bench, and all come from the extraction unless said otherwise.

- The drawn core covers 198,830 um2 (bpcore.area_um2, `signoff run
  signoff/bpcore.toml`), against the 75,000 um2 of the plan. The array
  alone is 258.9 x 265.0 um (68,600 um2): its 100 pF at 2 fF/um2 need
  about 50,000 um2 of plate, and the dummies, gaps and buses add the rest.
  The MCFOA is 250.0 x 278.1 um, mostly the 15 um shunts and copies, the
  40/20 gate capacitors and the two 1 Mohm filter resistors, and it leaves
  empty strips between its rows of unequal length. The trim block is
  110 x 191 um, and the strip above it is empty. Stacking the array over
  the MCFOA, or the upper plate of cap_mim_m3_2 over the same units, would
  be the first step to a smaller core.
- The kit's MIM generator stops at 30 um a side, so the 89 um units of the
  schematic could not be drawn. The array uses equal units, 50 for C1, 25
  for C2, 4 for the X lead capacitor and 2 for W, in a 9 x 9
  common-centroid map with a ring of narrow dummies, so C1 and C2 keep
  their 2 : 1 ratio. They were first 25 x 25 um (1.27 pF), which left C1
  0.5 % below its former 63.6 pF and put the lead capacitors at 5.1 and
  2.5 pF.
- Via4 cannot stack on the MIM top-plate contact, and Magic extracts every
  square micron of top-plate metal4 as coupling to the bottom plate (about
  0.09 fF/um2). With the generator's full contact that added 4.8 % to every
  capacitor. The contact now covers a fifth of each unit and a metal4 bar
  leads to the via4 under the net's own metal5 track, which leaves 2.0 to
  2.8 % (1.27 pF more on Y, 0.73 pF on Z).
- With 25 um units the extraction lowered f0 at code 13 from 98.2 kHz
  (schematic, trim_map, tt) to 95.6 kHz (extraction, trim_map, tt). The trim
  then took code 15 at tt and 28 at both slow corners, three codes from the
  top. The units are now 24.65 um, 2.7 % less capacitance, which puts f0 at
  code 13 back at 98.3 kHz (extraction, trim_map, tt).
- Q before trim on the extraction is 0.960 at slow_cold, 1.010 at tt and
  1.066 at fast (core_q, signoff/bpcore.toml), against 0.95 to 1.05 on the
  schematic.
- The trim block's 96 units and two dummies are one generated row sharing
  one guard ring, ordered so that each array's centroid, and each even
  branch's, is the row's centre. The odd base unit and the single bit-2
  unit of each array are mirror partners near the centre, which leaves the
  bit-2 centroids 0.4 to 2.9 um off.
- Long resistors are straight generator fingers chained in series by
  metal1. The generator's snake extracted shorter than its fingers add up
  (56.1 um for three 20 um fingers). XRFI and XRFN come out at 997 um (0.3 %
  short) and XR1 and XR4 at 299.1 um, because they share one finger length.
- Multi-finger MOSFETs with 30 to 40 um fingers failed the latch-up rules
  (LU.2, LU.3), because the middle of the diffusion lay more than 15 um
  from a tap. The shunts, copies and filter capacitors are single-finger
  units of 30 um (24 um for XCFI and XCFN) with their own rings.
- The five body-on-source devices share one deep n-well, each in its own
  hole of an n-well frame on VDD. Their bodies first shorted to VDD, because
  the holes were read back from Magic's box and landed in the wrong place;
  they are now drawn from fixed coordinates.
- Generator devices of different heights butted together overlapped their
  ring contacts (licon.2); they are now 0.5 um apart with an li bridge.
- A .mag left in Magic's working folder is reloaded instead of the new
  cell, and the GDS then misses generated subcells. `make layout` empties
  build/layout before every run.
- Magic's findlabel stops moving the box once a block is placed in the top
  cell, so the top level reads every block's pins before it creates the top
  cell.
- Under a layout fault the extracted nets keep only the names labelled in
  the top cell. X, Y, Z and W are therefore labelled on the east channel,
  where the chain's noise injection and start-up probes reach them.
- The first supply straps stood 1 um apart in metal5 (m5.2, 1.6 um); they
  are now 2 um apart.
- The Y-copy fault was planted in spice/mcfoa.sp. Once the chain simulates
  the extraction, a schematic edit no longer reaches the benches, so the
  fault is now a slip in the layout script: the drain of the W copy
  cascode (XN5) is dropped onto the Y trunk instead of PY. core_ac on that
  extraction found OUT 109 mV above VCM at tt, 395 mV at slow_cold, 366 mV
  at slow_hot and 141 mV below it at fast, so core_out_offset catches it at
  every corner. The layout fault of signoff/bpcore.toml moves one unit of
  the array from Y to Z, which LVS refuses.
- The first trim switches were drawn in fingers of 0.42 um (NMOS) and
  0.84 um (PMOS), as the schematic's nf gave them. Magic extracts every
  finger as a device of its own, so the core held about 600 switch devices,
  and one start transient of the chain took 68 s against 17 s with the
  fingers merged (scratch run of the trim bench's deck at slow_hot). The
  whole `signoff run signoff/hoappg.toml` took 40 minutes, over the 30 that
  CI allows. The switches now use fingers of up to 6.72 um with the same
  total widths (57 devices), and the trim bench at tt takes 48 s instead of
  111 s. The trim block went from 127 x 159 um to 110 x 191 um.
- In that redraw the PMOS gate columns first landed on the inverter output
  columns (met3.2, and S shorted to SB in LVS), because the narrower slots
  left the inverters under them; the inverters now sit east of the slots.
- The trim bench, which gives the f0, q and gain rows, lists only bpcore
  as its cell and takes the TIA, the bias and the references from their
  schematics as fixtures, as core_ac does in signoff/bpcore.toml. The
  figures are those of the full chain (f0 100.2 kHz and Q 1.02 at tt in
  both set-ups), and the table then marks the rows as met on the
  extraction. Rf, which sets the gain, is still the TIA's schematic
  resistor.
- The follower loop bench cannot break a loop inside an extraction, so it
  still runs the followers from fvf.sp, now with each node's wiring
  capacitance from the extraction (140 to 153 fF on each M1 drain, 187 to
  383 fF on each shunt gate, 349 fF on X and 252 fF on W). The worst margin
  at tt stays at 72.4 deg.

## Compensated array units

ngspice drops the temperature coefficient of res_xhigh_po, and with the
kit's own coefficient the trimmed f0 rose to 110 to 112 kHz at 70 C
(`make f0-temperature` before this change, model). Every 525 kohm unit of
G1, G2 and G3 is now a res_xhigh_po_0p35 piece in series with a
res_high_po_0p35 piece, each its own instance, with x = 0.45 of the unit's
resistance in xhigh_po. Rf stays a single res_xhigh_po.

- The kit's body coefficients (xhigh_po tc1 = -1.47e-3 - 5e-7 rs, tc2 =
  2.7e-6 about 25 C; high_po tc1 = +0.514e-3, tc2 = 1.22e-6 about 30 C)
  give these f0 moves from 27 C with the code held, from the resistors
  alone:

  | x | 70 C, res low / typical / high | 0 C, res low / typical / high |
  |---|---|---|
  | 0.40 | +2.40 / +2.67 / +2.95 % | -1.78 / -1.94 / -2.10 % |
  | 0.45 | +3.03 / +3.34 / +3.65 % | -2.16 / -2.33 / -2.51 % |
  | 0.47 | +3.28 / +3.61 / +3.94 % | -2.30 / -2.49 / -2.67 % |

  We took x = 0.45, which keeps 0.35 % of the +-4 % budget at res high
  without counting on the transistors' own drift, for 3 % more poly than
  x = 0.47. The unit's coefficient is then about -0.83e-3 per K at tt.
- Lengths come from a DC run of single pieces on signoff's tt header, not
  from the drawn width: res_xhigh_po_0p35 gives 7.376 kohm/um plus 0.80
  kohm of heads, res_high_po_0p35 0.995 kohm/um plus 0.96 kohm. The first
  cut, L = 31.92 and 289.25, read 523.97 kohm in series at 0.1 V, because
  the xhigh piece's voltage coefficient differs at its smaller share of
  the drop. L = 32.05 for the xhigh piece gives 524.93 kohm (236.2 +
  288.7 kohm, x = 0.450), and the same series pair reads 531.9 kohm at
  70 C, where ngspice applies only high_po's coefficient.

## Trim block with compensated units

Each high_po piece is one straight finger of about 295 um with its heads,
longer than either side of the 259 x 265 um capacitor array, so the row of
98 units turned horizontal. The xhigh pieces and the high_po pieces are two
generated cells side by side, sharing one guard-ring edge, and each unit's
two pieces join on metal1 across it. The unit map (trim_map, trim_mirror)
is unchanged, so every array's centroid, and each even branch's, is still
on the row's centre, and the two dummy lines are tied to the guard ring at
all four ends. The capacitor array lies over the row's east part. Under it
the row and its channel use only li, metal1 and metal2, and a metal3 sheet
on VCM covers the whole row and merges with the array's bottom plate.

- The core is 688.9 x 291.2 um, 200,599 um2 (bpcore.area_um2, `signoff
  run signoff/bpcore.toml`), 0.9 % more than the 198,830 um2 of the single
  xhigh units, for 4.4 times the poly. The trim block is 391.9 x 197.2 um
  and the array and the MCFOA are unchanged. The row's west part, about
  125 um, stands out beyond the array, with empty strips above and below
  it; a vertical row would have made the core about 400 um tall.
- In the single-piece row the string and bit-0 and bit-1 nodes joined
  neighbouring units at one row of pads. With every xhigh piece on the
  west side, each internal node now joins a west pad to an east pad, and
  G3 has its switch nodes on the xhigh side. Every such net got a track at
  each end it needs, joined through a metal1 channel of 53 tracks under
  the row.
- KLayout's capm.2b_a and Magic's capm.11 first flagged the metal3 of the
  Z via stack on the array's south bus, 1.27 um from the south dummy
  plates. The trim-to-bus via stacks now stop 0.6 um short of the bus edge
  on the array side.
- Narrowing the side tracks from 0.7 to 0.6 um pitch moved the VSS strap
  onto the last trim inverter (a VDD to VSS short and metal1 to metal3
  spacing errors), because the strap followed the track count. The strap is
  now placed by the inverters and the east tracks are counted back from
  it, which also saved about 8 um of width.
- bpcore.toml then passed (SIGNOFF PASS: DRC clean in both decks, LVS
  match, the layout fault caught), with core_q before trim 1.002 at tt,
  0.959 at slow_cold, 0.970 at slow_hot and 1.052 at fast (extraction,
  code 13). The trim bench at tt on that extraction gave code 14, f0 99.80
  kHz, Q 1.005 and 100.0 dBohm (`signoff sim signoff/hoappg.toml trim
  --corner tt`, after trim), against 100.6 kHz and 1.018 with the single
  units.

## Model

model/hoappg_channel.va is the channel in small signal: the photodiode
capacitance, Rf and Cf around an op-amp of one pole, the five passives with
G1, G2 and G3 on the trim law (29 + code) Gnom / 42, the lead and wiring
capacitance on X and W, and the MCFOA with the tracking errors of
"Voltage-Mode Universal Filters Employing Single Modified Current Feedback
Operational Amplifier (MCFOA)" (section 3), vX = beta1 vY, vW = beta2 vZ,
iZ = alpha1 iX and iY = -alpha2 iW. Each follower also has its output
impedance (a resistance and an inductance, because its loop gain falls with
frequency), each copy a first-order lag, and Y and Z their port
conductances. OUT is beta_out times Z. The ALC feeds IN with
wu v(TIA_OUT) / (rf (s + wl) (1 + s/wp)): an integrator with a leak (wl)
behind the sense filter's pole (wp), which makes the high-pass at IN. Its
gain comes from transistors, so it does not follow Rf's temperature law.
`make model` compiles it with OpenVAF into build/model.

The model bench fits it at the corner of the run, at the nominal code,
from block runs of the chain (core from its extraction):

- The chain's own AC run gives the TIA's response, from which Rf, Cf and
  the op-amp's unity-gain frequency follow (10 kHz and 1 MHz), with the
  photodiode taken from the fixture. The op-amp's DC gain is set at 80 dB,
  because the fit cannot resolve it. In this run 1 F from the ALC's gate
  (ALC_GATE) to VDD holds the gate, which leaves the operating point alone.
  The fit fails if any printed level moves by more than 1 uV against the
  free run, which gives the transistors' band-pass at code 13.
- A second deck holds VCM, TIA_OUT, Y and Z by sources at their operating
  levels and runs five AC analyses at 100 kHz: Y driven, a current into X,
  Z driven, a current into W, and TIA_OUT driven. Driving one follower's
  input gives its loaded gain and its copy's current over the terminal
  voltage. The injected current gives alpha alone, and with it the load on
  the terminal (G and the lead capacitance) and the follower's own output
  impedance. The held sources' currents give C1, C2 and the Y and Z
  conductances, and TIA_OUT driven gives G3 in the circuit.
- A third deck reads the TIA at 100 Hz to 5 kHz from one operating point,
  first with the gate free and then held. The difference of 1/H between
  the two is the ALC's admittance, from which alc_fu, alc_fl and alc_fp
  follow. The held gate must move by less than 1e-6 of its free motion, and
  the fitted ALC must give the free response within 3 % at every point.
  10 kHz is left out, because a further pole there turns the phase by
  several degrees more than the sense filter's pole alone.

- On `signoff run signoff/hoappg.toml` at b273c30 the model's f0 is
  -0.21 to -0.32 % from the transistors' at the trimmed code and -0.10 to
  -0.37 % at code 13 over the four corners, with Q within 0.31 %. Over all
  32 codes the worst is -0.71 % at fast (`make trim-map`), and over 20
  mismatch samples at slow_hot, each fitted again, -0.46 to -0.12 %.
- The first fit took beta as the follower's gain under its load, which came
  out at 0.976 to 0.979 at every corner (model bench, extraction), under
  the plan's 0.98. Most of that loss is the follower's output impedance
  against G2: 287 ohm and 0.95 mH at tt, 663 ohm at 100 kHz, against 25
  kohm of G2. The fit now separates the two, beta1 unloaded is 0.987 at tt,
  and the port impedance is part of the model, so that the loading follows
  the code. Note that the X port's 663 ohm at 100 kHz is over the 500 ohm
  of the plan's budget (no row holds it).
- A [[spec]] row with samples runs its samples at every corner that
  `signoff sim --corner` names, so the first record runs made 20 samples
  at each of four corners. The record targets pass --samples 0 except for
  the mismatch run.
- With the ALC in the circuit and the TIA fitted with its gate free, the
  ALC's -fu/(f Rf) in Im(1/H) at 10 kHz took Cf to 0.41, 0.89, 1.01 and
  -0.88 pF (tt, slow_cold, slow_hot, fast) and Rf 1.2 to 2.5 % high. The
  model's gain was then 0.07 to 0.26 dB over the transistors' after trim,
  and its f0 -0.21 to +0.07 % off (`signoff sim signoff/hoappg.toml model
  --corner tt,slow_cold,slow_hot,fast --samples 0` on f2e06a7, core from
  its extraction, the rest schematic).
- With the gate held, the same command on 00b7025 gives Cf of 1.16 to
  1.32 pF and the table below (after trim). The f0 error is again near the
  -0.3 % that the model showed before the ALC was added.

  | corner | Cf (pF) | alc_fu (Hz) | alc_fl (Hz) | alc_fp (kHz) | f0 error | Q error | gain error (dB) |
  |---|---|---|---|---|---|---|---|
  | tt | 1.249 | 440 | 2.07 | 4.38 | -0.32 % | +0.34 % | -0.01 |
  | slow_cold | 1.320 | 453 | 1.91 | 3.47 | -0.36 % | -0.04 % | -0.04 |
  | slow_hot | 1.310 | 365 | 1.66 | 3.43 | -0.38 % | -0.10 % | -0.05 |
  | fast | 1.161 | 511 | 2.61 | 5.72 | -0.06 % | +0.52 % | +0.04 |

- The ALC moves the model's f0 and Q at the trimmed code by -0.012 to
  -0.029 % and its gain by under 0.003 dB (alc_f0_shift_pct,
  alc_q_shift_pct and alc_gain_shift_db of the same run). On the
  transistors at code 13, the fit's free and held AC runs differ by -0.009
  to -0.024 % in f0, -0.016 to -0.032 % in Q and under 0.001 dB in gain.
- alc_fu follows the source's current. With no photocurrent it is 158 Hz
  at tt and 126 Hz at slow_hot, and with 10 uA it is 819 and 623 Hz, where
  the f0 error is -0.33 and -0.42 % and Cf 1.24 to 1.36 pF (`signoff sim
  signoff/hoappg.toml model --corner tt,slow_hot --at photo_dc=0,10e-6
  --samples 0` on 00b7025, core from its extraction, the rest schematic).
- The second planted circuit fault was first a Miller capacitor of the
  TIA drawn at twice its side. It moved the fitted op-amp frequency from
  148 to 44 Mrad/s at tt, but tia_bw still read 0.98 MHz at slow_hot and
  1.21 MHz at tt (tia_loop, schematic), too close to the row to rely on.
  The fault is now Cf sized at half the MIM density.

## String joints and the trim step

- The first CI run of the compensated units (`.ci/run` on 6b824f2) missed
  trim_step at every corner: 2.66 to 2.68 % against 2.5 % (trim_map,
  extraction). The bit-0 step was 2.6 % and the bit-1 step 2.0 %, where
  the schematic gave 2.25 to 2.40 % for every code at tt (trim_map
  --schematic) and the arrays' own DC and 100 kHz conductance, read on the
  schematic alone, stepped by exactly 0.476 uS.
- Cause: every unit of a string had its xhigh_po piece towards the string's
  start, so each joint of a string (NB1 to NB3, N11, N01 to N03) joined a
  west pad to an east pad and ran the whole 390 um channel. The extraction
  gave each joint about 100 fF, a quarter of it to the joints of other
  arrays, which at 100 kHz is comparable to the 2.1 Mohm of the bit-0
  string and made its step about 9 % of a step too large.
- Fix: every second unit of a string is turned in the schematic and the
  layout (high_po piece towards the string's start), so each joint stays at
  one end of the row on a side track. LVS had passed the first layout,
  because netgen merges series resistors. The core also shrank to 196,410
  um2 with the shorter channel. trim_map on the new extraction gave 2.46 %
  at slow_cold and 2.45 % at tt (`signoff sim signoff/hoappg.toml trim_map
  --corner tt,slow_cold`, before trim).

## Supply ramp at a named step

- The same CI run lost one of the 50 mismatch samples at slow_hot (sample
  28): the supply ramp that seeds every operating point ended with IN at
  -33.7 kV, and the trim search's operating point was refused (VCM 1.33 V).
  With the ramp's largest step named as 2 us, the voltage laws of the poly
  resistors can run away on a floating node; a rerun of all 50 samples
  found 6 ramps ending with IN or unit joints at hundreds of volts.
- Fix: a ramp that ends with any node outside -0.5 to 2.5 V runs again at
  the 80 ns step that ngspice took before the step was named. All 50
  samples then met the f0, Q and gain rows (mismatch, slow_hot, extraction,
  after trim, 50 of 50).

## Resistor coefficients in the model

The model carries res_xhigh_po's body tc1 and tc2 from the kit's card at
the run's res corner on Rf and on the xhigh_po share x of every unit, so a
unit's resistance at temperature is R_fit (x s(T) + 1 - x), where R_fit is
what the fit read from the transistor runs and s(T) the xhigh_po law about
the card's tnom of 25 C. Nothing is added for the high_po share, because
ngspice already applied its coefficient in the runs the model is fitted
from. The model bench finds the units in the netlist it simulates (each
res_xhigh_po piece in series with one res_high_po piece through a node that
only they touch), reads each piece's resistance from ngspice at the corner,
and prints x with f0 and gain at the corner's temperature, the code trimmed
on the model fitted at 1.8 V and 27 C and held. The own rows f0_kit_tc and
gain_kit_tc hold them to the specification's f0 and gain limits.

- On the extraction at slow_hot the bench found 96 units with x = 0.455,
  trimmed the model to code 25 (99.55 kHz at 27 C) and gave 102.87 kHz,
  +3.3 %, and 100.5 dBohm at 70 C (`signoff sim signoff/hoappg.toml model
  --corner slow_hot` on 749cd22, model). With the single units the same
  bench gave 111.2 kHz there.
- `make f0-temperature` (doc/f0_temperature.md, on 29db0c2) gives +2.7
  to +3.5 % at 70 C and -2.0 to -2.5 % at 0 C from the 27 C value, against
  +8.7 to +10.2 % and -5.3 to -6.0 % for single xhigh_po units on the same
  fits.
- The unit finder first paired the pieces at every joint that only two
  pieces touch, which pairs a string's pieces twice (NB1 of garray_n joins
  one unit's high_po piece to the next unit's xhigh piece). Pieces are now
  paired along each chain from one end. The extraction puts a parasitic
  capacitor on every joint, so capacitors do not count as touching a node.

## Noise of the compensated units

ngspice gives res_high_po's body its thermal noise in .noise but leaves
res_xhigh_po's silent, so the noise bench now injects 4kT x G across each
array, the xhigh_po share alone, with x from the same unit finder. It also
prints the shares of the units' high_po pieces from ngspice's device noise
against 4kT (1 - x) G, and fails when they differ by more than 20 %.

- At slow_hot on the extraction (noise bench, after trim, 158549d): x =
  0.455, the high_po pieces give 0.367 pA/rtHz at IN against 0.368 from
  4kT (1 - x) G, the injected xhigh_po bodies of G1, G2 and G3 0.166, 0.237
  and 0.170 pA/rtHz, and the input noise is 1.557 pA/rtHz, against 1.55
  with the single units.

## Planted unit fault

The fault for the new rows draws every unit with x = 0.83, the 0.17 that
cancels tc1 given to the wrong piece, at the same 525 kohm
(tests/faults/unit_split_reversed.patch, on the layout script).

- The first cut of the patch changed the two piece lengths alone. The row
  became 174 um shorter, the top level still put the array's east edge on
  the trim block's, and the array fell over the trim switches and the TIN
  and VCM columns, so the extraction shorted TIN, VCM, VDD and VSS. The
  array's west edge now stays east of the trim block's switches and
  columns, and the trim row's two cells are placed from the two piece
  lengths, which are one setting. The nominal GDS is unchanged (KLayout's
  layout diff against the GDS before the change).
- With the patch the model bench read x = 0.83 and f0_kit_tc 109.14 kHz
  at slow_hot, +8.7 % from 100.39 kHz at 27 C, where the row holds 108
  kHz; tt, at 27 C, reads 100.54 kHz (`signoff sim signoff/hoappg.toml
  model --corner tt,slow_hot` on the patched copy of bd9dac1, model).
  With the string units turned, the same run on the patched copy of the
  next layout read 109.41 kHz, +8.7 % from 100.66 kHz.

## CI time

`.ci/run` on a clean clone of af9a888 took 50.7 minutes and 346 CPU-minutes
(user plus sys) on 8 cores, 24 minutes a corner of it in the tone bench.
The cuts below leave every row, corner and sample count as it was. Times
are CPU seconds a corner from `signoff sim ... --samples 0 -j 1`, before on
a frozen copy of 1b61ff8 and after on the changed code, both on the
extraction of the single-unit layout; figures are at tt and slow_hot.

| Bench | Change | CPU s a corner, before and after | Figures, before and after |
|---|---|---|---|
| every chain bench | the start ramp names its largest step (2 us), because ngspice took a fiftieth of the saved 4 us span, 80 ns; at tt the search shares the corner's ramp | ramp about 55 and 6 s | identical to 6 digits (trim, noise, core_ac, trim_map, model rows) |
| tone | 100 ns step in place of 20 ns, window from 1.2 ms in place of 1.5 ms, read again from 1.5 ms when VCM has not settled by 1.2 ms | about 1210 and 176 (tt), 192 (slow_hot) | gain 100.1699 and 100.1658 dBohm at tt, 101.6237 and 101.6195 at slow_hot; VCM within 0.02 mV, vcm_start within 0.12 us |
| thd | the tone settles 100 us in place of 300 us, step kept at 20 ns | 419 and 205 (slow_hot) | -51.1661 and -51.1650 dBc at slow_hot, unchanged at tt |
| trim_map | the 32 codes in one ngspice run (alterparam and reset) | 114 and 43 | identical |
| trim, mismatch sample, noise, core_ac, model | the ramp only | 109 and 36, 93 and 26.5, 112 and 40, 67.5 and 20.3, 127 and 40 | identical |

- The tone's step was chosen from its error against a 20 ns run at tt:
  -0.004 dB at 100 ns and -0.017 dB at 200 ns. THD keeps 20 ns, because
  50 ns moved it by 0.09 dB.
- VCM settles with a time constant of about 0.12 ms, within 0.035 mV of
  its level by 1.2 ms at slow_hot; 1.0 ms would have moved it by 0.11 mV.
- follower_loop (87 to 98 s a corner) was left as it is. Most of it is a
  3 ms power-up and AC sweeps whose figures would move with fewer points.
- With the compensated units, the model bench adds a fit at 1.8 V and 27 C
  at the three corners away from tt (3 to 5 s) and the unit pieces' deck
  (0.4 s), the noise bench the same deck, and the new fault reruns the
  model bench at four corners.
- `.ci/run` on a clean clone of 564bd29 with an empty HOME then took 929 s
  (15.5 minutes) and 6,082 CPU-seconds (101 CPU-minutes, user 5,945 s and
  sys 136 s) on 8 cores, 71 % less CPU than af9a888.
- With the front end and the macro drawn, `.ci/run` on a clean clone of
  b6ed636 with an empty HOME took 3,041 s (50.7 minutes) and 17,798
  CPU-seconds (user 17,483 s, sys 315 s) on 8 cores, against 1,641 s and
  10,360 CPU-seconds for de0161a: the tests and the three layouts about 3
  minutes, signoff/bpcore.toml and signoff/front.toml about 2 and 3 minutes,
  signoff/hoappg.toml 2,097 s of rows and 337 s of faults, and
  signoff/macro.toml 355 s of rows (the tone at four corners on the whole
  extraction) after 45 s of DRC. That is over the 30 minutes that the
  architecture aims at, and on a 2-core machine the same CPU time would
  need about 148 minutes, over CI's 120. Every chain run now loads the
  front's extraction (about 400 transistors, 75 resistor fingers and 1,770
  wiring capacitors) where the schematic had about 190 transistors; the
  core's own resistor bank in the MCFOA (76 fingers of the two 1 Mohm
  filters and the followers' 300 kohm resistors) is the next place to cut.

## DC photocurrent range

- A sweep of the DC photocurrent from 0 to 2 uA (`make dc-range`,
  doc/dc_range.md, schematic TIA and references with the extracted core,
  after trim) holds f0, Q and gain at every point at slow_cold and
  slow_hot. THD limits the range to 0 to 1.5 uA at both corners.
- The upper edge is the top of TIA_OUT. Its peak reaches 1.43 V at 1.5 uA
  (-44.8 dBc at slow_cold) and 1.46 V at 1.75 uA (-39.3 dBc), while Z stays
  within 0.86 to 1.28 V. A first sweep to 3 uA found no operating point at
  code 27 at either corner, with OUT 0.36 to 0.43 V above VCM, so 3 uA left
  the list.
- THD also worsens below 1 uA, to -41.4 dBc at 0 uA at slow_hot, with the
  TIA_OUT trough at 0.88 V. The sweep does not isolate that cause.
- The THD tone's peak (1.64 to 1.70 uA) is above the DC over the whole
  range, so a photodiode could not deliver the 0.4 Vpp tone inside it, and
  at 1.75 uA and above, where it could, THD misses -40 dBc. Holding THD
  with a real source needs more room at the top of TIA_OUT, or a lower
  VREF. This is open.

## Ambient-light cancellation

The ALC (spice/alc.sp) holds TIA_OUT at VREF plus 1 uA across a copy of
Rf and supplies the rest of the photodiode's DC from a degenerated PMOS
source into IN. Figures are from the schematic ALC and TIA with the
extracted core, after trim, unless said otherwise.

- The plan's slew path "beyond about 60 mV" assumed that the integrator
  sees only the loop's error. TIA_OUT carries the whole tone, 0.39 Vpp at
  slow_cold (doc/dc_range.md of the previous circuit), so a dead zone of
  60 mV would open on every peak of the tone, and even the main pair, which
  saturates near 70 mV, would turn the tone into a square wave of current
  at INT. By hand that is about 35 nA of source current at 100 kHz from the
  main pair alone and 0.35 uA with the slew path, against a 1.7 uA tone.
  The pair now sees TIA_OUT through 8 Mohm and 4 pF (a pole near 5 kHz,
  five times the loop's unity-gain frequency), which leaves about 10 mV of
  tone there and costs 6 to 9 deg of the loop's margin.
- A first cut with the slew path's outputs at the full excess (50 nA, about
  8 V/ms at INT) settled the 0 to 10 uA step in 0.4 ms, but on the way back
  the gate overshot by 0.3 V into the region where the source is off, while
  the signal filter lagged, and the main integrator, at most 0.5 nA, brought
  it back at 0.08 V/ms (hand deck of the whole chain at tt). The outputs are
  now a quarter of the excess (2 V/ms), and the threshold moved from a sink
  of 0.8 of the slew tail to 0.75 (about 40 mV); the overshoot fell to
  0.08 V.
- The ALC's 1 uA from the bias block came out at 0.85 uA with a copy of
  W = 1.6, L = 8 against the 8/8 input device (narrow-width effect), so
  TIA_OUT sat 15 mV under its target at tt. A stack of five 8/8 devices gave
  0.90 uA (body effect in the stack), and a 4/20 device gives 0.96 uA.
- The integrator's mirrors at L = 4 left a systematic offset of -6.8 mV at
  the pair at 0 uA and -0.9 mV at 10 uA, from DIBL in the output devices,
  whose drains sit at INT (0.8 to 1.4 V) against 0.4 V on their diodes. At
  L = 8 it is -3.3 mV.
- With the ALC in, the chain's start ramp at a 2 us step ran away at
  slow_cold (TIA_OUT at -0.9 V and array joints at hundreds of volts by
  0.15 ms), and the 80 ns retry cost about 140 s a ramp. The ramp now
  integrates by Gear's method, which reaches the same end state at 2 us as
  the trapezoidal rule at 1 and 0.5 us (within 0.1 mV), in 12 s. The ramp
  also runs 0.8 ms in place of 0.3 ms, because the ALC settles by 0.5 ms at
  tt and later at slow_cold.
- tia_loop with the ALC beside the TIA found a false operating point at
  slow_cold: gmin stepping ended with the source fully on, IN at 1.71 V and
  TIA_OUT at 2.25 V, above VDD. The loop decks now skip gmin stepping, and
  Newton from the nodesets finds the right point at all four corners.
- The psrr bench showed the supply sensitivity at IN at f0 rising from 123
  to 165 nA/V at tt with the ALC in. A zero-volt source in the source's
  drain read 104 nA/V of supply ripple entering IN, flat from 10 to 100 kHz:
  the source's gate follows VDD through its capacitor, but VDD moves its
  drain-source voltage, and its output conductance at L = 2 lets that in.
  At L = 4 (W = 80) it is 58 nA/V. A cascode has no room at 1.62 V.
- With the ALC's gate held, the model still fitted Cf at 1.25 to 1.32 pF
  against 1.03 pF before the ALC (model bench, tt, 2ae44c2). The pairs
  compared SF with VREF, which sits behind 8.4 Mohm and 4 pF in the
  references, and their gate capacitance put 0.23 % of TIA_OUT's signal on
  it at 10 kHz, in quadrature, which the TIA returns through Rf like 0.24 pF
  more of Cf. Zero-volt sources in the ALC's branches at IN read under 2 fF
  of its own coupling, and an ALC stripped to its replica and filter left
  Cf at 1.09 pF. The pairs now compare with IN, which the TIA holds at VREF
  with a low impedance; Cf fits at 1.03 pF again and TIA_OUT's offset from
  its target fell from -6.9 to -4.6 mV at tt (dc_range). The replica's sink
  also moved from the filtered gate line to its diode, so that its drain
  cannot couple TIA_OUT into the standing sink's gates.
- The first full `signoff run signoff/hoappg.toml` with the ALC (e78e503,
  whose later commits up to 68d6df3 changed only names and docs) lost
  three figures to false operating points: the dc_range bench at slow_cold
  at 0 uA, the step bench at slow_cold, and mismatch sample 30 at the
  search conditions. Each came after a start ramp that ended before the
  ALC had turned its source on. The step bench at fast also ended its
  10 uA hold 280 mV off its target; that wave was not looked into, and the
  bench met its row at fast once the changes below were made. With 1.2 uA in the
  standing sink, a source that is off leaves TIA_OUT only 0.2 uA x Rf, 17
  to 23 mV, over its target, inside the slew path's dead zone, so the
  integrator's 0.5 nA had to bring the gate down from VDD at about
  0.08 V/ms (0.8 ms into the ramp the gate still sat at 1.59 V at
  slow_cold, 0 uA, against 1.11 V at its operating point). The sink is now
  1.6 uA (eight devices on five resistor units against the diode's five on
  eight), so a source that is off leaves 50 to 70 mV, past the threshold,
  and the slew path's outputs are half the excess in place of a quarter.
  The ramp of sample 30 at 1.8 V and 27 C, run by hand, then reached a gate
  of 1.216 V at 0.8 ms against 1.336 V before, with 1.193 V at its end. The
  chain's start ramp now runs 1.2 ms.
- The ALC's step bench at slow_hot then ran away on the step down at its
  2 us step (TIA_OUT above VDD for the rest of the run). It integrates by
  Gear's method now, like the start ramp; at tt the settling times moved
  from 0.2263 and 0.2509 ms (trapezoidal) to 0.2265 and 0.2510 ms.
- `make crossings` on 8537104 (circuit of 9d4725e) found the ALC's loop
  at ff, res and cap high, 1.62 V, 70 C with a unity-gain frequency of
  3.3 kHz and 47 deg of margin at 10 uA (0.64 kHz and 80 deg at 0.5 uA).
  TIA_OUT sat 15 mV over its target there, and the slew path's pull-down
  diode carried current at the operating point (its node at 0.21 V): the
  slew pair's mirror copies (2/2) sat at 1.4 V of drain voltage against
  0.5 V on their diodes and carried about 15 % more, which moved the dead
  zone's edge from about 42 to 23 mV, so the slew pair's gain joined the
  integrator's. The same run found a false operating point of alc_loop at
  ss, res and cap low, 1.62 V, 0 C (TIA_OUT 531 mV over VREF) whose margins
  still printed. The mirrors are now 8/8; at the crossing the loop reads
  0.26 to 0.74 kHz and 78.5 to 86.7 deg, and at the sign-off corners it
  moved by under 0.1 deg. alc_loop now seeds every node of the ALC and
  prints no margin when TIA_OUT is not within 40 to 200 mV of VREF. The
  larger mirrors slowed the slew path: in the CI run of 30059d5 the step
  settles in 0.20 to 0.48 ms (0.22 to 0.38 before) and TIA_OUT after the
  supply ramp in 365 to 614 us (364 to 589), while every other row of
  signoff/hoappg.toml moved by under 0.75 %.

## Front end and macro drawn

The TIA, the ALC, the bias block and the references are one drawn cell,
front (spice/front.sp), by layout/front.tcl: four block cells stand on one
south edge, west to east tia, alc, bias and vcm_buf, each with its pins on
metal4 along its north edge, under a channel of metal4 tracks joined to the
pins by metal5 risers. The front's three loops (the TIA at FB, the ALC
between INT and GATE, the VCM follower between DRV and SNS) are broken at
its ports and joined in hoappg, so the loop benches open them on the
extraction. layout/hoappg.tcl places front south of bpcore, runs the joins,
TIA_OUT, VCM, IB_CORE and the pins' nets in a second channel, carries the
supplies straight up to the core's west straps, and pins the macro on
metal4 at its west and east edges. Every figure below names its run.

- The estimated wire loads left the block files. The routes between the
  blocks keep theirs in spice/hoappg.sp as a subcircuit of their own,
  hoappg_routes, which the chain adds beside the macro; the drawn macro
  cannot carry ideal capacitors, which LVS refuses, and the macro's own
  configuration leaves the subcircuit out.
- The kit's MIM generator stops at 30 um a side, so the ALC's three
  capacitors and VREF's are four square units each of the same total area
  (spice/alc.sp and spice/vcm_buf.sp changed with them). The perimeter term
  adds 0.7 to 1.2 % at tt. The MIM top-plate contacts cover a fifth of each
  unit, as in the core, because with the generator's full contact Magic
  extracted about 430 fF more on INT.
- XN4 of vcm_buf has its body on NS, so it sits in an isolated p-well with
  the other body-on-source devices.
- The split MIM units of VREF each have their own drop; a metal4 bar across
  their top plates shorted VREF to VSS through the bottom-plate contacts at
  the generator cells' sides.
- The loop benches cannot start from nodesets typed into the deck: with the
  references and the bias in the same extraction, Newton from them found
  TIA_OUT at -0.94 V at slow_cold (tia_loop). They now run through
  hoappg.settled, which first ramps the deck's own supply and then runs the
  deck from the ramp's end state, as the chain does. Over the chain's 20 us
  the ramp's 2 us steps left one TIA copy latched at -0.7 V at slow_hot
  (front.toml); over 100 us it ends where a 0.5 us step does. Elements that
  only make sense in AC (the ALC's 1 F hold, the VCM loop's 1 uF return)
  are 1 pF in the ramp, or VCM sat at 0.25 V at the ramp's end and the
  operating point took several minutes.
- Six copies of the extracted front end in the follower bench (five VCM
  loop cases and the output impedance) made one operating point take 50 s,
  most of it in loading the devices; the cases now run one after another on
  one copy by alterparam, and the bench takes about a minute a corner. The
  VCM start-up copies left that bench; the tone bench holds VCM's start-up
  on the chain.
- The two planted faults that edited schematics (Cf sized at half density,
  the ALC's pair swapped) no longer reach the benches once the front is
  simulated from its extraction. The ALC's swap is now a slip in the layout
  script. A 31.4 um Cf has no room in the TIA cell, so the TIA's fault is
  now Cc's top plate dropped onto OUT, which tia_pm catches at 2.7 to 8.0
  deg (tt and slow_hot, signoff sim on the patched layout). The front's
  own configuration plants the east dummy of the input pair wired in as an
  XMN1 unit, which LVS refuses.
- With the front from its extraction, the first full `signoff run
  signoff/hoappg.toml -j 7` (f73fdc8) met all 47 rows but took 3,563 s for
  its spec phase, against 1,405 s with the front from its schematics. The
  front's extraction held 313 resistor instances, because the blocks drew
  long resistors as many short fingers in series, and the kit's resistor
  subcircuits are costly in ngspice: a chain start ramp of a mismatch
  sample took 44 s, and 25 s with those 313 instances made plain
  resistors. The references' 23 gate-line and filter resistors are now one
  turned finger of 142.4 um each, and the ALC's filter resistors two
  fingers of 135.65 um and its mirror units one 75 um finger each, which
  leaves 75 instances; the same ramp takes 24 s.

- The ALC's 75 kohm units of the diode, the standing sink and the replica
  sink are interleaved in one row with a dummy at each end, but only the
  diode's centroid sits on the row's centre; the replica's is a quarter of
  a unit off and the sink's 0.4 of a unit. The order was kept from the
  first cut; no run looked at the units' own mismatch.

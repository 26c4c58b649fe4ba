# Design notes

Each design failure met so far, with its cause and fix. Figures name the
deck and corner that made them and come from the schematic unless said
otherwise.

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

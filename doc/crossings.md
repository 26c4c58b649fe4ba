# Crossings

The four sign-off corners pair slow transistors with high resistors and
capacitors and fast with low. The specification's ranges also allow the
crossings below, where a block's window or margin can be tighter than at
any sign-off corner. Each block's shortest bench was run once at each of
them with `make crossings` (crossings/hoappg_crossings.toml, which includes
signoff/hoappg.toml and adds the three crossing corners). The run is not
part of CI.

| Corner | Process | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| ss_rc_low_cold | ss | low | 1.62 V | 0 C |
| ss_rc_low_hot | ss | low | 1.62 V | 70 C |
| ff_rc_high_hot | ff | high | 1.62 V | 70 C |
| slow_cold | ss | high | 1.62 V | 0 C |

## Results

The figures come from one run of `make crossings` on commit 8537104, with
the ALC in the chain (about 17 minutes on two jobs while other runs shared
the machine), except the alc_loop rows, which come from `signoff sim
crossings/hoappg_crossings.toml alc_loop` on 034134c after the ALC was mended
there (see below). The views differ by bench:

- thd, core_ac and power simulate the core from its extraction (Magic,
  capacitance only), with the TIA, the ALC, the references and the bias
  from their schematics.
- tia_loop runs the TIA's schematic with the ALC beside it, its gate held,
  and the G3 array's schematic as its load; alc_loop breaks the ALC's loop
  with the same TIA and array; follower_loop runs the followers' and the
  reference buffer's schematics with each node's wiring capacitance from
  the extraction, because a loop cannot be broken inside an extraction.

THD is after trim, at the code the trim procedure found at 1.8 V and 27 C on
the corner's process and passives, with 1 uA of DC; the other benches run at
the nominal code or, for tia_loop, at codes 0 and 31. The last column gives
the worst crossing of the run on 29db0c2, before the ALC.

| Bench, figure | ss_rc_low_cold | ss_rc_low_hot | ff_rc_high_hot | slow_cold | Row | Before the ALC |
|---|---|---|---|---|---|---|
| thd, THD at 0.4 Vpp (dBc) | -50.1 (code 3) | -51.1 (code 3) | -48.5 (code 27) | -52.3 (code 25) | -40 | -49.2 |
| thd, TIA_OUT peak (V) | 1.345 | 1.350 | 1.343 | 1.363 | | 1.376 |
| thd, Z peak (V) | 1.275 | 1.281 | 1.236 | 1.274 | | 1.281 |
| tia_loop, phase margin, worse code (deg) | 58.5 | 54.5 | 70.9 | 74.3 | 50 | 52.5 |
| tia_loop, closed-loop bandwidth (MHz) | 2.63 | 2.53 | 1.53 | 1.56 | 1 | 1.52 |
| alc_loop, phase margin, worse of 0.5 and 10 uA (deg) | 81.4 | 83.0 | 78.5 | 78.1 | 60 (own row) | |
| alc_loop, unity-gain frequency at 0.5 and 10 uA (kHz) | 0.43, 0.90 | 0.34, 0.71 | 0.26, 0.74 | 0.41, 0.75 | 0.1 to 2 (own row) | |
| core_ac, Q of the core at code 13 | 1.061 | 1.089 | 0.972 | 0.962 | 0.88 to 1.12 | 0.961 to 1.088 |
| core_ac, OUT against VCM (mV) | 4.7 | 5.2 | 9.7 | 7.7 | -100 to 100 | 9.7 |
| follower_loop, worst phase margin (deg) | 71.4 | 67.3 | 72.7 | 72.1 | 45 | 67.3 |
| follower_loop, VCM at 100 kHz (ohm) | 41 | 53 | 52 | 41 | | 53 |
| power, VCM (V) | 0.529 | 0.577 | 0.578 | 0.529 | | |
| power, supply power (uW) | 201.3 | 202.2 | 203.1 | 201.0 | | 186.0 |

Every block works at every crossing and meets the rows that apply to it
there. One needed a mend:

- The ALC's loop at ff_rc_high_hot read 3.3 kHz and 47 deg at 10 uA in the
  run on 8537104, because a systematic error in the slew pair's mirrors
  had moved the edge of its dead zone to the operating point. Its mirrors
  were lengthened (doc/design_notes.md); 0.74 kHz and 78.5 deg since. The
  same run also met a false operating point of alc_loop at ss_rc_low_cold,
  which the bench now refuses.
- The W follower's top at ff_rc_high_hot, which review finding T4 named,
  stays the tightest THD case: -48.5 dBc, 0.7 dB under the run before the
  ALC, missing only the stretch goal of -50 dBc.
- The TIA's margin at ss_rc_low_hot, 54.5 deg, where the low passives put
  the Rf Cf zero highest. The tia_pm row judges slow_cold and slow_hot
  only.

Power is not a row at 1.62 V; it is listed because the power bench is the
shortest whole-chain run from a supply ramp and so shows that the bias,
references and ALC start at each crossing.

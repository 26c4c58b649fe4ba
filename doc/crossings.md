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

All figures come from one run of `make crossings` on commit 29db0c2, with
the compensated array units drawn (10 minutes on two jobs). The views
differ by bench:

- thd, core_ac and power simulate the core from its extraction (Magic,
  capacitance only), with the TIA, the references and the bias from their
  schematics.
- tia_loop runs the TIA's schematic with the G3 array's schematic as its
  load, and follower_loop the followers' and the reference buffer's
  schematics with each node's wiring capacitance from the extraction,
  because a loop cannot be broken inside an extraction.

THD is after trim, at the code the trim procedure found at 1.8 V and 27 C on
the corner's process and passives; the other benches run at the nominal
code or, for tia_loop, at codes 0 and 31. The last column gives the worst
crossing of the previous run, on the schematic before the layout with
single res_xhigh_po units.

| Bench, figure | ss_rc_low_cold | ss_rc_low_hot | ff_rc_high_hot | slow_cold | Row | Before the layout |
|---|---|---|---|---|---|---|
| thd, THD at 0.4 Vpp (dBc) | -50.6 (code 3) | -51.4 (code 3) | -49.2 (code 27) | -53.9 (code 25) | -40 | -49.7 |
| thd, TIA_OUT peak (V) | 1.352 | 1.356 | 1.336 | 1.376 | | 1.376 |
| thd, Z peak (V) | 1.275 | 1.281 | 1.236 | 1.274 | | 1.274 |
| tia_loop, phase margin, worse code (deg) | 56.4 | 52.5 | 68.7 | 71.9 | 50 | 52.6 |
| tia_loop, closed-loop bandwidth (MHz) | 2.63 | 2.52 | 1.52 | 1.58 | 1 | 1.52 |
| core_ac, Q of the core at code 13 | 1.061 | 1.088 | 0.972 | 0.961 | 0.88 to 1.12 | 0.955 to 1.078 |
| core_ac, OUT against VCM (mV) | 4.7 | 5.2 | 9.7 | 7.8 | -100 to 100 | 1.4 |
| follower_loop, worst phase margin (deg) | 71.4 | 67.3 | 72.7 | 72.1 | 45 | 67.3 |
| follower_loop, VCM at 100 kHz (ohm) | 41 | 53 | 52 | 41 | | 53 |
| power, VCM (V) | 0.527 | 0.575 | 0.569 | 0.519 | | |
| power, supply power (uW) | 185.1 | 185.7 | 186.0 | 184.8 | | 186.7 |

Every block works at every crossing and meets the rows that apply to it
there, so no crossing needed a mend or an own row. The tightest cases are:

- The W follower's top at ff_rc_high_hot, which review finding T4 named.
  THD there is -49.2 dBc, and it misses only the stretch goal of -50 dBc.
  With the extracted core THD is 0.5 to 3 dB worse than on the schematic
  before the layout at every crossing (-50.6 against -53.6 dBc at
  ss_rc_low_cold, -53.9 against -57.0 at slow_cold), still 9 dB or more
  inside the row.
- The TIA's margin at ss_rc_low_hot, 52.5 deg, where the low passives put
  the Rf Cf zero highest. The tia_pm row judges slow_cold and slow_hot
  only.

Power is not a row at 1.62 V; it is listed because the power bench is the
shortest whole-chain run from a supply ramp and so shows that the bias and
references start at each crossing.

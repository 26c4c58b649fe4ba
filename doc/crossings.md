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

All figures come from the schematic of the second revision, from one run
of `make crossings` (7 minutes on two jobs). THD is after trim, at the code
the trim procedure found at 1.8 V and 27 C on the corner's process and
passives; the other benches run at the nominal code or, for tia_loop, at
codes 0 and 31.

| Bench, figure | ss_rc_low_cold | ss_rc_low_hot | ff_rc_high_hot | slow_cold | Row |
|---|---|---|---|---|---|
| thd, THD at 0.4 Vpp (dBc) | -53.6 (code 3) | -53.2 (code 3) | -49.7 (code 26) | -57.0 (code 26) | -40 |
| thd, TIA_OUT peak (V) | 1.352 | 1.356 | 1.337 | 1.376 | |
| thd, Z peak (V) | 1.265 | 1.274 | 1.232 | 1.265 | |
| tia_loop, phase margin, worse code (deg) | 56.4 | 52.6 | 69.0 | 72.0 | 50 |
| tia_loop, closed-loop bandwidth (MHz) | 2.63 | 2.52 | 1.52 | 1.57 | 1 |
| core_ac, Q of the core at code 13 | 1.045 | 1.078 | 0.975 | 0.955 | 0.88 to 1.12 |
| core_ac, OUT against VCM (mV) | -0.9 | -0.2 | 1.4 | -0.3 | -100 to 100 |
| follower_loop, worst phase margin (deg) | 71.4 | 67.3 | 73.4 | 72.3 | 45 |
| follower_loop, VCM (V) | 0.527 | 0.575 | 0.576 | 0.527 | |
| follower_loop, VCM at 100 kHz (ohm) | 41 | 53 | 52 | 41 | |
| power, supply power (uW) | 185.7 | 186.2 | 186.7 | 185.4 | |

Every block works at every crossing and meets the rows that apply to it
there, so no crossing needed a mend or an own row. The tightest cases are:

- The W follower's top at ff_rc_high_hot, which review finding T4 named.
  THD there is -49.7 dBc against -52.8 at slow_hot, and it misses only the
  stretch goal of -50 dBc.
- The TIA's margin at ss_rc_low_hot, 52.6 deg, where the low passives put
  the Rf Cf zero highest. The tia_pm row judges slow_cold and slow_hot
  only.

Power is not a row at 1.62 V; it is listed because the power bench is the
shortest whole-chain run from a supply ramp and so shows that the bias and
references start at each crossing.

# f0 over temperature with the kit's resistor coefficients

Made by `make f0-temperature`. ngspice drops the body coefficients of res_xhigh_po and keeps those of res_high_po, so no transistor row sees the whole of the resistors' drift. Here the model is fitted from the transistor chain at each temperature at the corner's supply and process, and then run with xhigh_po's tc1 and tc2 on Rf and on the xhigh_po share x of every G1, G2 and G3 unit. The new units are those of the netlist that the runs simulated, with x from ngspice's own pieces; the old ones are single xhigh_po units (x = 1) on the same fits. The code is trimmed on the same model at 1.8 V and 27 C and held, each kind of unit with its own code. Figures are after trim, from the model. Note that the old columns reuse fits in which ngspice has already applied res_high_po's coefficient to the high_po share of every unit, so at 70 C they read about 1.3 % lower, and at 0 C about 0.6 % higher, than fits of single xhigh_po units would.

| corner | tc1 (1/K) | units found | code new | code old | temperature (C) | x | f0 new (kHz) | f0 old (kHz) | f0 without coefficients (kHz) | Q new | gain new (dBohm) | gain old (dBohm) | f0 row, new | f0 row, old |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -2.470e-03 | 96 | 14 | 14 | 0 | 0.453 | 98.08 | 94.93 | 100.87 | 1.000 | 100.48 | 100.42 | met | met |
| tt | -2.470e-03 | 96 | 14 | 14 | 27 | 0.450 | 100.36 | 100.62 | 100.14 | 1.015 | 100.03 | 100.03 | met | met |
| tt | -2.470e-03 | 96 | 14 | 14 | 70 | 0.444 | 103.53 | 110.15 | 98.77 | 1.039 | 99.30 | 99.46 | met | missed |
| slow_cold | -2.620e-03 | 96 | 25 | 25 | 0 | 0.464 | 97.25 | 94.03 | 100.24 | 1.008 | 101.82 | 101.75 | met | met |
| slow_cold | -2.620e-03 | 96 | 25 | 25 | 27 | 0.461 | 99.74 | 100.01 | 99.50 | 1.024 | 101.35 | 101.36 | met | met |
| slow_cold | -2.620e-03 | 96 | 25 | 25 | 70 | 0.455 | 103.27 | 110.16 | 98.11 | 1.050 | 100.59 | 100.79 | met | missed |
| fast | -2.320e-03 | 96 | 4 | 4 | 0 | 0.444 | 98.32 | 95.28 | 100.89 | 0.990 | 98.92 | 98.86 | met | met |
| fast | -2.320e-03 | 96 | 4 | 4 | 27 | 0.441 | 100.35 | 100.61 | 100.15 | 1.003 | 98.48 | 98.49 | met | met |
| fast | -2.320e-03 | 96 | 4 | 4 | 70 | 0.435 | 103.11 | 109.38 | 98.76 | 1.024 | 97.77 | 97.91 | met | missed |

The f0 row holds from 92 to 108 kHz. xhigh_po's tc2 is 2.70e-06 per K2 about its card's tnom of 25 C, where ngspice's value holds. With no units found, every unit is a single xhigh_po piece and the new columns repeat the old.

# f0 over temperature with the kit's resistor coefficients

Made by `make f0-temperature`. ngspice drops the body coefficients of res_xhigh_po and keeps those of res_high_po, so no transistor row sees the whole of the resistors' drift. Here the model is fitted from the transistor chain at each temperature at the corner's supply and process, and then run with xhigh_po's tc1 and tc2 on Rf and on the xhigh_po share x of every G1, G2 and G3 unit. The new units are those of the netlist that the runs simulated, with x from ngspice's own pieces; the old ones are single xhigh_po units (x = 1) on the same fits. The code is trimmed on the same model at 1.8 V and 27 C and held, each kind of unit with its own code. Figures are after trim, from the model. Note that the old columns reuse fits in which ngspice has already applied res_high_po's coefficient to the high_po share of every unit, so at 70 C they read about 1.3 % lower, and at 0 C about 0.6 % higher, than fits of single xhigh_po units would.

| corner | tc1 (1/K) | units found | code new | code old | temperature (C) | x | f0 new (kHz) | f0 old (kHz) | f0 without coefficients (kHz) | Q new | gain new (dBohm) | gain old (dBohm) | f0 row, new | f0 row, old |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -2.470e-03 | 96 | 14 | 14 | 0 | 0.453 | 97.61 | 94.47 | 100.39 | 0.996 | 100.39 | 100.32 | met | met |
| tt | -2.470e-03 | 96 | 14 | 14 | 27 | 0.450 | 99.88 | 100.15 | 99.66 | 1.010 | 99.93 | 99.94 | met | met |
| tt | -2.470e-03 | 96 | 14 | 14 | 70 | 0.444 | 103.06 | 109.66 | 98.31 | 1.034 | 99.21 | 99.37 | met | missed |
| slow_cold | -2.620e-03 | 96 | 25 | 25 | 0 | 0.464 | 96.84 | 93.63 | 99.82 | 1.004 | 101.74 | 101.67 | met | met |
| slow_cold | -2.620e-03 | 96 | 25 | 25 | 27 | 0.461 | 99.33 | 99.60 | 99.09 | 1.020 | 101.27 | 101.28 | met | met |
| slow_cold | -2.620e-03 | 96 | 25 | 25 | 70 | 0.455 | 102.86 | 109.74 | 97.72 | 1.046 | 100.51 | 100.70 | met | missed |
| fast | -2.320e-03 | 96 | 4 | 4 | 0 | 0.444 | 97.77 | 94.74 | 100.34 | 0.986 | 98.82 | 98.76 | met | met |
| fast | -2.320e-03 | 96 | 4 | 4 | 27 | 0.441 | 99.80 | 100.06 | 99.60 | 0.998 | 98.38 | 98.38 | met | met |
| fast | -2.320e-03 | 96 | 4 | 4 | 70 | 0.435 | 102.57 | 108.81 | 98.22 | 1.019 | 97.67 | 97.81 | met | missed |

The f0 row holds from 92 to 108 kHz. xhigh_po's tc2 is 2.70e-06 per K2 about its card's tnom of 25 C, where ngspice's value holds. With no units found, every unit is a single xhigh_po piece and the new columns repeat the old.

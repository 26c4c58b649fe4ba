# f0 over temperature with the kit's resistor coefficient

Made by `make f0-temperature`. ngspice drops the temperature coefficients of res_xhigh_po, so no transistor row sees them. Here the model is fitted from the transistor chain (core from its extraction) at each temperature at the corner's supply and process, and then run with the kit's tc1 and tc2 on Rf, G1, G2 and G3. The code is trimmed on the same model at 1.8 V and 27 C and held. Figures are after trim, from the model.

| corner | tc1 (1/K) | tc2 (1/K2) | code | temperature (C) | f0 with the coefficient (kHz) | f0 without (kHz) | Q | gain (dBohm) | f0 row |
|---|---|---|---|---|---|---|---|---|---|
| tt | -2.470e-03 | 2.70e-06 | 14 | 0 | 94.50 | 100.41 | 0.996 | 100.46 | met |
| tt | -2.470e-03 | 2.70e-06 | 14 | 27 | 100.86 | 100.37 | 1.020 | 100.10 | met |
| tt | -2.470e-03 | 2.70e-06 | 14 | 70 | 111.80 | 100.27 | 1.068 | 99.56 | missed |
| slow_cold | -2.620e-03 | 2.70e-06 | 26 | 0 | 93.15 | 99.30 | 1.002 | 101.79 | met |
| slow_cold | -2.620e-03 | 2.70e-06 | 26 | 27 | 99.74 | 99.23 | 1.028 | 101.41 | met |
| slow_cold | -2.620e-03 | 2.70e-06 | 26 | 70 | 111.21 | 99.07 | 1.082 | 100.88 | missed |
| fast | -2.320e-03 | 2.70e-06 | 3 | 0 | 93.88 | 99.41 | 0.984 | 98.89 | met |
| fast | -2.320e-03 | 2.70e-06 | 3 | 27 | 99.83 | 99.37 | 1.005 | 98.53 | met |
| fast | -2.320e-03 | 2.70e-06 | 3 | 70 | 109.95 | 99.28 | 1.045 | 97.98 | missed |

The f0 row holds from 92 to 108 kHz. The card's tnom is 25 C, where ngspice's value holds.

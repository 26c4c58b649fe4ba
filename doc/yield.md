# Yield on the model

Made by `make yield`. Each corner's model is fitted from the transistor chain (core from its extraction, TIA, references and bias from their schematics) at the nominal code, once at the corner and once at the trim conditions (1.8 V, 27 C, the corner's process). The mismatch of every fitted parameter comes from 50 transistor mismatch samples at slow_hot, each fitted by the same bench, and 500 samples are drawn with the same covariance (seed 20261225). Each sample is trimmed by the production search on its model at the trim conditions, and its f0, Q and gain at the corner, after trim, are held to the rows f0, q and gain. The kit's temperature coefficient of res_xhigh_po is left out, as in the transistor runs.

| corner | met | f0 min (kHz) | f0 max | Q min | Q max | gain min (dBohm) | gain max | codes |
|---|---|---|---|---|---|---|---|---|
| tt | 500 of 500 | 98.85 | 101.15 | 0.980 | 1.058 | 99.57 | 100.68 | 12 to 16 |
| slow_cold | 500 of 500 | 98.97 | 100.73 | 0.981 | 1.060 | 100.84 | 101.93 | 24 to 29 |
| slow_hot | 500 of 500 | 98.75 | 100.50 | 1.004 | 1.087 | 101.05 | 102.15 | 24 to 29 |
| fast | 500 of 500 | 98.54 | 101.67 | 0.961 | 1.037 | 97.95 | 99.02 | 2 to 5 |

Limits: f0 92 to 108, q 0.88 to 1.12, gain 97 to 103.

## Missed samples

None.

## Mismatch of the fitted parameters

Relative standard deviation over the transistor samples at slow_hot.

| parameter | sigma |
|---|---|
| rf | 1.967 % |
| cf | 0.138 % |
| wt | 3.006 % |
| c1 | 0.003 % |
| c2 | 0.006 % |
| cx | 0.157 % |
| cw | 0.272 % |
| g1nom | 0.278 % |
| g2nom | 0.180 % |
| g3nom | 0.275 % |
| alpha1 | 1.646 % |
| alpha2 | 1.934 % |
| beta1 | 0.005 % |
| beta2 | 0.008 % |
| beta_out | 0.007 % |
| rx | 1.679 % |
| lx | 1.654 % |
| rw | 1.748 % |
| lw | 1.615 % |
| tau1 | 0.996 % |
| tau2 | 0.917 % |
| gy | 2.360 % |
| gz | 5.341 % |

# Yield on the model

Made by `make yield`. Each corner's model is fitted from the transistor chain (core from its extraction, TIA, references and bias from their schematics) at the nominal code, once at the corner and once at the trim conditions (1.8 V, 27 C, the corner's process). The mismatch of every fitted parameter comes from 50 transistor mismatch samples at slow_hot, each fitted by the same bench, and 500 samples are drawn with the same covariance (seed 20261225). Each sample is trimmed by the production search on its model at the trim conditions, and its f0, Q and gain at the corner, after trim, are held to the rows f0, q and gain. The kit's temperature coefficient of res_xhigh_po is left out, as in the transistor runs.

| corner | met | f0 min (kHz) | f0 max | Q min | Q max | gain min (dBohm) | gain max | codes |
|---|---|---|---|---|---|---|---|---|
| tt | 500 of 500 | 98.85 | 101.15 | 0.979 | 1.046 | 99.52 | 100.59 | 12 to 16 |
| slow_cold | 500 of 500 | 99.60 | 101.41 | 0.980 | 1.050 | 100.77 | 101.86 | 23 to 27 |
| slow_hot | 500 of 500 | 97.49 | 99.26 | 0.997 | 1.070 | 100.94 | 102.02 | 23 to 27 |
| fast | 500 of 500 | 99.29 | 102.34 | 0.960 | 1.030 | 97.88 | 99.04 | 3 to 5 |

Limits: f0 92 to 108, q 0.88 to 1.12, gain 97 to 103.

## Missed samples

None.

## Mismatch of the fitted parameters

Relative standard deviation over the transistor samples at slow_hot.

| parameter | sigma |
|---|---|
| rf | 2.094 % |
| cf | 0.121 % |
| wt | 2.984 % |
| c1 | 0.004 % |
| c2 | 0.006 % |
| cx | 0.154 % |
| cw | 0.283 % |
| g1nom | 0.212 % |
| g2nom | 0.127 % |
| g3nom | 0.167 % |
| alpha1 | 1.445 % |
| alpha2 | 1.935 % |
| beta1 | 0.006 % |
| beta2 | 0.009 % |
| beta_out | 0.008 % |
| rx | 1.534 % |
| lx | 1.516 % |
| rw | 1.891 % |
| lw | 1.590 % |
| tau1 | 0.943 % |
| tau2 | 0.918 % |
| gy | 1.951 % |
| gz | 5.687 % |

# DC photocurrent range

The chain's DC photocurrent is 1 uA by default. This record was made by `make dc-range`, which runs `signoff sim signoff/hoappg.toml trim thd --corner slow_cold,slow_hot --at photo_dc=0e-6,0.25e-6,0.5e-6,1e-6,1.25e-6,1.5e-6,1.75e-6,2e-6 -j 3 --out build/dc_range` and then `python3 -m hoappg.dcrange build/dc_range`. The TIA, the bias and the VCM buffer come from their schematics, and bpcore from the extraction of build/layout/bpcore.gds. Every figure is read after the trim, which searches the code at 1.8 V and 27 C and holds it at the corner. The trim bench gives f0, Q and gain, and the thd bench gives THD with a tone of 0.4 Vpp at OUT, its peak current and the swing of TIA_OUT and Z.

The limits come from signoff/hoappg.limits.toml (f0 92 to 108 kHz, q 0.88 to 1.12, gain 97 to 103 dBohm, thd at most -40 dBc).

## Range

All four rows hold at both corners from 0 uA to 1.5 uA of DC photocurrent. The range reaches the lowest swept DC, 0 uA. The upper edge lies between 1.5 and 1.75 uA. At 1.75 uA thd is missed at slow_cold and slow_hot.

At 0, 0.25, 0.5, 1, 1.25 and 1.5 uA the THD tone's peak exceeds the DC, so the bench's current source swings below zero, which a photodiode cannot do. THD at these values is that of the circuit driven by an ideal source.

## slow_cold

| DC (uA) | Code | f0 (kHz) | Q | Gain (dBohm) | THD (dBc) | Tone peak (uA) | Peak > DC | TIA_OUT (V) | Z (V) | Rows |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 26 | 99.49 | 1.027 | 101.47 | -42.3 | 1.689 | yes | 0.871 to 1.259 | 0.866 to 1.275 | met |
| 0.25 | 26 | 99.52 | 1.024 | 101.45 | -44.5 | 1.693 | yes | 0.899 to 1.288 | 0.866 to 1.274 | met |
| 0.5 | 26 | 99.54 | 1.021 | 101.43 | -47.0 | 1.697 | yes | 0.928 to 1.317 | 0.866 to 1.274 | met |
| 1 | 26 | 99.57 | 1.017 | 101.40 | -54.5 | 1.702 | yes | 0.984 to 1.375 | 0.865 to 1.274 | met |
| 1.25 | 26 | 99.57 | 1.016 | 101.39 | -51.4 | 1.704 | yes | 1.013 to 1.404 | 0.865 to 1.274 | met |
| 1.5 | 26 | 99.55 | 1.016 | 101.39 | -44.8 | 1.704 | yes | 1.041 to 1.432 | 0.864 to 1.274 | met |
| 1.75 | 26 | 99.51 | 1.017 | 101.40 | -39.3 | 1.702 | no | 1.070 to 1.461 | 0.862 to 1.274 | missed thd |
| 2 | 26 | 99.43 | 1.018 | 101.42 | -34.2 | 1.698 | no | 1.099 to 1.489 | 0.860 to 1.274 | missed thd |

## slow_hot

| DC (uA) | Code | f0 (kHz) | Q | Gain (dBohm) | THD (dBc) | Tone peak (uA) | Peak > DC | TIA_OUT (V) | Z (V) | Rows |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 26 | 99.28 | 1.054 | 101.70 | -41.4 | 1.644 | yes | 0.884 to 1.262 | 0.872 to 1.280 | met |
| 0.25 | 26 | 99.33 | 1.050 | 101.67 | -43.7 | 1.650 | yes | 0.912 to 1.291 | 0.872 to 1.280 | met |
| 0.5 | 26 | 99.36 | 1.047 | 101.65 | -46.1 | 1.654 | yes | 0.940 to 1.320 | 0.872 to 1.280 | met |
| 1 | 26 | 99.40 | 1.042 | 101.62 | -51.2 | 1.660 | yes | 0.997 to 1.378 | 0.871 to 1.279 | met |
| 1.25 | 26 | 99.39 | 1.041 | 101.61 | -48.9 | 1.662 | yes | 1.025 to 1.407 | 0.871 to 1.279 | met |
| 1.5 | 26 | 99.37 | 1.040 | 101.61 | -44.0 | 1.662 | yes | 1.054 to 1.435 | 0.870 to 1.279 | met |
| 1.75 | 26 | 99.33 | 1.041 | 101.61 | -39.0 | 1.661 | no | 1.083 to 1.464 | 0.868 to 1.279 | missed thd |
| 2 | 26 | 99.23 | 1.042 | 101.63 | -34.4 | 1.658 | no | 1.112 to 1.492 | 0.866 to 1.279 | missed thd |

## Failed runs

Every run printed its figures.

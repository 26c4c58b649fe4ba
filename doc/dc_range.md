# DC photocurrent range

The chain's DC photocurrent is 1 uA by default. This record was made by `make dc-range`, which runs `signoff sim signoff/hoappg.toml trim thd --corner slow_cold,slow_hot --at photo_dc=0e-6,1e-6,2e-6,5e-6,10e-6,15e-6,20e-6 -j 3 --out build/dc_range` and then `python3 -m hoappg.dcrange build/dc_range`. The TIA, the ALC, the bias and the VCM buffer come from their schematics, and bpcore from the extraction of build/layout/bpcore.gds. The ALC is on, so Rf and G3 keep the operating point of 1 uA whatever the DC. Every figure is read after the trim, which searches the code at 1.8 V and 27 C and holds it at the corner. The trim bench gives f0, Q and gain, and the thd bench gives THD with a tone of 0.4 Vpp at OUT, its peak current and the swing of TIA_OUT and Z.

The limits come from signoff/hoappg.limits.toml (f0 92 to 108 kHz, q 0.88 to 1.12, gain 97 to 103 dBohm, thd at most -40 dBc).

## Range

All four rows hold at both corners from 0 uA to 15 uA of DC photocurrent. The range reaches the lowest swept DC, 0 uA. The upper edge lies between 15 and 20 uA. At 20 uA f0 has no figure at slow_cold and slow_hot, q has no figure at slow_cold and slow_hot, gain has no figure at slow_cold and slow_hot and thd has no figure at slow_cold and slow_hot.

At 0 and 1 uA the THD tone's peak exceeds the DC, so the bench's current source swings below zero, which a photodiode cannot do. THD at these values is that of the circuit driven by an ideal source.

## slow_cold

| DC (uA) | Code | f0 (kHz) | Q | Gain (dBohm) | THD (dBc) | Tone peak (uA) | Peak > DC | TIA_OUT (V) | Z (V) | Rows |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 25 | 100.45 | 1.018 | 101.38 | -52.3 | 1.707 | yes | 0.971 to 1.362 | 0.865 to 1.274 | met |
| 1 | 25 | 100.45 | 1.018 | 101.38 | -52.3 | 1.707 | yes | 0.971 to 1.363 | 0.865 to 1.274 | met |
| 2 | 25 | 100.44 | 1.018 | 101.38 | -52.4 | 1.707 | no | 0.971 to 1.363 | 0.865 to 1.274 | met |
| 5 | 25 | 100.44 | 1.017 | 101.38 | -52.5 | 1.707 | no | 0.972 to 1.364 | 0.865 to 1.274 | met |
| 10 | 25 | 100.44 | 1.018 | 101.38 | -52.7 | 1.707 | no | 0.973 to 1.366 | 0.865 to 1.274 | met |
| 15 | 25 | 100.46 | 1.023 | 101.34 | -53.5 | 1.714 | no | 0.977 to 1.369 | 0.865 to 1.274 | met |
| 20 | 25 | none | none | none | none | none | none | none | none | no figure for f0, q, gain, thd |

## slow_hot

| DC (uA) | Code | f0 (kHz) | Q | Gain (dBohm) | THD (dBc) | Tone peak (uA) | Peak > DC | TIA_OUT (V) | Z (V) | Rows |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 25 | 98.35 | 1.037 | 101.55 | -51.0 | 1.673 | yes | 0.982 to 1.367 | 0.872 to 1.279 | met |
| 1 | 25 | 98.35 | 1.037 | 101.55 | -51.0 | 1.673 | yes | 0.983 to 1.367 | 0.872 to 1.279 | met |
| 2 | 25 | 98.35 | 1.037 | 101.55 | -51.0 | 1.673 | no | 0.983 to 1.367 | 0.872 to 1.279 | met |
| 5 | 25 | 98.35 | 1.037 | 101.55 | -51.1 | 1.673 | no | 0.984 to 1.368 | 0.872 to 1.279 | met |
| 10 | 25 | 98.35 | 1.037 | 101.55 | -51.2 | 1.674 | no | 0.986 to 1.370 | 0.872 to 1.279 | met |
| 15 | 25 | 98.37 | 1.041 | 101.49 | -45.8 | 1.684 | no | 1.043 to 1.427 | 0.870 to 1.279 | met |
| 20 | 25 | none | none | none | none | none | none | none | none | no figure for f0, q, gain, thd |

## Failed runs

- thd at slow_cold, 20 uA: printed no thd_dbc, tone_peak, tia_out_max, tia_out_min, z_max and z_min (hoappg.simulate.SimulationError: AC at code 25: implausible operating point (VCM 0.529147, OUT 1.02083))
- thd at slow_hot, 20 uA: printed no thd_dbc, tone_peak, tia_out_max, tia_out_min, z_max and z_min (hoappg.simulate.SimulationError: AC at code 25: implausible operating point (VCM 0.577336, OUT 1.00708))
- trim at slow_cold, 20 uA: printed no f0_khz, q and gain_dbohm (hoappg.simulate.SimulationError: AC at code 25: implausible operating point (VCM 0.529147, OUT 1.02083))
- trim at slow_hot, 20 uA: printed no f0_khz, q and gain_dbohm (hoappg.simulate.SimulationError: AC at code 25: implausible operating point (VCM 0.577336, OUT 1.00708))

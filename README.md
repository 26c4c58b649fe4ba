# hoappg

hoappg is a hard analog macro for the receive channel of a wrist-worn pulse
oximeter. A transimpedance amplifier (TIA) converts the photodiode current,
and a band-pass biquad built around one modified current-feedback op-amp
(MCFOA) shapes it. The channel gives 100 dBohm at a 100 kHz centre with a Q
of 1, and a 5-bit code trims the centre frequency in production. It is
built on SKY130 1.8 V devices and runs from 1.62 to 1.98 V over 0 to 70 C.

```
             IN               TIA_OUT                                   OUT
 photodiode --+--[ TIA ]-------+--[ G3 ]--+ Z           +--[ O follower ]--+
  10 pF, 1 uA |  Rf 100k       |          |             |
              |  Cf 1.0 pF     |        [C2]   MCFOA    +-- W --[ G1 ]-- VCM
            VREF             VCM          |     Y --[C1]-- VCM
                                         VCM    X --[ G2 ]-- VCM
 IREF --[ bias ]-- every block           TRIM[4:0] --> G1, G2, G3 ganged
 [ refs ]-- VCM, VREF
```

The filter is the five-passive universal topology driven at its BP3 input,
with C1 = 31.8 pF, C2 = 15.9 pF, G1 = G3 = 10 uS and G2 = 20 uS at the
nominal code. Its gain at f0 is one, so the whole 100 dBohm comes from Rf.
OUT is a third follower on Z whose current is copied nowhere, so the load on
OUT does not enter the filter loop. MIM lead capacitors from X and W to VCM
cancel the lag of the long mirror devices at f0.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | analog input | photodiode cathode, held at VREF (about 0.95 V); anode on VSS |
| OUT | analog output | band-pass output, read against VCM, for 2 pF |
| VCM | analog output | 0.45 V filter reference; the next stage may add at most 10 pF and push or pull at most 2 uA; no decoupling capacitor beyond that |
| IREF | analog input | 5 uA bias current into the macro |
| TRIM[4:0] | digital input | static trim code, 1.8 V CMOS, 13 is nominal |

## Results

Every figure below comes from the schematic (hand-written SPICE of every
block, with junction areas and estimated wire loads; no layout is drawn
yet). Unless a line says otherwise it was made by `signoff run
signoff/hoappg.toml` on this revision, whose spec/values.csv and
spec/table.md under build/signoff/hoappg hold every corner; "tt" is 1.8 V,
27 C, and the worst of the four corners (tt, slow_cold, slow_hot, fast) is
named. "After trim" means the code that the trim procedure found at 1.8 V
and 27 C on the corner's process, held at the corner's supply and
temperature.

| Figure | tt | Worst corner | Limit | Bench, trim |
|---|---|---|---|---|
| f0 | 98.2 kHz | | | trim_map, before trim (code 13) |
| f0 | 100.5 kHz (code 14) | 99.0 kHz, fast (code 3) | 92 to 108 kHz | trim, after trim |
| Q | 1.00 | 0.98, slow_cold | 0.88 to 1.12 | trim, after trim |
| Gain at f0 | 99.96 dBohm | 98.4 dBohm, fast | 97 to 103 dBohm | trim, after trim |
| Gain of a tone through the chain, from a supply ramp | 99.96 dBohm | 98.4 dBohm, fast | 97 to 103 dBohm | tone, after trim |
| Input noise at 100 kHz | 3.23 pA/rtHz (1) | 2.66 pA/rtHz, slow_hot: missed | 2.0 pA/rtHz at slow_hot | noise, after trim |
| THD at 0.4 Vpp | | -43.7 dBc, slow_cold | -40 dBc at slow_cold and slow_hot | thd, after trim |
| Power, 1 uA photocurrent | 152.5 uW | | 250 uW at tt | power, before trim (code 13) |
| TIA phase margin, worst of codes 0 and 31 | 61.5 deg | 65.4 deg, slow_hot | 50 deg at slow_cold and slow_hot | tia_loop, codes 0 and 31, no trim |
| TIA closed-loop bandwidth | 2.09 MHz | 1.62 MHz, slow_hot | 1 MHz | tia_loop, codes 0 and 31, no trim |
| Follower and VCM buffer phase margin | 45.5 deg | 41.8 deg, slow_cold: missed | 45 deg | follower_loop (VCM with 10 pF and 2 uA), before trim (code 13) |
| Trim step, spans | 2.40 %, -30.8 %, +42.1 % | 2.40 %, -30.7 %, +41.3 % | 2.5 %, -30 %, +30 % | trim_map, every code |
| Mismatch yield, 50 samples | | 50 of 50 at slow_hot | 0.96 | mismatch, each sample trimmed |
| VCM settled within 25 mV after the ramp | 598 us | 1326 us, slow_hot | own row, 1500 us | tone, after trim |

(1) From `signoff sim signoff/hoappg.toml noise --corner tt`; the noise row
itself is judged at slow_hot only, and an own stretch row holds the same
figure to 2.0 pA/rtHz at every corner. The noise bench also prints each
device's share at IN (dev_INSTANCE_pa, from ngspice's device noise) and
the share of each resistor body that it adds (rf_pa, g1_pa, g2_pa, g3_pa).

The rows still missed (noise, the VCM buffer's margin with its port load)
and the parts not built yet (the core's layout, the Verilog-A model, the
datasheet) are listed in signoff/pending with their reasons;
doc/design_notes.md records the attempts on each.

## Using the repository

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3.11
or newer, and `signoff`, the project's sign-off tool. Only a `signoff run`
whose last line is `SIGNOFF PASS` is signed off. Items not met yet are
listed in `signoff/pending` with their reasons and best figures.

| Command | What it does |
|---|---|
| `make` | simulates the chain at the typical corner and prints its figures |
| `make test` | runs the tests of the trim and measurement code |
| `make check` | the tests, then `signoff run` on every configuration in signoff/ (this is what CI runs) |
| `make crossings` | runs the short benches once at the crossings of process against the passives, outside CI, and writes every run's figures to build/crossings.log |

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written; hoappg.sp is the top cell |
| benches/ | ngspice testbenches and the chain fixture |
| hoappg/ | trim procedure and measurement code (Python) |
| tests/ | tests of that code; tests/cases holds their inputs, tests/faults the planted faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, which reuses the benches of signoff/hoappg.toml |
| doc/ | design review and design notes |

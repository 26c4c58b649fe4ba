Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was shown with a concrete
failing case. The table gives the fix and the run that covers it. "Made"
says whether that run has been made on the current schematic.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Made
   * - R1
     - With M1's body on VSS the body effect sets both follower gains near
       0.8, so Q falls to about 0.8 at every corner and the trim runs out at
       slow.
     - blocks q, f0
     - M1 of every follower and the VREF replica sit in deep n-well with the
       body on the source.
     - q row; fitted beta1 and beta2 of the model bench
     - yes; beta1 0.987 to 0.988 and beta2 0.987 over the corners (model
       bench, extraction, unloaded gains)
   * - R2
     - X sits 0.115 V below VCM and W at VCM, each with 0.2 V of swing, so
       one follower window cannot hold both at slow_hot.
     - blocks thd
     - G2 = 2 G1, C1 = 2 C2, VCM held at 0.45 V, level shift where the
       window is narrow.
     - thd at slow_cold and slow_hot; crossing run at ff, 1.62 V, 70 C
     - yes; crossing in doc/crossings.md
   * - R3
     - With VCM following the threshold, TIA_OUT and Z leave their windows at
       1.62 V, ss, 0 C.
     - blocks thd
     - VCM held at 0.45 V within 25 mV; the body-tied M1 lowers the upper
       nodes by about 0.1 V.
     - thd at slow_cold, which prints the peaks of Z and TIA_OUT
     - yes
   * - R4
     - With Cf = 0.8 pF the Rf Cf zero lands on the crossover and the TIA
       has 39 deg of margin.
     - blocks tia_pm
     - Cf = 1.0 pF and the second pole at 20 MHz or above.
     - tia_pm at codes 0 and 31; tia_bw at every corner
     - yes
   * - R5
     - About ten short devices feed Y and Z, and their channel and flicker
       noise alone exceed the noise budget.
     - blocks noise
     - Devices feeding Y and Z have L of 15 um or more; as few Y mirror
       stages as the sign allows.
     - noise row at slow_hot, with the device parts of the bench in
       doc/design_notes.md
     - yes; 2.66 pA/rtHz on the first circuit, 1.55 on the second
       revision
   * - R6
     - A cascoded copy held still while its shunt's drain swings gives a
       square-law error near -40 dBc.
     - costs THD margin
     - Each copy's cascode is driven from X or W, so its drain follows the
       shunt's.
     - thd at slow_cold and slow_hot
     - yes
   * - R7
     - The old trim law ran out at the top at the slow corners.
     - costs margin
     - G = (29 + code) Gnom / 42, code 13 nominal.
     - trim_span_low, trim_span_high, trim_step; code printed by trim; yield
     - yes
   * - R8
     - A trim step read against 100 kHz fails at fast for any 5-bit law.
     - blocks trim_step
     - Every trim_map figure is read against f0 at the nominal code on the
       same corner.
     - trim_map at every corner
     - yes
   * - R9
     - ngspice drops the res_xhigh_po temperature coefficient, which moves
       f0 by +12 % and -7 % on silicon.
     - f0 on silicon
     - None inside the specification. The datasheet states it as a limit of
       the resistor; a compensated array is the first variant.
     - model_f0; model run with the kit's coefficients
     - yes; model_f0 -0.21 to -0.32 % at the four corners, and
       doc/f0_temperature.md (f0 moves +10.1 to +11.5 % at 70 C and -6.0 to -6.6 % at
       0 C from its value at 27 C, with the code held)
   * - R10
     - The unit resistor was written as 8 / Glsb.
     - minor
     - Ru = 1 / (4 Glsb), 1.05 Mohm.
     - trim_map rows
     - yes

Findings of the second review
-----------------------------

These cases were found by reading the plan and the specification. Each
held for the plan, and each was run on the first-cut schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Made
   * - S1
     - With OUT on W, a 2 pF load adds G2 CL to the damping term, so Q
       falls to 0.89 at nominal and 0.876 at fast, and Q follows the user's
       load.
     - blocks q
     - OUT is driven by a third follower on Z whose shunt current is copied
       nowhere. W stays internal.
     - core_ac prints Q with OUT open and with 2 pF; own rows core_q,
       core_q_open and core_q_load_shift (-0.04 to -0.08 %)
     - yes
   * - S2
     - Mirror and copy devices of 15 um lag about 8.7 deg at f0, which
       raises Q to about 1.18.
     - blocks q
     - MIM lead capacitors from X and W to VCM cancel the lag at f0; they
       are part of the follower loads in follower_loop.
     - q row; core_q; follower_pm
     - yes
   * - S3
     - VCM had no load limit. A buffer stabilised for the filter alone rings
       with a user's decoupling capacitor while follower_pm still passes.
     - blocks follower_pm in use
     - The largest load on VCM, 10 pF and 2 uA with no decoupling beyond
       it, is stated in the port table, every chain bench carries it, and
       follower_loop runs the VCM loop with and without it.
     - follower_pm
     - yes; 41.8 deg with the load on the first circuit, 75.3 deg at
       worst on the second revision

Findings of the review of the second revision
---------------------------------------------

The second revision doubles the filter's conductance and capacitance, raises
VCM and degenerates every device whose current reaches Z or Y. Its four
findings were run on the revised schematic; the figures are in
doc/design_notes.md and doc/crossings.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Made
   * - T1
     - After trim at slow the X shunt and its Z copy peak at 15.4 uA and the
       W shunt and its Y copy at 12.7 uA, and source drops sized at rest put
       both pairs in triode at the troughs.
     - blocks thd
     - Shunts and copies run at 2 uA a square (60/15 at 8 uA) with equal
       6.9 kohm source resistors, sized at the peak currents with 50 mV of
       saturation margin at slow_hot.
     - thd at slow_cold and slow_hot; crossings; noise device table
     - yes; -57.0 and -52.8 dBc, crossings met
   * - T2
     - A VCM of five implant-offset steps spreads 65 mV and is lowest at
       slow_hot, where the troughs are tightest.
     - costs margin
     - VCM is an implant-offset step plus PTAT steps, so it rises with
       temperature; the own vcm_level row follows that law.
     - vcm_level at every corner; thd; crossings
     - yes; 0.529 to 0.577 V
   * - T3
     - The VCM buffer must source the G2 and C2 returns and the port current,
       and a Miller loop that holds 45 deg over 8.6 to 18.6 pF leaves VCM at
       400 ohm.
     - blocks follower_pm
     - The buffer's shunt idles at 16 uA, and its loop is compensated for
       8.6 to 18.6 pF with -2 to +2 uA at the port.
     - follower_loop with 0 and 10 pF and with +2 and -2 uA, at every
       corner; power
     - yes; 75.3 deg at worst, 207.7 uW
   * - T4
     - The raised VCM leaves M1 of the W follower 45 mV of Vds at the W peak
       at ff, 70 C, 1.62 V, and the Y mirror's cascode 15 to 40 mV at
       slow_cold.
     - costs margin at fast
     - The level shift is 0.3 V, the Y mirror runs at low density, and the
       copy cascodes are twins of the follower input device driven from Y
       and Z, so the copy drains follow X and W at every corner.
     - crossing at ff, 70 C, 1.62 V; thd; follower_loop at fast
     - yes; -49.7 dBc at the crossing

Findings of the review of the third revision
--------------------------------------------

The third revision compensates the array units' temperature coefficient,
adds the ambient-light cancellation (ALC) loop and draws the rest of the
macro. The compensated units, the ALC and the rest of the macro are built.
The runs of U1 to U3 are from `signoff run signoff/hoappg.toml` on 9d4725e,
outside CI, with the front end from its schematics, and `make dc-range`;
the CI run of b6ed636, on the drawn front end, met the same rows.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Made
   * - U1
     - With TIA_OUT held at VREF, G3 and G2 carry no DC and the X shunt and
       Z copy fall to 3.3 uA at the signal peak: -42.3 dBc at slow_cold.
     - blocks the THD budget
     - The ALC holds TIA_OUT at IN, which the TIA holds at VREF, plus 1 uA
       across a replica of Rf.
     - thd with the ALC on; THD with a photocurrent that never goes below
       zero; `make dc-range` to 10 uA; crossings
     - yes; thd -52.3 and -51.0 dBc, thd_physical (2.0 uA of DC) -52.4
       and -51.0 dBc, thd_top (10 uA) -52.7 and -51.2 dBc at slow_cold and
       slow_hot (chain, extracted core, after trim); doc/dc_range.md
   * - U2
     - The ALC's high-pass breaks the model's TIA fit (Cf fits negative) and
       reads tia_bw's reference 1 to 7 dB low.
     - blocks model_f0, hides a tia_bw miss
     - The fit and tia_loop hold the ALC's gate; its unity-gain frequency is
       fitted on its own.
     - model at four corners; tia_loop with the ALC on
     - yes; Cf fits at 0.93 to 1.14 pF and model_f0 at -0.28 to +0.01 %
       (1.03 pF and -0.23 % at tt before the ALC); tia_bw 1.56 MHz at
       slow_hot with the gate held by 1 F to VDD in tia_loop. Holding the
       gate was not enough at first: the ALC's pairs coupled TIA_OUT into
       VREF and the fit took 0.24 pF more of Cf until they compared with IN
       (doc/design_notes.md)
   * - U3
     - The integrator slews at about 0.33 V/ms, so a 0 to 10 uA step takes 1.7
       to 3 ms, and stepping down the source's 10 uA exceeds the TIA's 9 uA
       sink.
     - blocks ALC settling, function
     - Integrator capacitor on VDD, a slew path that does not scale with
       gm, and a TIA sink of 14 uA or more.
     - ALC step bench; tone with TIA_OUT printed; power
     - yes; TIA_OUT within 25 mV in 0.20 to 0.48 ms after 0 to 10 uA and
       back (alc_step), within 25 mV of its level 365 to 614 us after the
       supply ramp (tone), both from the CI run of 30059d5; power 225.6 uW
       at tt. With a 1.2 uA standing
       sink a source driven off sat inside the slew path's dead zone; the
       sink is 1.6 uA (doc/design_notes.md)
   * - U4
     - Units sized from drawn widths are 621 kohm, not 525, so f0 falls 15 %
       and the slow corners run out of trim. At res high x = 1/2 moves f0
       +4.4 % at 70 C, over the +-4 % budget, and the longer poly does not
       fit the area.
     - blocks the trim range at slow, costs area
     - Units sized from the cards' effective widths, 32.05 um of
       res_xhigh_po and 289.25 um of res_high_po (x = 0.45), and the
       capacitor array over the resistor row.
     - trim_map spans at the slow corners; f0_kit_tc and gain_kit_tc at
       every corner; `make f0-temperature`; bpcore.area_um2
     - yes; spans -30.9 to -31.0 % and +40.9 to +42.3 % (trim_map,
       extraction), f0_kit_tc 97.2 to 103.3 kHz and gain_kit_tc 98.9 to
       101.8 dBohm (model), core 196,406 um2, CI run of 564bd29; the
       whole macro 406,720 um2 against the plan's 250,000 (signoff run
       signoff/macro.toml, CI run of b6ed636), so the area does not close
   * - U minor
     - The noise bench injected 4kT G for the whole unit, while ngspice
       already gives the res_high_po piece its own noise (about 0.07
       pA/rtHz counted twice).
     - minor
     - The injection covers the res_xhigh_po share alone; the bench prints
       the high_po pieces' share from .noise against 4kT G of their share
       and fails when they differ by more than 20 %.
     - noise at every corner
     - yes; 0.368 against 0.368 pA/rtHz at slow_hot, input noise 1.56
       pA/rtHz (noise, extraction, CI run of 564bd29)

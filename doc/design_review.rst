Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand. A second review of the plan added two cases (S1, S2), which we checked with the shortest simulation that shows them. Each line gives the failing case, its severity, what we did, and the test or run that covers it. The runs named here are rows of ``signoff run signoff/aldex.toml`` unless the line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Single-ended drive puts signal on one side of stage 1 only. With the cross-feedback alone making the other side, the outputs differ by the loop gain, 6 dB at a loop gain of 0.5.
     - Stage 2 is a degenerated PMOS pair on a tail current source, so its common mode is rejected and the cross-feedback only trims. In simulation the tail's output resistance is only a few kOhm at 0.2 to 0.5 V across it, and its common-mode leak partly cancels the unbalance that the cross-feedback resistors add. The balance therefore rests on that ratio, which a change of the feedback resistor upsets (1 kOhm gives 0.7 dB).
     - balun_gain_imbalance_10m, balun_gain_imbalance_50m, balun_phase_error_10m, balun_phase_error_50m, at both input common modes and every corner
   * - R2
     - serious
     - The core bias did not close: 0.75 mA in a 20/0.5 um triode device needs about 0.45 V of overdrive, so the IF gates would sit near 1.0 V.
     - Lower devices are 64/0.5 um nfet_01v8_lvt, 0.5 mA a cell, with the IF gate bias VIFB set by a replica dual-gate cell at 0.80 to 0.88 V over the corners. The balun gain counts the cross-feedback boost.
     - core_triode_bias, core_saturation_bias, function_tt, conversion_gain, input_p1db
   * - R3
     - serious
     - At 0.35 V input common mode stage 1 loses current and a pull-down-only output cannot hold the core's bias.
     - The tail absorbs the input common mode, and a common-mode loop moves the tail current in both directions against VIFB. The output common mode no longer follows the input, but the balun gain still does (3.7 at 0.25 V to 4.6 at 0.35 V at tt), so the conversion gain moves by about 1.4 dB each way.
     - conversion_gain, input_p1db, core_triode_cycle at 0.25 and 0.35 V; cmfb_phase_margin
   * - R4
     - serious
     - The chain as planned landed at +7 to +12 dB at tt, which leaves too little LO isolation for the offset budget.
     - A gain plan per stage (README). The chain is near +1 dB at tt and at most +5.5 dB at ff_cold.
     - function_tt, conversion_gain, lo_isolation
   * - R5
     - serious
     - Mobility at 85 C and the MIM corners spread the gain by 11 to 14 dB against a 7 dB window.
     - Tanks are de-Qed (primary near Q 5, LO tanks near Q 4). The LO and RF buffers take their current from a reference that follows the core's overdrive, so the LO swing rises where mobility falls.
     - conversion_gain at every corner; primary_detune; the crossings run of `make crossings` (notes, Crossings)
   * - R6
     - serious
     - The offset budget left out the resistor pairs, which alone gave about 10 mV in the worst sample.
     - Tables of every matched pair of the balun and of the core, with sensitivity and sigma, are in those block files. Two balun lines are above the 1.5 mV line budget (stage 1 loads 1.95 mV, PMOS pair 1.81 mV). The balun totals 3.2 mV sigma against 5.5 mV, and the core adds 1.9 mV as an equivalent IF-gate offset. The least isolation over the 128 samples is 32.5 dB.
     - lo_isolation, 16 fixed-seed samples at every corner and both input common modes
   * - R7
     - serious
     - With PD asserted, the balun's resistive loads and cross-feedback leave a path of about 3 mA from VDD to VSS.
     - A PMOS header in the balun's supply, opened by PD and counted in the headroom.
     - power_down_current, with IF and LO applied
   * - R8
     - moderate
     - The cross-feedback's common-mode loop never reaches unity, so a phase margin does not exist there, and breaking one resistor at a time reads the square of the loop gain.
     - Both resistors are broken together, with differential and with common-mode injection, and the figure is the margin of the largest loop gain. The common-mode loop, which has a crossover, has its own phase-margin row.
     - balun_dm_loop_margin, balun_cm_loop_margin, cmfb_phase_margin
   * - R9
     - moderate
     - The LO tank could not resonate on the core's gate capacitance alone, so the pair would swing with the supply.
     - About 2 nH with about 2 pF of MIM per side, de-Qed. The swing target is now 0.1 to 0.2 V at the upper gates (see S2).
     - lo_gate_swing, printed by upconv at every corner
   * - R10
     - moderate
     - The primary was counted both as two coupled 2 nH halves and as 4 nH, which put the resonance near 2.0 GHz.
     - Halves of 1.333 nH with k_h = 0.5, each coupled to the secondary with 0.606.
     - primary_resonance_tt, primary_resonance, primary_detune
   * - S1
     - serious
     - No kind analog configuration checks the drawn core and balun, so a layout fault (swapped LO gates, unequal wiring on the balun outputs) would pass CI while the schematic rows stay green.
     - The core and the balun are drawn (layout/). Each has a kind analog configuration with DRC, LVS and its locked row on Magic's extracted netlist on every landing, and the whole-circuit benches simulate both blocks extracted, with each device's fingers joined. A planted layout fault (the LO gates of cells C and D exchanged) is caught by the core's row.
     - signoff/aldex_core.toml (conversion_gain_core_extracted, faults core_lo_gates_swapped and core_lo_gates_swapped_layout), signoff/if_balun.toml (balun_phase_error_50m_extracted), and every row of signoff/aldex.toml
   * - S2
     - serious
     - The planned LO swing of 0.35 to 0.5 V takes the lower core devices out of triode near the LO peak, which a bias-point check does not see. A scratch bench of the core and bias block (not committed) showed it: with the first bias (82 mV on the middle node) and 0.2 V peak on the upper gates, the least VDSAT minus VDS over the cycle was -14 mV at tt and -90 mV at ss_cold.
     - The middle node was lowered to about 55 mV, the lower devices moved to the low-threshold nfet for more overdrive, and the LO swing at the upper gates was cut to 0.1 to 0.15 V. The triode margin is now taken as the least over the LO cycle with LO and IF applied.
     - core_triode_cycle (least over the LO cycle, every corner, both input common modes), lo_gate_swing

Review of the first whole circuit
---------------------------------

The first whole circuit, with every block as transistors, was reviewed in the same way, from its netlists, benches and a clean sign-off run. Each finding keeps its identifier here, with what we changed and the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - serious
     - The transformer primary had Q 12 as a winding, because each half was given the series resistance for Q 8 on its own. At Q 8 the gain at ss_hot, 0.25 V fell to -5.75 dB.
     - Each half now has 3.83 ohm, so the 4 nH winding has 7.66 ohm. The secondary and every spiral were already Q 8 in the mode in which each is used.
     - primary_q, secondary_q (xfmr, a winding driven alone with the other open)
   * - L2
     - serious
     - No gain margin at the hot corner or at the top of the band.
     - The primary's de-Q resistor went from 490 ohm to 1.8 kOhm, so the loaded Q is near 7 instead of 4, and the tuning MIM was reset for 2.45 GHz at tt. With the balun's higher and flatter gain (L4) the de-Q came back to 650 ohm, so the loaded Q is near 5. The tank stays centred, because tuning it high to favour the cap-high corners gained only 0.5 dB and detuned ff_cold by 2.35 dB. The weaker sideband at ss_hot, 0.25 V is -1.46 dB at 2.44 GHz and -2.51 dB at 2.4735 GHz with the core and balun extracted (upconv).
     - conversion_gain, conversion_gain_band (LO at 2.410 and 2.4735 GHz), primary_detune
   * - L3
     - serious
     - The bias replicas were single small fingers, so their mismatch spread the gain by about 1 dB sigma and took some ss_cold samples out of triode.
     - The replica stack uses many core-density fingers, and a loop of a matched common-gate pair sets the middle node against a resistor drop, in place of two small VGS subtracted. The triode margin's sigma fell from 26 to 5.4 mV at ss_cold. The gain's sigma at ss_hot reads 0.304 dB from the row's 16 samples and 0.50 dB from 48, against the 0.3 dB target, so that row is listed as unmet with three attempts recorded.
     - conversion_gain_mismatch, conversion_gain_mismatch_sigma (ss_hot), core_triode_mismatch (ss_cold), 16 samples each
   * - L4
     - serious
     - The balun's even-order distortion made an LO tone and LO +/- 2 IF spurs that the isolation bench, run with the IF at rest, could not see.
     - lo_leak now applies the -25 dBm IF and reads the LO tone over one whole IF period. Stage 1's gates now follow the input common mode through a replica, so with single-ended drive both input devices carry the signal in antiphase and their second-order products stay common mode. The spur went from 27 to 34 dB under the sideband to 46 to 49 dB.
     - lo_isolation (with the IF applied), spur_2if
   * - L5
     - moderate
     - Headroom was checked at -25 dBm only.
     - p1db prints the core's least triode margin over one IF period and stage 1's least current at -15 dBm. The margin is negative (-120.5 mV at ss_cold, 0.35 V), so the row is listed in the pending file with its figure, after three attempts in the bias block (notes).
     - core_triode_m15, stage1_current_m15
   * - L6
     - moderate
     - The core's inner RF nets carried no wire-load estimate.
     - The core and the balun are drawn in Magic and pass DRC and LVS. Every whole-circuit row runs on the extracted core and balun, Magic's netlists with each device's fingers joined (every wiring capacitor kept), and the tuning MIM was reset after extraction. Each block's locked row runs on Magic's netlist as extracted, finger by finger, in its own configuration.
     - conversion_gain_core_extracted, balun_phase_error_50m_extracted, and every row of the whole circuit with the drawn blocks extracted
   * - L7
     - moderate
     - Start-up was shown only from PD high, and the balun's cross-feedback can latch while stage 1 is starved.
     - A supply ramp from 0 V over 1 us with PD low, starting from 0 V on every node. The gain settles within 1 dB at most 103 ns after the supply reaches 1.71 V (ff_cold; supply_ramp).
     - supply_startup
   * - L8
     - moderate
     - The balun's common-mode loop had only a stability row of the project's own.
     - Its phase margin is a locked row, and the project's own row was removed.
     - balun_cm_loop_phase_margin

Review of the finished single mixer
-----------------------------------

The single mixer as first signed off with its core and balun extracted was reviewed again, from its netlists, benches, extracted netlists, layout scripts and the stored waveforms of a clean-clone sign-off run. Each finding keeps its identifier. The figures after each fix are from the clean-clone CI run named in the README's results, core and balun extracted, the other blocks schematic, unless a line names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - serious
     - The gain-sigma row ran at ss_hot only, where the spread is least (0.456 dB at ss_cold against 0.304 dB at ss_hot, 16 samples), and the RF buffer's bias replica was one 5/0.15 um finger.
     - The RF buffer's replica is sixteen amplifier fingers at the amplifier's density, the LO buffer's tail reference eight fingers at L = 1 um, the balun's common-gate replica eight fingers (its taps at 125 ohm, so that IFCM still sits 25 mV above the pins), and the bias block's middle-node pair four times larger. A scratch split traced the largest share to the balun's stage 1 current, which the bleeds pass on to its loads. The row now runs at every corner and both common modes: 0.18 to 0.23 dB over the corners and common modes, most at ss_cold, 0.35 V. 48 samples at ss_cold, 0.35 V give 0.273 dB (notes, "Gain plan and headroom").
     - conversion_gain_mismatch_sigma (16 samples, every corner, both common modes); the 48-sample run in the notes
   * - M2
     - serious
     - The gain ran from -2.51 to +10.05 dB over the corners and the band, 12.6 dB, and the least isolation and P1dB sat at ff_cold.
     - The LO tanks are tuned near 2.57 GHz at tt, above the band. The MIM-high corners are also the slow ones, whose core converts least, and they land nearer the tank's peak than the fast MIM-low corner, so the LO swing rises where the core's conversion falls (0.17 V at ss_hot, 0.11 V at ff_cold). With less balun gain, a larger RF buffer and a lower middle-node target, the weaker sideband runs from -3.68 to +5.39 dB over the corners, both common modes and the band's ends. p1db takes the LO frequency, and input_p1db_band runs it at 2.410 and 2.4735 GHz. The least isolation sample is 27.9 (ff_cold, 0.35 V, sample 16), above the specification's 25 dB but short of the 35 dB the review aimed at, because the RF buffer now amplifies the core's own LO imbalance by 3.4 dB more dB.
     - conversion_gain, conversion_gain_band, conversion_gain_max, conversion_gain_max_band, input_p1db_band, lo_isolation
   * - M3
     - serious
     - The three-point fit printed an extrapolation 16 dB past the sweep as a measured compression point.
     - The fit reports the sweep's top level as a bound unless the gain at the top level has dropped from its peak and the fitted point lies within 3 dB of the sweep. Every corner now reports the bound, -10 dBm.
     - tests/test_compression.py (the tt points 4.34, 4.70 and 4.41 dB give a bound); input_p1db, input_p1db_band
   * - M4
     - serious
     - At -15 dBm the lower core devices left triode at three corners (-120.5 mV at ss_cold), because each IF gate swung about 0.175 V against about 0.2 V of overdrive.
     - The balun's degeneration went from 11 to 47 ohm and its gain from 5.7 to about 3.1, the middle-node target now follows temperature (26 to 28 mV at the cold corners, 37 mV at ss_hot, 35 mV at every corner before) and the replica takes 0.85 mA, not 0.75 mA, which gives the lower devices more overdrive at the cold corners. The RF buffer takes up the gain. core_triode_m15 is met at every corner and both common modes, least 34.5 mV.
     - core_triode_m15, core_triode_cycle, core_triode_mismatch
   * - M5
     - moderate
     - The model referred the core's own noise to the IF input through the chain's gain, about 10 dB high, and printed no split by source.
     - The model bench prints the floor split into the 50 ohm source, the balun, the core and the transformer with the RF buffer. Only the source and the balun go through the IF path. The core's own noise comes from ``.noise`` at 20 frozen LO phases, and a seeded transient of the core (``make noise-check``) agrees with it within 0.5 dB at tt (notes, "Behavioural model").
     - output_noise_floor (stretch) with its split, the datasheet's model table
   * - M6
     - moderate
     - The bias block's middle-node loop had no stability row.
     - bias_loop breaks the loop at the replica's lower gate, a port that the top level joins to VIFB, with every load of VIFB in place, and a copy of the gate taken off by the break. Least phase margin 71.8 (ss_cold) deg.
     - bias_loop_phase_margin (locked)
   * - M7
     - moderate
     - Fed through a bond wire alone, the single mixer misses -6 dB gain at the hot low-supply crossing with passives low. No document named the supply.
     - Datasheet and README: decouple VDD on chip.
     - documents only, not run
   * - minor
     - minor
     - XCT's bottom plate loaded OUTN 7 fF more than OUTP, the LO gates coupled unevenly to the IF and middle nodes (lgp to IFP 1.07 fF against lgn to IFP 0.14 fF), and 551 um2 of the balun's tail diffusion sat on a dummy whose bulk is the tail net.
     - XCT is two anti-parallel halves, the middle-node tracks are ordered so that exchanging cells A with D and B with C maps the wiring onto itself, and VSS tracks lie between the IF and LO tracks. The nominal LO at RFOUT fell from -54.0 to -69.5 dBm at tt (upconv on the layout change alone, notes). The balun's dummy is left as it is: the 551 um2 is a second copy of the tail net's diffusion written onto the dummy, and the real tail drains already carry the schematic's area.
     - lo_isolation, upconv's lo_leak_dbm

Review of the quadrature pair's plan
------------------------------------

The plan for the quadrature pair was read by one reviewer before it was built, by hand and with no simulation. Each finding keeps its identifier. The figures are from ``signoff run signoff/aldex_iq.toml`` on commit f2cc0c5 (2026-12-21, core and balun extracted, the other blocks schematic) unless a line names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - serious
     - The I/Q gain-imbalance budget counted the baluns and cores only. The single mixer's split of its gain spread gives about 0.32 dB between two paths, and with 0.5 deg of phase sigma the worst of 16 samples sits near 28.5 dB against a 35 dB row.
     - The budget is 0.07 dB a path from every block the path owns. The pair's I/Q imbalance was split by block over 48 samples with mismatch in one block at a time, at tt with LO2 at -6 dBm (notes, "Mismatch rows of the pair"). The baluns give 0.131 dB of the 0.151 dB I against Q (0.10 dB a path), the cores 0.073 dB, and the divider nearly all of the 0.29 deg of phase imbalance after its clock pairs were doubled (0.39 deg before). The worst of 16 samples at ss_cold is 34.2 dB against 35, and the row is listed in signoff/pending with its three attempts, because the drawn balun is reused as the single mixer leaves it.
     - sideband_suppression_mismatch (16 samples, ss_cold, 0.30 V, LO2 at -6 dBm), unmet; the split in the notes, run alongside the row's first runs
   * - Q2
     - serious
     - Benches run as the single mixer's would cost 118 to 237 CPU minutes against 40.
     - Each bench's cost was taken from one timed run. The up-conversion bench runs 110 ns (10 ns of settling, then one IF period) for every row, because the divider starts balanced and the suppression reads 70.5 dB from a 10 ns start. Mismatch runs at one corner and one common mode, the supply ramp is 150 ns long and runs at its slowest corner only, power-down runs 40 ns, and the divider has its own short bench.
     - the pair configuration's CPU time from a clean clone in the notes ("Simulation speed"): 31.6 CPU minutes, 9 min 43 s wall on the 8 cores
   * - Q3
     - moderate
     - With the slave's direct output as Q the wanted tone falls on the lower sideband, and the obvious repair is the planted fault's crossing.
     - Q is the slave's inverted output, so the Q LO leads the I LO. The phase rows are signed, and sideband_suppression_db is upper over lower, so it turns negative when the sidebands swap.
     - quadrature_phase (90.012 to 90.021 deg), divider_phase_low and divider_phase_high (90.025 to 90.073 deg), sideband_suppression (least 61.9 dB); the planted fault tests/faults/divider_q_crossed.patch fails sideband_suppression_tt
   * - Q4
     - moderate
     - The self-oscillation criterion was ambiguous by a factor of 2 and cannot hold inside a 6 % band against the resistor corners.
     - The free-running frequency is input-referred and must lie above 5.2 GHz at every corner. The range rows are the real test. PD must stay high until LO2 is present, as the README's port table says.
     - divider_free_run (least 5.92 GHz, ss_hot), divider_ratio_low and divider_ratio_high (2.0000 at 4.6 and 5.2 GHz, -6 and +3 dBm, every corner); ``make crossings`` for the crossings (notes)
   * - Q5
     - moderate
     - With an ideal supply the LO2 row passes by construction.
     - Every pair bench feeds VDD through a 1 nH, 0.1 ohm bond wire onto the on-chip net with 100 pF of MIM decoupling (in spice/aldex_iq.spice). Without mismatch the pair's symmetry still holds LO2 at RFOUT near -110 dBm, so LO2 is also judged under mismatch, where it reads 42.5 dB under the wanted sideband at worst.
     - iq_lo2 (least 84.5 dB), iq_lo2_mismatch (least 42.5 dB)

One case was met in building the pair rather than in the review. The plan's carrier row under mismatch asks for the carrier 30 dB under the wanted sideband, but the single mixer's LO-to-RF isolation is measured from the 0 dBm LO input, and its worst sample (27.9 dB) puts the carrier about 3 dB under the single's own sideband at -25 dBm. The pair's two paths gain only about 3 dB on that. The worst of 16 samples reads 15.8 dB, and the core's and the balun's offsets, each alone, keep it under 25 dB (notes, "Quadrature pair"). The row iq_carrier_mismatch is listed in signoff/pending with its records.

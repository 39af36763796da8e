Design notes
============

Each design failure met while building the first cut, with its cause and fix. Runs marked scratch were made with decks that are not committed. The others are benches of ``signoff/aldex.toml``.

Core
----

- **Lower devices saturated by the LO.** The first bias put the middle node at 0.17 V with 0.28 V of overdrive, which left 48 mV to VDSAT at the bias point, because the kit's VDSAT is about 0.8 of the overdrive. Any LO swing took the lower devices into saturation near the peak (scratch core bench, tt). We lowered the middle node, set by the replica's resistor, to 35 mV in the replica (about 55 mV in the core) and cut the LO swing at the upper gates to about 0.15 V peak.
- **Cold corners still saturated.** With the middle node at about 0.1 V and 0.15 V peak on the upper gates, the least margin over the cycle was -13 mV at ss_cold and -2 mV at ff_cold (scratch core bench). The lower middle node above cured it.
- **IF gate bias above the balun's headroom.** With regular nfets the replica set VIFB to 0.92 to 0.98 V. The balun's PMOS pair leaves saturation at the -15 dBm peak above about 0.9 V at ss_cold. The lower devices and the replica's lower device are now nfet_01v8_lvt, and VIFB is 0.80 to 0.88 V (core_op).
- **Core current above the replica ratio.** The core draws about 15 % more than eight times the replica, because the replica's upper device sits at 0.8 V of VDS and the core's at 1.7 V, and DIBL at L = 0.15 um is large. We accept it; it costs 0.3 mA.

Gain over corners
-----------------

- **9 dB of spread with fixed currents.** With every block on a copy of IBIAS, the chain ran from -13.1 dB at ss_hot to -3.9 dB at ff_cold at 0.3 V input common mode (scratch chain bench). The core's conversion gain alone moved by a factor of 2.4 between ss_cold and ss_hot, which is mobility.
- **A constant-gm reference made it worse.** A beta-multiplier reference for the LO and RF buffers lost current at the resistor-high corners, and ss_hot fell to -14.9 dB (scratch chain bench). It was removed, and its start-up circuit with it.
- **Fix.** The LO and RF buffers now take their current from the drop of the core replica's gate voltage across a wide lvt device and a res_high_po, which follows the lower devices' overdrive and so 1/k. The LO tank de-Q is the same resistor type, so the resistor corner cancels in the swing. The RF buffer gain went from 0.69 to 1.67. The chain now runs from -4.8 dB (ss_hot, 0.25 V) to +5.5 dB (ff_cold, 0.35 V) in upconv.
- **Primary detuned by the RF buffer.** Growing the RF buffer's input device loaded the secondary and moved the primary resonance from 2.44 to 2.29 GHz (xfmr). The tuning MIM went from 21.85 to 20.1 um.

IF balun
--------

- **Stage 1 gain too high.** Resistor loads that drop 1 V gave stage 1 a gain of 15 to 20, which a degenerated pair on a tail cannot attenuate in the 1.71 V stack. The loads are diode-connected pfets, so stage 1 has a gain near 0.8 and stage 2 makes the gain.
- **Common-gate current followed the resistor corner.** With its level from IREF times a resistor, stage 1 ran from 0.47 to 1.7 mA, return loss fell to 6.5 dB and the gain expanded 5.7 dB at -15 dBm (ff_cold, 0.35 V). The replica's source now sits on a divider from the switched supply.
- **Slow wake-up with a latched state.** The common-gate bias node had 4 pF charged from 10 uA, so stage 1 stayed off for about 330 ns after PD fell. With a DC input step the outputs split to 0.22 and 1.46 V for about 150 ns before recovering, and the wake-up took 706 ns at tt (power_down). The cap is now 1 pF, the split is gone, the wake-up takes 329 to 366 ns over the corners (power_down), and the balance rows still pass (balun_ac).

- **Replica current through the common-mode taps.** XMREPCG was redrawn as eight 6.5/0.5 um fingers and XMREFCG as eight copies of XMREF, so that the replica keeps its current density at a third of its threshold spread. Its 0.38 mA then leaves through XRTAPP and XRTAPN and lifts IFCM 0.19 V above the pins, where 50 uA lifted it 25 mV. XM1P and XM1N carry 4.95 mA in place of 1.59 mA, and XM1P sits at 0.27 V of VDS against 0.28 V of VDSAT (tt, 0.25 V, scratch operating point on the schematic). The gain's sigma under mismatch fell, but only because the gain itself fell by 7 dB. The layout passes DRC and LVS, but the balun's own locked row fails at ss_hot (21.6 deg at 0.25 V and 18.0 deg at 0.35 V, `signoff run signoff/if_balun.toml` at commit a398198, extracted). The runs below were made with `signoff sim signoff/aldex.toml` on 2026-12-21, with the core and balun extracted and joined, at commit 71e47e7 (before) and a398198 (after):

  .. list-table::
     :header-rows: 1

     * - Figure
       - Run
       - Before
       - After
     * - Gain under mismatch, 16 samples
       - lo_leak, ss_cold, 0.35 V
       - -0.42 to 1.06 dB
       - -7.03 to -6.50 dB
     * - Sigma of that gain
       - lo_leak, ss_cold, 0.35 V
       - 0.389 dB
       - 0.182 dB
     * - Conversion gain
       - upconv, tt, 0.25 V, 2.44 GHz
       - -0.98 dB
       - -11.06 dB
     * - Supply current and power
       - upconv, tt, 0.25 V, 2.44 GHz
       - 19.57 mA, 35.2 mW
       - 26.90 mA, 48.4 mW
     * - Balun gain at 10 MHz (0.25 and 0.35 V)
       - balun_ac, tt
       - 3.21, 3.25
       - 1.17, 1.24
     * - Return loss (0.25 and 0.35 V)
       - balun_ac, tt
       - 23.9, 24.3 dB
       - 15.7, 15.3 dB
     * - Imbalance and phase error at 50 MHz, 0.25 V
       - balun_ac, tt
       - -0.06 dB, -1.91 deg
       - -0.53 dB, 0.71 deg

- **Taps scaled with the replica current (scratch, not kept).** Taps of 125 ohm (res_high_po_5p73, 1.16 um long) keep the lift at 25 mV with the eight-finger replica. On the schematic at tt, 0.25 V, stage 1 returns to 1.63 mA and the return loss to 25.7 dB (25.0 dB before), and the supply current rises by 0.43 mA (core_op). The balun's gain falls from 3.25 to 2.92, because the taps now load the pins against each other. With 16 samples at ss_cold, 0.35 V the gain's sigma is 0.294 dB against 0.387 dB before, with the gain about 1.2 dB lower (lo_leak). These runs used `signoff sim ... --schematic` on 2026-12-21, on commit a398198 with the taps changed in the working tree, and 71e47e7 for the figures before. The taps were kept at 1 k because they lie outside the replica change.

LO and RF buffers
-----------------

- **LO bias out of range.** Stacking the gate-bias replica on the tail's reference diode put IREF near 1.7 V, which the bias block's pfet mirror cannot supply. The replica has its own pfet mirror (0.1 mA).
- **LO ringing.** A de-Q resistor across the tank left a 0.12 V ring at the sixth LO harmonic on the core's gates. The de-Q is one resistor a side to VDD.
- **Output match.** The RF drain spiral is 7 nH, not the 4 nH first placed in the top level, for the match to 50 ohm.

Repairs after the review of the first whole circuit
----------------------------------------------------

- **Gain lost to the primary's Q.** With each primary half given 3.83 ohm, so that the winding is Q 8, the weaker sideband at ss_hot, 0.25 V fell from -4.77 to -5.75 dB, and the top of the band to -6.68 dB (upconv, schematic). The primary's de-Q resistor had halved the tank's impedance on top of that. Removing it gave +5.5 dB at ss_hot but +9.4 dB at ff_cold, 0.35 V, which leaves too little isolation, and it took the primary's MIM-corner detuning to 2.5 dB.
- **Tuning the primary above the band.** Tuning the primary 1.5 % high, so that the cap-high corners sit nearer the band, gained only 0.5 dB at ss_hot and pushed ff_cold's detuning past the project's 1.5 dB row (primary_detune, 2.35 dB). The tank is centred again (2.45 GHz at tt).
- **Stage 1 made the even-order distortion.** At ss_cold, 0.35 V, with the LO at rest, the IFP pin carried HD2 at -37 dBc and the IF gates -27 dBc with 4.6 mV of rectified DC (scratch deck), so stage 1 made it: the diode load's curvature added to the input device's. The common-gate gates now follow the input common mode through a replica whose source sits on the pins' midpoint. With single-ended drive both input devices then carry the signal in antiphase, and their second-order products stay common mode. The LO +/- 2 IF spur went from 26.6 to 34.2 dB under the sideband to 45.9 to 49.4 dB (upconv, schematic).
- **Input match with gates that track.** The input devices add no common-mode conductance once their gates follow the input, so the 215 ohm DC paths left a return loss of 9.8 to 14 dB (balun_ac). The DC paths are now 80 ohm a side (five 400 ohm strips, for matching). The pins now take 1.2 to 1.5 mA of DC current from the driver.
- **Replica unbalance from body effect.** A 10 uA replica with a 1 pF capacitor on its gate left the two stage 1 currents unequal and HD2 near -39 dBc, because the driven source moves against the substrate. A 50 uA replica with no capacitor follows the IF and brought HD2 to about -48 dBc.
- **Stage 2 lost gain with a smaller load.** A narrower stage 1 load (2 x 400/0.6 um) dropped the stage 1 output to 0.61 V at ss_hot, the PMOS pair's output conductance doubled, and stage 2's gain fell from 4.8 to 3.8. The load keeps its area, and a bleed pair supplies 0.6 mA of the stage 1 current.
- **Headroom at -15 dBm.** With 100 ohm DC paths XM1N kept only 45 mV of saturation margin at the -15 dBm peak (ss_cold, 1.71 V, 0.35 V, scratch deck). At 80 ohm it keeps 71 mV.
- **The balun's gain no longer follows the input common mode** (5.5 to 6.2 over the corners, within 0.1 dB between 0.25 and 0.35 V). With the extra balun gain the primary's de-Q went back down to 650 ohm, which puts the weaker sideband at -1.3 dB at ss_hot and 8.3 dB at ff_cold (upconv, schematic, before the bias repairs and the layout).

Gain spread from mismatch (three attempts)
-------------------------------------------

These attempts were made on the circuit before the gain plan of "Gain plan and headroom" below, where the row is now met.

- **First circuit.** Single small replica fingers. lo_leak with 16 samples at tt gave a gain sigma of 0.82 dB (0.25 V) and 0.90 dB (0.35 V), and a triode-margin sigma of 26 mV (schematic).
- **Replicas from many core fingers.** The replica stack became 16 fingers of each core device at the core's density, with XVU a whole core upper device and the mirrors long. The middle-node target was still XVU's VGS less the upper replica's, so at ss_cold, 0.35 V the least triode margin was 2.1 mV with 8 mV sigma, 6.6 mV of it from XVU alone (scratch runs with signoff's .spiceinit, 16 samples, schematic). Replicas drawn as single wide devices also moved the core current by -1.7 % at ss_cold and +7 % at ff_cold, because the kit scales the corner shift by total width, so the replicas are m copies of one finger.
- **Middle-node loop.** A matched common-gate pair sets the replica's middle node against a resistor drop, so no reference subtracts two small VGS, and the replicas are 15 and 16 core fingers. lo_leak with 16 samples gives a gain sigma of 0.63 dB at ss_hot and 0.90 dB at ss_cold, and the triode margin's sigma fell to 5.4 mV, least 6.5 mV at ss_cold (core extracted, balun schematic). With mismatch kept in one block at a time (ss_hot, 0.25 V, 48 samples, schematic) the gain's sigma splits as bias 0.09 dB, core 0.05, balun 0.15, LO buffer 0.16 and RF buffer 0.42, 0.49 dB in all. The RF buffer's bias replica, a single 5/0.15 um finger, dominates. A scratch run with eight times its area brought the total to about 0.29 dB, so that is the next change.
- **With the core and balun extracted and joined** (`signoff run signoff/aldex.toml` in the working tree, 2026-12-21 02:17), the row's 16 samples give 0.303 dB (0.25 V) and 0.304 dB (0.35 V) at ss_hot, just over the target. That is a low draw, not a repair: 48 samples of the same netlists at ss_hot, 0.25 V (`signoff sim ... lo_leak --corner ss_hot --samples 48`, same tree) give 0.50 dB, as the split above predicts. The row stays listed; the RF buffer's replica is still the change to make once the whole specification is built.

Core triode margin at -15 dBm (three attempts)
----------------------------------------------

These attempts were made on the circuit before the gain plan of "Gain plan and headroom" below, which meets the row. At the -15 dBm IF level each IF gate swung about 0.175 V peak, while the lower core devices have only about 0.2 V of overdrive at ss_cold. Near the IF trough a lower device nearly cuts off, the upper device's VGS falls, and the middle node rises toward VLOB less the upper threshold, plus the LO peak, so the lower device leaves triode. core_triode_m15 reads -120.5 mV at ss_cold, 0.35 V, -86.6 mV at ff_cold and -28.1 mV at tt; input_p1db still holds (least -13.6 dBm). The core and balun are drawn, so the attempts changed only the bias block. Each was run with `signoff sim` (p1db, core_op and upconv, core and balun extracted, no mismatch samples) in a separate working tree on 2026-12-21, and none was kept:

- **More replica current.** XP3 from 15 to 23 copies (0.75 to 1.15 mA into the replica stack) raises VIFB to 0.927 V at ss_cold. The margin rose to -60.0 mV at ss_cold, 0.35 V, about 60 mV for each 0.1 V of VIFB, and the core took 2.94 mA.
- **Lower middle-node target.** XRM at L = 2.4 um (about 20 mV target, not 35 mV), XP3 at 16 copies. The margin was positive at every corner (least 9.3 mV at ss_cold, 0.35 V), but VIFB rose to 1.16 V at ss_hot, where the balun's output common mode stops following it at about 1.11 V, the core sat 392 mV deep in triode, and conversion_gain_band fell to -6.99 dB at 2.4735 GHz (ss_hot, 0.25 V), under the -6 dB limit.
- **Middle-node target that rises with temperature.** XCA twice XCB's width, so their VGS difference grows with temperature, with XRM near 5 mV and XP3 at 23 copies. ss_hot recovered (gain -2.00 dB, band -3.04 dB, every upconv row met) and ss_cold held by 4.0 mV, but ff_cold fell to -49.2 mV, because 3.56 mA there raises the upper overdrive and with it the middle node.

The bias alone cannot hold this margin with room for mismatch: the balun's output common mode tops out near 1.04 V at ss_cold and 1.11 V at ss_hot, and a bias deep enough for the cold trough is too deep at hot. A robust fix lies in the drawn blocks: about 3 dB less balun gain (smaller swing per gate) with the RF buffer taking up the gain, more common-mode headroom at the balun's output, narrower or longer lower devices (more overdrive at the same current), or wider upper devices (a smaller rise of the middle node). The row stays listed with its figure.

Repairs after the review of the finished single mixer
------------------------------------------------------

- **The compression fit reported an extrapolation as a measurement.** At tt, 0.35 V the gain rises from 4.45 dB at -25 dBm to 4.83 dB at -15 dBm and falls to 4.50 dB at -10 dBm (p1db). The fit of G0 + 20 log10(1 - c p) to those three points puts the 1 dB point at +3.3 dBm, 13 dB past the sweep, and printed it as measured. The fit now gives the sweep's top level as a lower bound (ip1db_bound = 1) unless the gain at the top level is below its peak and the fitted point lies at most 3 dB above the top level. A fitted point below the sweep is still printed, because it is the pessimistic reading. The test that expected a measured point 6 dB past the sweep now expects a bound, and its measured case is 2.9 dB past.
- **The bias loop's break removed its largest load.** Opening the middle-node loop at XRL's gate takes XRL's 0.44 pF of gate capacitance off VIFB, which sets the loop's dominant pole. Without a copy of XRL in its place, a scratch run at tt gave about 37 MHz of unity-gain frequency and 66 deg of phase margin. bias_loop keeps a copy of XRL on VIFB with its channel on VSS, and a scratch deck of the whole circuit opened at the same gate agrees with it within 0.01 dB and 0.1 deg up to 80 MHz. The review's 27.3 dB of loop gain at tt agrees with ours, but its 17.2 MHz and about 82 deg came from a deck of its own, and the difference is not traced.

The bias loop (bias_loop, broken at XRL's gate through 1 MH and 1 F, input common mode 0.3 V) was run with ``signoff sim signoff/aldex.toml bias_loop --corner CORNER -j 1`` at commit 31d0cc0 on 2026-12-21, with the core and balun extracted and joined and the bias block as its schematic. Every run found its operating point without the transient fallback.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain at 1 kHz (dB)
     - Unity-gain frequency (MHz)
     - Phase margin (deg)
   * - tt
     - 27.34
     - 19.37
     - 76.90
   * - ss_cold
     - 32.25
     - 34.88
     - 68.74
   * - ss_hot
     - 26.76
     - 16.57
     - 77.56
   * - ff_cold
     - 28.08
     - 24.38
     - 75.48

Compression over the band at 0.35 V comes from p1db runs made with ``signoff sim signoff/aldex.toml p1db --corner CORNER --at f_lo=F --at if_cm=0.35 -j 1`` at commit 21e96f9 on 2026-12-21, one run per corner and LO frequency, core and balun extracted and joined. A figure marked "at least" is the sweep's top level, given as a bound.

.. list-table::
   :header-rows: 1

   * - Corner
     - LO 2.410 GHz (dBm)
     - LO 2.440 GHz (dBm)
     - LO 2.4735 GHz (dBm)
   * - tt
     - at least -10
     - at least -10
     - at least -10
   * - ss_cold
     - -12.89
     - -12.92
     - -12.94
   * - ss_hot
     - at least -10
     - at least -10
     - at least -10
   * - ff_cold
     - -13.30
     - -13.60
     - -13.83

At ff_cold, 0.25 V gave -13.55 dBm at 2.44 GHz and -13.76 dBm at 2.4735 GHz (same command and commit), 0.06 to 0.07 dB above 0.35 V, so the band's row runs at 0.35 V alone. The core's triode margin at -15 dBm in the same runs was -126.8 to -114.6 mV at ss_cold, -93.8 to -81.6 mV at ff_cold and -29.5 to -25.1 mV at tt over the band, and 62.2 to 76.0 mV at ss_hot.


Gain plan and headroom
----------------------

The review of the finished single mixer asked for the weaker sideband within -4 to +6 dB at every corner, both common modes and the band's ends, for the core's triode margin at -15 dBm, and for the gain's spread from mismatch at every corner. The steps below were run with ``signoff sim signoff/aldex.toml BENCH --corner CORNER`` on 2026-12-21, one bench and corner a run, core and balun extracted and joined, on the working tree of each commit named. Unless a line says otherwise, upconv ran at 0.25 V and 2.44 GHz and p1db at 0.35 V.

- **Where the spread came from.** At 2.44 GHz the core's conversion over its LO swing (primary over IF gates, per volt of LO) was 1.40 at tt, 2.23 at ss_cold, 0.85 at ss_hot and 2.46 at ff_cold, mobility above all, while the overdrive-tracking reference gave about the same LO tail current at ss_hot and ff_cold (1.89 and 1.86 mA), because its resistor, high at the slow corners, cancels the overdrive it tracks. The RF buffer added 2.7 dB between ss_hot and ff_cold, and the MIM corners 1 to 2 dB at each end of the band (baseline runs at 3845ce3).
- **Less balun gain alone.** Degeneration of 18 and 41 ohm (strips of 2 and 6 um, 11 ohm before) cut the balun's gain from 5.65 to 4.89 and 3.49 at tt and raised core_triode_m15 at ss_cold from -120.5 to -92.3 and -37.0 mV, but the spread stayed at 10.4 dB and ss_hot fell to -5.5 dB.
- **LO tanks tuned above the band.** The tank MIM from 22.3 to 21 um took the weaker sideband to -3.8 dB at ss_hot and +3.4 dB at ff_cold, a spread of 7.1 dB at 2.44 GHz, because the MIM-high corners are also the slow ones. The de-Q resistors went from 300 to 410 ohm. 20 um flattened the sign-off corners further (-3.4 to +2.8 dB) but put the MIM-high tank above its peak and cost the crossings more (below), so the tank stays at 21 um, where the LO swing at 2.44 GHz runs from 0.11 V at ff_cold to 0.17 V at ss_hot.
- **A middle-node target that rises with temperature, first too steep.** XCA three times XCB's width with XRM at 200 ohm raised the target to 56 mV at tt (46 mV of the pair's VGS difference, where about 26 mV was expected), the overdrive and with it the LO reference fell, and the lower devices left triode over the LO cycle at ss_cold (-24.5 mV) and ff_cold (-9.0 mV). XCA at 2.5 times took core_triode_m15 at ss_cold to -6.1 mV. XCA at twice XCB's width with 90 ohm in XRM is kept (below).
- **Lower middle-node target, more replica current.** XRM from 700 to 550 ohm (27 mV) and 17 replica copies (0.85 mA) give the lower devices more overdrive where k is high. With the balun's degeneration at 53 ohm this met core_triode_m15 at every corner (least +27.3 mV at ss_cold) with VIFB at 1.046 V at ss_hot, where the balun's output common mode still followed it within 8 mV (core_op). That target follows the resistor corner, so with the passives low it fell to 23.5 mV and VIFB rose to 1.089 V at ff, 85 C and 1.71 V, past the balun's common-mode ceiling (its outputs 53 mV short), and the gain fell to -11.4 dB at that crossing (``make crossings``). XCA at twice XCB's width with 90 ohm in XRM makes the target mostly the pair's VGS difference, which follows temperature instead: 26 to 28 mV at the cold corners, 32 mV at tt and 37 mV at ss_hot (scratch operating point). VIFB is then 0.89 to 0.99 V at the sign-off corners and 0.94 V at that crossing.
- **More RF buffer fingers detuned the primary.** XMAMP from 48 to 60 fingers moved the primary from 2.44 to 2.37 GHz at tt (xfmr), and ss_hot lost 1.7 dB. The tuning MIM went from 19.2 to 18.3 um, then to two halves of 8.5 by 19.2 um with the balanced core layout (2.445 GHz at tt).
- **The balun's 50 MHz phase error grew with the degeneration.** At 53 ohm it read -4.0 deg at ss_hot (-0.8 deg before), inside the 5 deg limit but with little left. The cross-feedback at 1.5 k (2 k before) recentred it to -3.3 deg. At 1.1 k the drawn balun no longer matched its schematic (its ports shorted to the substrate), so 1.5 k was kept. With the common-gate replica below the worst is about -1.2 deg.
- **The mismatch spread.** The scratch bench printed each stage's gain under 16 samples at ss_cold, 0.35 V. The balun's stage 1 gain had 3.2 % sigma, because its current (2.9 % sigma, set by the common-gate replica, a single 6.5/0.5 um finger) moves the diode loads' current by more through the fixed bleeds. An eight-finger replica at eight times the current, first drawn with the 1 k taps, lifted IFCM by 0.2 V and stage 1 to about 5 mA a side (notes, "IF balun"); with 125 ohm taps IFCM sits 25 mV above the pins as before and the balun's gain sigma fell to 1.2 %. The RF buffer's replica went to sixteen fingers (1.9 to 1.5 % at ss_cold), the LO buffer's tail mirror to eight reference fingers and then to L = 1 um at twice the width (LO swing sigma 1.35 to 0.9 %), and the middle-node pair to 400/2 um.
- **48 samples at ss_cold.** ``signoff sim signoff/aldex.toml lo_leak --corner ss_cold --at if_cm=0.35 --samples 48`` on commit b4376b7 (2026-12-21) gives a gain sigma of 0.273 dB, against 0.233 dB from the row's first 16 samples in the clean-clone CI run of 390ec3a, so the 16-sample figure is a low draw by about 0.04 dB. The least isolation of the 48 is 31.3 dB and the least triode margin over the IF period 83.7 mV. The same run on the circuit of 99a2b79 (tank at 20 um, the middle-node target from XRM alone) gave 0.295 dB.
- **Pin current.** With 125 ohm taps the replica's 400 uA enters the pins, and each pin draws 0.5 to 2.0 mA of DC current from its source, more at 0.35 V (scratch operating points at every corner and both common modes on b4376b7), where it drew 1.2 to 1.5 mA before.
- **The RF buffer replica fault lost its catch.** The replica drawn with fingers twice as wide halves the RF buffer's current. With the new gain plan it takes the model's IIP3 at ss_cold, 0.35 V from -2.36 to -4.24 dBm and the gain from 0.22 to -5.12 dB (model bench, commit f6ade16), so the model's IIP3 row no longer catches it. The balun's and the core's expansion set the IIP3 now. Other slips tried in the bias block and the buffers (the RF mirror at one copy in sixteen, a replica stack of 27 copies, the middle-node strips in another order, the overdrive reference at half its resistance, the LO tank tuned to the band, the old LO tail) kept the IIP3 above -7.6 dBm at ss_cold and ff_cold, or stopped the model's staircase from settling. The fault is now aimed at conversion_gain, which it fails at ss_hot (-10.0 dB).
- **Power.** The larger RF buffer and the replicas raise the supply power at tt from 28.5 to 35.3 mW, inside the specification's 40 mW. ff_cold, where no limit applies, reaches about 41.4 mW.

The output noise floor (stretch, -150 dBm/Hz) was not given separate attempts. The flatter gain plan is the one change made for it: the floor from the model is -144.6 dBm/Hz at ff_cold, 0.35 V, -146.7 at tt, -148.6 at ss_cold and -148.1 at ss_hot (clean-clone CI run of 390ec3a). The core's own noise dominates (-146.5 dBm/Hz at ff_cold, -148.3 of it already at RF, from the 650 ohm de-Q resistor and the channels), and the RF buffer now carries the gain that the balun gave up for headroom at -15 dBm, so the floor at tt rose from -148.9 dBm/Hz. Meeting -150 would need that gain back before the core, which the core's triode margin at -15 dBm does not allow, so the row stays a listed stretch row.

Crossings
---------

`make crossings` runs core_op, balun_ac, balun_loop, cmfb_loop, rf_k, xfmr and upconv once, outside CI, at the crossings of the specification's ranges beyond the four sign-off corners: ss at -40 C and at 85 C with the passives low, ff at 85 C and 1.71 V with the passives low, and ff at -40 C and 1.89 V with the passives high, at both input common modes. The last run was made on 2026-12-21 at 02:33 UTC on the final circuit, with the core and balun extracted and joined (`make crossings`, build/crossings). Every block kept working:

- The least conversion gain was -2.55 dB at 2.44 GHz and -3.48 dB at the band's lower end (LO 2.410 GHz), both at ff at 85 C and 1.71 V, 0.25 V, against the -6 dB limit. The LO +/- 2 IF spur was at least 43.2 dB under the sideband, and the sideband balance within 0.33 dB.
- The least core triode margin over the LO cycle was 5.3 mV (ff at -40 C, passives high, 0.35 V), and at the bias point 115 mV. rf_k's least K was 2.44. The balun's phase error stayed within 1.0 deg, its imbalance within 0.11 dB, its loop margins at least 12.7 dB and its common-mode loop's phase margin at least 62.5 deg. The IF return loss was at least 18.1 dB.
- The LO swing at the upper gates reached 0.216 V at ss at 85 C with the passives low (the project's lo_gate_swing row allows 0.2 V). That bound guards the triode margin at the cold corners, and at this hot crossing the triode margin over the cycle still held, so the swing is listed in the pending file with its figure rather than mended.
- primary_resonance_tt printed 2.555 GHz at ss at -40 C with the passives low. That row belongs to tt only, and the MIM-low crossing moves the tank up as primary_resonance (2.28 to 2.6 GHz, met at 2.353 to 2.555 GHz) allows. The primary's detuning was at most 0.82 dB.
- Supply power reached 33.6 mW at ss at 85 C with the passives low; the specification bounds power at tt only.

Layout and extraction
---------------------

- **Primary detuned by the drawn core.** With the core extracted, the primary's resonance fell from 2.45 to 2.38 GHz at tt (xfmr), because the drains and XCT's plates carry about 70 fF of wiring each. XCT went from 20 to 19.2 um a side, which puts it back at 2.45 GHz (extracted core).
- **De-Q resistor too wide for its slot.** At 650 ohm the de-Q resistor was first a 5.73 um strip, which does not fit between the upper groups and the MIM row. It is a 1.41 um strip, 1.75 um long, mostly contact head.
- **Benches could not read the extracted core.** The core's operating-region figures read VDSAT from the schematic's devices (@m.xdut.xcore.xmal...), which the per-finger extracted netlist does not have, so every run failed. The benches now read copies of the devices (benches/probes.spice) driven by the voltages on the nets of the ones they copy. Under mismatch a copy carries its own threshold draw, not the copied device's.
- **Layout fault voided by a lost net name.** With the planted layout fault the layout no longer matches, the extracted middle nodes lose their names, and the probes' controlling nets floated, so the operating point failed and the fault was not caught. The core's layout labels MA to MD (and LGP, LGN) in its top cell.
- **The extracted balun was too slow for the whole circuit.** The balun extracts finger by finger, about 780 devices, and one upconv run with it took more than 10 minutes (against about 35 s on the schematic), so the whole circuit first ran with the balun's schematic. `make extract` now takes Magic's netlist of each drawn block from `signoff extract` and joins each device's fingers (aldex/merge_fingers.py): same model, gate, bulk, length and finger width on the same pair of source/drain nets become one finger with m = n, and mult = n for the kit's mismatch, with ad, as, pd and ps summed on each net and shared over the copies; resistors, MIMs and every wiring capacitor are kept. A first form with W = n w and nf = n simulated under `signoff sim`, but `signoff run` writes nf = 1 in an extracted netlist, which left 1200 um single fingers with no model; m is the multiplier it keeps. The core goes from 70 transistors to 11 and the balun from 733 to 25. signoff/aldex.toml names these netlists as the blocks' extracted netlists, so every whole-circuit row runs on the extracted core and balun. Against Magic's own netlist of the core (balun schematic), the joined core in the nf form moved the tt gain at 0.25 V from 4.413 to 4.403 dB (`signoff sim` upconv at tt, 2026-12-21); the extracted balun then cost 0.10 dB (4.307 dB). The kit's mismatch scales with 1/sqrt(l w mult), so one draw for a joined device has the spread of its fingers' mean.
- **Runs by hand differ from signoff's.** Running a bench's run.sp by hand with ngspice gave 0.58 mA a core cell, where signoff's run of the same file gives 0.51 mA, because signoff's ngspice starts in another compatibility mode. Every figure here is from signoff's runs.

The review of the finished single mixer found three uneven parts of the drawn blocks. The figures in the next five notes come from `signoff sim signoff/aldex.toml upconv --corner CORNER --at if_cm=0.25 --at f_lo=2.44e9 -j 1` and `signoff sim signoff/aldex.toml xfmr --corner CORNER -j 1`, run on 2026-12-21 with the core and balun extracted and joined by `make extract`, at commit 3845ce3 (before) and 4bb111f (after). Capacitances are from Magic's netlists (build/extracted). Runs marked scratch used a copy of a joined netlist with the capacitors or devices named changed.

- **Tuning MIM's bottom plate on one output.** XCT had its bottom plate on OUTN, which then carried 70.1 fF of wiring against OUTP's 63.1 fF (11.3 and 4.7 fF of it to VSS). XCT is now two anti-parallel halves, XCTA and XCTB, each 9.505 by 19.2 um (751.7 fF together against 751.9 fF for the single MIM, at the kit's typical values). They are stacked on the centre line with their via strips on the outer edges, so that each LO cap faces one edge of each half. OUTP now carries 70.5 fF and OUTN 70.7 fF. The two outputs together carry 8.0 fF more, 3.3 fF of it between them, so the primary's resonance fell from 2.4521 to 2.4494 GHz at tt and from 2.3542 to 2.3479 GHz at ss_hot (xfmr). Halves of 9.475 um put tt back at 2.4521 GHz (xfmr on a layout built with that value and not kept). XCT keeps its value here, so that retuning stays a change of its own.
- **LO at RFOUT from uneven coupling.** The LO at RFOUT was -54.0 dBm at tt. Scratch runs that averaged the joined core's coupling capacitors over the circuit's two mirror symmetries (A with C and B with D, A with D and B with C) found the cause. Averaging only the couplings between middle nodes gave -65.3 dBm, only those of the LO gates -58.4 dBm, and all of them -69.5 dBm. The lower row's tracks ran MA MD MB MC, so MB lay beside MD (2.39 fF) while MA lay far from MC (0.52 fF), and the LO pulled cells B and D differently from A and C. The tracks now run MB MA MD MC, an order that the exchange of A with D and B with C turns end for end (MA to MC 0.48 fF, MB to MD 0.50 fF). The upper groups' source tracks share heights between mirrored cells, and VSS tracks lie between the IF gate tracks and the LO tracks (LGP to IFP 1.07 to 0.04 fF, LGN to IFP 0.14 to 0.01 fF). The LO risers keep 3 um from the upper groups, and every gate track has the same ends, so LGP's coupling less LGN's, summed over OUTP, MA and MB and less the same sum over OUTN, MC and MD, fell from 0.77 to 0.14 fF. The LO at RFOUT is now -69.5 dBm at tt and -73.7 dBm at ss_hot (was -57.0 dBm). The extra wiring on the LO gates (74.9 and 74.3 fF, was 71.8 and 70.7 fF) and on the outputs costs 0.036 dB of gain at tt (4.334 to 4.298 dB) and 0.21 dB at ss_hot (-1.463 to -1.677 dB), where the primary's detuning accounts for about 0.09 dB and the LO swing for about 0.08 dB (0.1366 to 0.1354 V).
- **Shield vias against the IF gate tracks.** The first shields lay on the lower ring's long sides, and DRC failed (KLayout m2.2, Magic met2.2), because their via1 pads came within 0.04 um of the IF gate tracks. The shields lie 0.05 um further out.
- **Tail diffusion on a dummy.** The review read the 551 um2 on a stage 2 dummy of the balun (as=551 on a device whose every terminal is TAIL) as tail capacitance that does not simulate. It is a second copy. Magic gives a dummy whose source and drain are one net a source terminal of zero length, and ext2spice writes the whole node's diffusion there. The 551 um2 are the whole node, 76 stripes of 7.25 um2. The tail current sources' drains already carry their 464 um2 to VDDSW, exactly the schematic's, and the other 87 um2 are the dummies' own stripes, in the well that is their own net, where no junction is biased. Moving the copy onto a real net would add 551 um2 of junction that does not exist, so the balun is unchanged. The same copy does simulate in the core, where the upper dummies' bulk is VSS: each output carries 17.95 um2 and 117 um of perimeter besides its drains' own 15.6 um2. With the copies removed from the joined core the primary resonates at 2.4595 GHz, not 2.4494 GHz (scratch xfmr, tt). This is not corrected here.
- **Tail well not extracted.** Magic's rules for the kit extract no junction between an n-well and the substrate, so the stage 2 well (TAIL, 7774 um2 and 393 um of edge) adds 0.56 to 0.62 pF at 1.0 to 1.5 V of reverse bias (the kit's ps2nw diode model) that neither netlist holds. A scratch run with 0.57 pF from TAIL to VSS at ss_cold, 0.25 V moved the 50 MHz imbalance from 0.051 to 0.090 dB, the 50 MHz phase error from -0.76 to -0.88 deg and the common-mode loop's phase margin from 59.2 to 59.0 deg (balun_ac, cmfb_loop).

Simulation speed
----------------

The clean-clone CI run of 2026-12-20 took 47.5 minutes against the 30 that the corners-and-layout issue allows. Each change below was checked against the setting it replaced with `signoff sim` at tt (2026-12-21, core and balun extracted as joined above):

- **Joined fingers** (Layout and extraction): an upconv run fell from about 90 s (Magic's core, balun schematic) to about 65 s with both blocks extracted, eight runs sharing the eight cores.
- **Largest step 1/(40 f_lo), 10.25 ps, in place of 5 ps** (upconv, p1db, lo_leak): gain 4.316 against 4.307 dB, spur 47.45 against 47.44 dB, at 0.25 V. It saved only about 10 %, because the error control, not the largest step, sets most steps.
- **ngspice's default reltol of 1e-3 in place of 1e-4**: at 0.25 V the gain moved by 0.002, 0.013 and 0.014 dB (2.44, 2.41 and 2.4735 GHz), the LO +/- 2 IF spur by up to 0.75 dB (46.8 against 47.6 dB at 2.4735 GHz, 35 dB limit), and in lo_leak with three samples at each common mode the isolation by at most 0.11 dB and the gain by at most 0.015 dB. The transient runs take about 40 % less time.
- **p1db reads one IF period after 10 ns** of settling, as lo_leak does, in place of the second of two periods. From the waveforms of the previous CI run, every corner and level, the gain read from 10, 20, 30 and 100 ns agrees within 0.01 dB.
- **power_down** raises PD for 100 ns, not 200, and ends 700 ns after the edge, not 1 us; the wake-up is 363 to 408 ns (clean-clone run of 8b76883). **supply_ramp** ends 0.5 us after the ramp, not 1 us; the start-up is at most 103 ns. In both, a run too short for the output to settle fails its post script.

With all of these, the clean-clone CI run of commit 8b76883 (2026-12-21, `CI=true bash .ci/run` with an empty HOME, nothing else running) took 13 min 30 s wall and 78.8 min of CPU time on the 8 cores, every configuration included. The model bench (eight runs of about 75 s of CPU each) and its planted fault (eight more) took the clean-clone run of commit e163c3f (2026-12-21) to 14 min 46 s wall; its CPU time was not measured.

One run of each transient bench at tt, 0.35 V, 2.44 GHz, timed with ``time`` around ``signoff sim ... -j 1`` at commit 21e96f9 (2026-12-21, with other jobs on the machine), took 55.0 s of CPU for p1db, 46.6 s for upconv and 31.0 s for lo_leak (``--samples 0``, no mismatch). At the other corners and LO frequencies a p1db run took 51.8 to 64.9 s.

The clean-clone CI run of 2cc401a (2026-12-21, ``CI=true bash .ci/run`` with an empty HOME, nothing else running), after the gain plan of the single mixer's second review, took 13 min 35 s wall and 80.1 min of CPU time (78.6 min user, 1.5 min system) on the 8 cores, every configuration and planted fault included. One run of each costly bench at ss_cold (``signoff sim``, one core, 2026-12-21, on 680b1cb's circuit) took about 32 s of CPU for upconv, 40 s for p1db, 81 s for the model bench, 161 s for supply_ramp and 100 s for power_down, and lo_leak took 11.7 s a sample over 48 samples.

The clean-clone CI run of e678b42 (2026-12-21, ``CI=true bash .ci/run`` with an empty HOME, nothing else running), with the quadrature pair added, took 20 min 16 s wall and 99.4 min of CPU time (97.7 min user, 1.7 min system) on the 8 cores. Every configuration and planted fault is included. ``signoff run signoff/aldex_iq.toml`` alone in that clone, right after, took 9 min 43 s wall and 31.6 min of CPU (31.3 user, 0.3 system). One run of each of the pair's benches, from the timed runs before the rows were set: iq_upconv about 42 s of CPU at 110 ns, divider 20 to 26 s for its five cases, iq_supply_ramp about 290 s at 1 us, and iq_power_down about 17 s; iq_rf_k was not timed alone.

Benches
-------

- **Four negative margins summed into one.** The benches gathered the four devices' margins with `compose triode_all values $&tma $&tmb ...`, and ngspice reads a negative value after another as a subtraction. When all four were negative the p1db figure was their sum (-465.5 mV at ss_cold, 0.35 V, where the worst device was -120.5 mV), and a positive value followed by a smaller negative one would have read as a pass. The vectors are now filled by index in core_op, upconv, lo_leak and p1db, and a test refuses compose of measured values in any bench. The clean-clone runs before and after the fix (commits 8ac2044 and 8b76883, 2026-12-21) agree on the worst figure of every other row, so no pass was false.
- **Parameters in expressions.** ngspice's ``.param`` expressions do not know pi, so the middle-node bench writes the constant out.
- **Band rows follow a bench.** ``signoff sim ... --at if_cm=...`` on upconv also ran the band's LO frequencies of conversion_gain_band, so ``make midnode`` pins f_lo to 2.44 GHz.
- **The S-parameter analysis needs two ports.** ngspice's ``.sp`` refuses a single port, so the RF output bench uses the IFP termination as its second port and keeps only S11.
- **The spiral that resonates the middle node is not the one of most gain.** The middle-node spirals were first sized to resonate the node's 102 fF at 2.44 GHz (42 nH), but at tt, 0.25 V the gain kept rising to 84 nH (-0.05 dB at 42 nH, +0.04 dB at 84 nH against none). The cause was not established; ``make midnode`` sweeps 0.7 to 2 times the resonant value instead of trusting one size.
- **Settling read the IF.** The first settling figure compared the supply current in two halves of the IF period and read the IF-rate change of the balun's current as 2 to 3 % of drift. It now compares whole IF periods, and the sideband gain of the first IF period with the second (upconv).

Behavioural model
-----------------

- **Hand runs of the model's decks gave 1 dB more gain.** A deck run by hand gave 5.36 dB at tt where the bench gives 4.34 dB. Without signoff's start-up file ngspice runs with no compatibility mode, and the kit needs its hsa mode. The model bench runs its decks under the start-up file that signoff passes in SPICE_USERINIT_DIR and stops when it is missing.
- **The IF staircase through the balun did not settle.** Steps of the IF EMF held for 6 ns moved the core's IF gates for several ns more, and RFOUT still moved by 60 % of its largest envelope at the last step (tt, scratch bench). The balun's static transfer now comes from DC sweeps, and the staircase drives the core's IF gates directly, with the balun left in place on its own nodes.
- **Fitted third-order terms were not repeatable.** The core's a3 from polynomial fits of the staircase ranged from 0.09 to 0.33 with the fit's range and degree, and the balun's from -1.4 to 4.5 (tt). The balun's a3 settled at 3.04 with a fit of degree 7 to 9 over +/-0.1 V. The core's and the RF buffer's series now come from clean tones (a cosine between the IF gates, and a double-sideband current into the primary), read from the first three harmonics of the envelope, which an FFT over one IF period resolves well below the fit's scatter. With the buffer's fitted series the IIP3 at ss_cold, 0.35 V was -6.1 dBm; with its harmonic series it is -5.7 dBm.
- **A cubic chain did not compress.** At tt every stage's a3 is positive (the gain expands, as the p1db bench also shows at -15 dBm), so the chain cut at the cube never reached 1 dB of compression. The one-tone compression curve and the model's P1dB use fits of degree 7 to 9 over the wider range, and stop where a stage's input leaves the range that its fit has seen. Those fits' own third-order terms are not the series', so two-tone curves drawn from them met the IM3 line 1.6 dB away from the printed IIP3 (tt); the two-tone curves now come from the series and stop where it strays 1 dB from linear. Fitting only the orders above the cube on top of the series was tried and dropped: at ss_cold it put the gain at -15 and -10 dBm 0.7 and 0.8 dB above the p1db bench, where the plain wide fits agree within 0.1 dB.
- **The LO feedthrough came out 19 dB high.** The gain after the core was first fitted against the primary's complex envelope, whose imaginary part the fit dropped; the model gave -35.2 dBm where the short run of the whole circuit gives -54.0 dBm (tt). It is now taken against the IF gate voltage, and the two agree within 0.5 dB at every corner.
- **The second circuit fault.** An RF buffer bias replica drawn twice as wide as one amplifier finger halves the amplifier's current. It takes the IIP3 to -9.3 and -9.5 dBm at ss_cold (model bench, both common modes), past the -8 dBm limit, while the gain stays above -6 dB, so only the model's row catches it (tests/faults/rf_buffer_replica_width.patch).
- **The core's own noise was converted as the IF is (review M5).** The first estimate referred all the noise at the core's middle nodes at 10 MHz to the IF source and converted it with the whole chain's gain: -145.4 dBm/Hz at tt, 0.25 V, -146.3 of it converted, about -147.7 of that the core's own (model bench, commit 3845ce3). But the LO does not convert a device's own noise through its transconductance: it moves the device's noise and the share of it that reaches the primary. The bench now splits the floor by source from .noise's contributions of each device: the 50 ohm IF source and the balun (with the little of the bias block that reaches the IF gates), between the IF gates at 10 MHz, converted as the IF is; the core's own from .noise of the core alone at 20 frozen LO phases (its LO gates held at their voltages at each instant of the staircase run's rest level, its IF gates, VLOB and ports at the circuit's operating point, KLU off), through the harmonics of each source's noise modulation (model.converted_density, whose docstring derives it); and the noise already at 2.45 GHz at the bias point (the core's, the transformer, the RF buffer, the LO path and the bias). The core's converted part came out 12 dB below the old figure at tt. 71 % of it is the upper devices' flicker at 10 MHz moved by the LO (the kit's nfet_01v8 at L = 0.15 um), 27 % the lower devices' channel noise; at ss_cold the lower devices' channel noise is 72 %. The frozen phases give back the core's conversion gain: twice the first harmonic of the AC gain over the cycle, through the primary's impedance from the buffer run, lies 0.04 to 0.46 dB above the tone run's a1 over the corners (frozen_gain_error_db). Ten phases moved the converted part by 1 % against 20 and 40, eight by 3 %, and four halved it (the third harmonic aliases onto the first).

  The split from `signoff sim signoff/aldex.toml model --corner tt,ss_cold,ss_hot,ff_cold -j 2` (commit e8c732f, 2026-12-21, core and balun extracted), at 0.25 V; at 0.35 V each figure is within 0.2 dB, the floor -148.85 at tt and -145.63 at ff_cold. In dBm/Hz:

  .. list-table::
     :header-rows: 1

     * - Corner
       - IF source
       - Balun
       - Core (converted; already at RF)
       - Transformer, RF buffer, LO path, bias
       - Floor
     * - tt
       - -166.46
       - -152.17
       - -152.90 (-159.63; -153.94)
       - -158.32
       - -148.90
     * - ss_cold
       - -168.71
       - -154.83
       - -156.79 (-169.29; -157.05)
       - -160.90
       - -151.99
     * - ss_hot
       - -171.38
       - -157.49
       - -154.42 (-164.68; -154.84)
       - -158.15
       - -151.55
     * - ff_cold
       - -162.46
       - -147.59
       - -151.20 (-156.71; -152.64)
       - -158.41
       - -145.68

  The balun dominates at ff_cold and ss_cold, the core (through its noise already at RF, mostly the 650 ohm de-Q resistor and the devices' channels) at ss_hot, and the two share tt within 0.8 dB. The IF source lies 14 to 15 dB under the balun. The bench's CPU time at tt, both common modes, -j 1, run side by side with the commit before it so that both saw the same load: 163.3 s against 160.1 s (`/usr/bin/time -v`); the frozen-phase deck takes about 0.5 s of each run.
- **The seeded transient agrees with the frozen phases.** `make noise-check` (`signoff sim benches/noise_check.toml noise_check --corner tt --at if_cm=0.25 -j 1`, commit 343565e, 2026-12-21, core and balun extracted; 5.5 min wall, its two transients side by side) injects across each core transistor's channel a current sized from .noise at the frozen phases (the device's density at the output over the transfer that a 1 GOhm probe across its channel sees there), modulated over the LO period as the phases give it, at 100 times the device's noise power, from trrandom sources under the run's fixed seed (benches/noise_check.sp, aldex/noise_check.py). It reads RFOUT's density 6 to 30 MHz either side of the LO by Welch's method. With sources below 300 MHz only, white and flicker parts each at their 10 MHz density, the transient gives -160.83 dBm/Hz against -160.33 estimated (``|H_1|^2`` of each modulation), -0.50 dB. With white sources in a band about 2 LO it gives -168.52 against -168.46 (``|H_1|^2 + |H_3|^2``, from the bands at 2 LO + f and 2 LO - f), -0.06 dB: the white noise at 2 LO + f folds to LO + f as the estimate has it, which doubles the white part against the band at f alone. The two runs cover 98 % of the model's converted figure for these devices, -159.63 dBm/Hz (the bench's noise_core_converted_dbm_hz), and read 0.44 dB under it together. The reading's own spread is about 0.5 dB: the same check with seed 2 in the header (scratch, same commit) gave +0.47 and -0.77 dB.

Quadrature pair
---------------

The pair was built from the single mixer's blocks as the previous issue left them, with a new divider (lo_divider), the extra bias mirrors (iq_bias) and its own top level. The runs below are ``signoff sim signoff/aldex_iq.toml BENCH --corner CORNER`` on 2026-12-21 on the working tree of the commit named, core and balun extracted and joined, the other blocks schematic, unless a line says scratch. The figures of the pair's own run are from ``signoff run signoff/aldex_iq.toml`` on f2cc0c5.

- **Over the power with the single mixer's RF buffer.** The first top level, with the divider replaced by ideal quadrature sources (scratch), drew 59.1 mW at tt and gave +2.2 dB. The divider adds about 4.2 mW (2.3 mA), so the pair came to about 63 mW against 60. The RF buffer's reference was halved (aldex_bias takes the number of reference units as a parameter, 8 in the pair and 16 in the single mixer): 59.25 mW at tt with the divider (c2d6935 and later), but the gain at ss_hot, LO2 4.947 GHz, 0.25 V fell to -5.71 dB. Nine and ten units gave 59.8 and 60.35 mW at tt and -5.01 and -4.40 dB at ss_hot (scratch copies). The fix was the RF buffer's drain de-Q, 0.9 kOhm in the pair (rdeq_length 14.4 um) instead of 390 ohm: +1.5 dB at tt and +1.15 dB at that ss_hot point for no current. Its stability was shown again on the pair's transformer (iq_rf_k, least K 1.43 at ff_cold). The output return loss in band is then at least 5.9 dB (ss_hot), against 10.8 dB for the single mixer; no limit applies.
- **The window drifted with a latched start.** With the divider started fully latched by ``.ic``, the slave latched at the operating point, and its 0.2 V charged the Q LO buffer's coupling MIMs, which decay over about 23 ns, so the quadrature read 87.5 to 89.7 deg (divider bench). The master now starts 10 mV off its balanced level and the slave balanced. A 250 ns run at tt (scratch, 0.30 V) then read 70.5 dB of suppression from a window starting at 10 ns and 71 to 82 dB from 20 to 50 ns, with the gain within 0.01 dB of the 150 ns window's, so every up-conversion run is 110 ns long.
- **LO2 at the band's top leaked from the wanted sideband.** At 4.947 GHz the 100 ns window holds no whole number of LO2 periods, and the rectangular window leaked the wanted sideband into the LO2 bin at -59 dB (lo2_dbm -84.5 against -154 at 4.88 GHz). LO2 and the supply tone are read through a Hann window at their own frequency (tones.tone_amplitude_hann, with a test).
- **Divider design.** The first cut (10 um track and hold pairs, 20 um clock pairs, 400 ohm loads, 1 mA tails) gave only 0.18 V differential peak at 4.6 GHz and 0.03 to 0.04 V at the core gates, because the small pairs settled part-switched. With 20 um track and hold pairs and 30 um clock pairs the swing rose to 0.35 to 0.43 V. The hold pairs' loop gain on half the tail was also below 1 at first, so the divider did not free-run. At 1 mA a tail and 500 ohm the free-running frequency was 4.45 GHz at ss_hot and 4.56 GHz at ss_cold, input-referred, under the band's top; the tails now run six times IREF (1.15 mA at tt) into 420 ohm. The divider draws 2.3 mA at tt against the plan's 2 mA.
- **The divider's share of the quadrature.** Mismatch in the divider alone, 8 samples at ss_cold, 0.30 V, LO2 at -6 dBm (scratch copies with the kit's mismatch switched off in every other block) gave 0.33 deg of quadrature sigma. Clock pairs of 60 um and 1 pF coupling MIMs gave 0.26 deg on the same draws, 120 um gave 0.28 deg and 40 um track pairs with them 0.29 deg, with the swing at ss_cold down to 0.27 V. The loads were then split into two parallel strips each, because the kit gives the contact heads most of a strip's mismatch; that moved every later mismatch draw and read 0.42 deg on 8 samples, and the free-running frequency at ss_hot fell to 5.47 GHz, so it was undone. The 60 um clock pairs are kept: the divider free-runs at 5.92 GHz or more and divides at every corner.
- **Power-down and start-up.** With PD high the pair draws 0.08 to 0.31 uA (iq_power_down, every corner). From VDD reaching 1.71 V on a 150 ns ramp it starts in 353 ns at tt, 407 at ss_cold, 330 at ss_hot and 385 at ff_cold (scratch run of the committed bench at every corner, 1 us), so iq_supply_startup runs at ss_cold only. A 600 ns run was too short for ss_cold, and its post script refused it as unsettled. The divider's latches would stay balanced through the ramp in a run with no mismatch, so the bench injects a 20 uA, 1 ns pulse into the master's output at the ramp's end.
- **Crossings.** The divider bench of ``make crossings`` (``signoff sim benches/iq_crossings.toml divider``, f2cc0c5's circuit, 2026-12-21, build/crossings_iq) divided by exactly 2 at 4.6 and 5.2 GHz, -6 and +3 dBm, at all four crossings. The least swing was 0.314 V (ff, -40 C, 1.89 V, passives high), the least gate swing 0.081 V (ss, -40 C, passives low), the quadrature 90.036 to 90.077 deg, and the free-running frequency at least 6.74 GHz. The divider drew 1.71 to 2.99 mA.

Mismatch rows of the pair (three attempts)
------------------------------------------

The mismatch rows run 16 fixed-seed samples at ss_cold, 0.30 V, LO2 at -6 dBm, where the divider has the least swing and the slowest edges. Runs with ``--samples`` on the working tree named.

The pair's I/Q imbalance was split by block (review Q1). The split ran alongside the first mismatch runs below and was complete only after the rows had been written into signoff/aldex_iq.toml; it moved none of them. It took 48 fixed-seed samples (signoff's seeds 1 to 48) with the kit's mismatch switched off by a ``.param MC_MM_SWITCH=0`` inside every other block's subcircuit, at tt, 0.30 V, LO2 at 4.88 GHz and -6 dBm (scratch bench, 2026-12-21, working tree after c2d6935, about 3.4 CPU hours). The scratch deck drives I at 10 MHz and Q at 20 MHz, so that each path's complex gain from its source to RFOUT reads apart in one run, and the no-mismatch run's offset of the two frequencies (0.06 dB, 3.2 deg) is taken out. Sigmas are I against Q, good to about 10 %:

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - Gain imbalance (dB)
     - of it the balun's (dB)
     - Phase imbalance (deg)
     - LO quadrature at the gates (deg)
     - Worst of 48, implied (dB)
   * - divider, first cut (30 um clock pairs)
     - 0.015
     - 0
     - 0.393
     - 0.391
     - 41.7
   * - divider, 60 um clock pairs
     - 0.014
     - 0
     - 0.292
     - 0.290
     - 44.0
   * - LO buffers
     - 0.033
     - 0
     - 0.075
     - 0.074
     - 47.8
   * - cores (extracted)
     - 0.073
     - 0.000
     - 0.037
     - 0.008
     - 39.6
   * - baluns (extracted)
     - 0.131
     - 0.122
     - 0.087
     - 0.005
     - 36.8
   * - bias (aldex_bias and iq_bias)
     - 0.037
     - 0.028
     - 0.029
     - 0.010
     - 45.9
   * - RF buffer
     - 0.001
     - 0
     - 0.003
     - 0.000
     - 73.6
   * - every block (60 um clock pairs)
     - 0.151
     - 0.121
     - 0.286
     - 0.297
     - 32.6

- The blocks' root-sum-square is 0.159 dB and 0.317 deg against the all-block run's 0.151 dB and 0.286 deg, and sample by sample the single-block deltas add up to the all-block run's (the draws are the same for the same seed). The "worst of 48" is the suppression that each sample's gain and phase deltas give through the plan's formula, not a run of the sideband bench.
- The gain budget of 0.07 dB a path, 0.1 dB I against Q, is missed by the baluns alone: 0.10 dB a path and 0.131 dB I against Q. The cores give 0.078 and 0.090 dB a path but only 0.073 dB I against Q, because their errors are partly shared. The bias and the RF buffer move both paths together.
- The phase budget of 0.5 deg holds (0.29 deg), and the divider sets it. The LO buffers give 0.074 deg, not the plan's 0.35 deg: the kit's MIM mismatch is 4.7e-3 over the square root of the area in um2, about 0.02 % for the tanks' 21 by 21 um, not 0.16 %.
- The first runs of the single blocks used the first-cut divider without mismatch, because the divider was changed during the study; the divider block was rerun on the new file, and the all-block run used it.

- **Attempt 1, as first built** (clock pairs 30 um, 0.5 pF coupling; after c2d6935). The worst sideband suppression of 16 samples was 34.03 dB, the worst carrier 15.8 dB, and the quadrature sigma 0.48 deg. At tt the same 16 draws gave 37.0 dB and 14.5 dB.
- **Attempt 2, clock pairs 60 um with 1 pF** (fb1235e, the pair's run of f2cc0c5). 34.22 dB and 15.8 dB, quadrature sigma 0.40 deg, on the same draws.
- **Attempt 3, loads in two strips as well** (scratch). 26.7 dB and 13.5 dB. The added strips moved every later draw, so the samples are not those of the other attempts; the worst sample had 0.2 deg of LO quadrature error and only 0.06 dB of LO swing ratio, so its 26.7 dB came from the IF path. It was undone.
- **A carrier attempt with less LO swing.** Six reference units in each LO buffer in place of eight (scratch) took the LO swing at ss_cold from 0.110 to 0.086 V and the gain by -2.2 dB, and the carrier over the first 8 samples read 15.8 to 32.0 dB against 15.8 to 31.7 dB. The carrier follows the offsets and not the LO swing.
- **Where the carrier comes from.** With mismatch in the core alone, 2 samples at tt, the carrier was 19.2 to 22.9 dB under the wanted sideband, and with the balun alone 24.0 to 24.9 dB. Each IF path's gates carry about 3 mV of offset against 53 mV of signal. The single mixer's isolation is read from the 0 dBm LO input, and its worst sample of 27.9 dB puts its carrier about 3 dB under its own sideband, so the pair's 30 dB would need offsets about five times smaller, or a trim, in the core and balun that the pair reuses. The row is listed as unmet.

Choices that differ from the plan
---------------------------------

- The bias voltages of the balun (common-gate level), the LO buffer (gate bias) and the RF buffer (VRFB) are made inside each block from a replica of its own devices, fed by a current from aldex_bias. Only VIFB and VLOB, which must track the core, come from the bias block's replica dual-gate cell.
- The LO and RF buffers take their reference current from the overdrive-tracking reference, not from a copy of IBIAS (see gain over corners).
- The LO swing at the upper gates is 0.1 to 0.15 V, not 0.35 to 0.5 V, so that the lower devices stay in triode over the cycle (review case S2).
- The balun's stage 1 loads are diode-connected pfets, not resistors, and its balance rests on the tail's common-mode leak against the cross-feedback, as the review table notes under R1.
- The cross-feedback resistors and the common-mode loop end on ports of the balun (FBP, FBN, CMS, CMI) that the top level joins, so that the loop benches can break them without a second copy of the circuit. The bias block's middle-node loop is opened the same way, at XRL's gate, which is its own port (VIFR) joined to VIFB at the top level.

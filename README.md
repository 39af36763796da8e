# ALDEX

ALDEX is a double-balanced dual-gate direct up-conversion mixer for the transmitter of a low-power 2.4 GHz ISM radio, built on SKY130 with 1.8 V devices. It takes a single-ended, DC-coupled baseband signal (input common mode 0.25 to 0.35 V) and a 0 dBm differential LO at 2.44 GHz, and drives a single-ended 50 ohm RF output. Each of the core's four cells stacks two nfets: the lower device takes the IF and stays in triode, and the upper device takes the LO and sits in saturation, so the LO moves the lower device's drain and with it its transconductance.

```
            +-------------+  IFGP/IFGN +----------+ PRIP/PRIN +-----------+
 IFP  o---->|  if_balun   |===========>| aldex_   |==[XFMR]==>| rf_buffer |--o RFOUT 50R
 IFN  o---->| CG, PMOS    |  DC, at    | core     | CT to VDD | cascoded  |
            | pair + tail |  VIFB      | 8 nfet   |           | CS, match |
            | x-feedback  |            +----------+           +-----------+
            +-------------+                ^^ LOBP/LOBN, AC-coupled in the core
 LOP  o---->[ lo_buffer: nfet pair, tail, 2 nH + MIM tanks ]
 LON  o---->
 IBIAS o-->[ aldex_bias: mirrors, replica dual-gate cell, overdrive-tracking reference, PD ]
 PD    o-->       VIFB, VLOB, IBAL, ILO, IRF, PDH to every block
```

## Results

The tables are made by `make results` from the last whole run of each configuration. `signoff/aldex.toml` holds every row of the whole circuit, with the drawn core and balun simulated from their extracted layouts and the other blocks from their schematics; `signoff/aldex_core.toml` and `signoff/if_balun.toml` check each drawn block (DRC, LVS and one row on that block extracted). Each table gives the worst figure of each row over the corners (tt; ss at 1.71 V and -40 C; ss at 1.71 V and 85 C; ff at 1.89 V and -40 C, the last three with the resistor and MIM corners), the input common modes and, for the rows with samples, 16 fixed-seed mismatch samples at each. signoff's Status column says "on the schematic" for every row of the whole circuit, because the bias block and the two buffers, which the specification does not draw, are schematics; the Netlists column, added by `make results` from each bench's run, names the drawn blocks that the row's bench simulated from their extracted layouts.

<!-- results:begin -->
From `signoff run signoff/aldex.toml` (signoff 1.6c, 2026-12-21 05:04 UTC) in a checkout of commit e163c3f, verdict OPEN; signoff labels the rows schematic. The Netlists column names the blocks that each row's bench simulated from their extracted layout; every other block is its schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|
| Whole circuit up-converts, typical, input common mode 0.30 V (transistors) | at least -6 | 4.3832 | dB | tt | 4.3832 | 4.3832 | met on the schematic | aldex_core, if_balun extracted |
| Conversion gain, weaker sideband, 10 MHz IF at -25 dBm, LO 2.44 GHz at 0 dBm (transistors) | at least -6 | -1.4631 | dB | ss_hot if_cm=0.25 | -1.4631 | 9.2905 | met on the schematic | aldex_core, if_balun extracted |
| Input 1 dB compression point from a three-point sweep (transistors) | at least -15 | -13.604 | dBm | ff_cold if_cm=0.35 | -13.604 | 6.1043 | met on the schematic | aldex_core, if_balun extracted |
| LO-to-RF isolation under fixed-seed mismatch, before any trim (transistors) | at least 25 | 31.395 | dB | ff_cold if_cm=0.35 sample 9 | 31.395 | 56.59 | met on the schematic | aldex_core, if_balun extracted |
| Balun output amplitude imbalance at 10 MHz, single-ended drive (transistors) | at least -1, at most 1 | 0.011048 | dB | ss_hot if_cm=0.35 | 0.0034764 | 0.011048 | met on the schematic | aldex_core, if_balun extracted |
| Balun output amplitude imbalance at 50 MHz, single-ended drive (transistors) | at least -1, at most 1 | 0.05079 | dB | ss_cold if_cm=0.25 | 0.0070176 | 0.05079 | met on the schematic | aldex_core, if_balun extracted |
| Balun output phase error from 180 degrees at 10 MHz, single-ended drive (transistors) | at least -5, at most 5 | 0.027995 | deg | tt if_cm=0.25 | 0.0087292 | 0.027995 | met on the schematic | aldex_core, if_balun extracted |
| Balun output phase error from 180 degrees at 50 MHz, single-ended drive (transistors) | at least -5, at most 5 | -0.79103 | deg | ss_cold if_cm=0.35 | -0.79103 | -0.25176 | met on the schematic | aldex_core, if_balun extracted |
| IF input return loss, worst input and frequency from 1 kHz to 50 MHz (transistors) | at least 10 | 17.52 | dB | ff_cold if_cm=0.25 | 17.52 | 24.23 | met on the schematic | aldex_core, if_balun extracted |
| Supply power, typical, LO and IF applied (transistors) | at most 40 | 28.547 | mW | tt | 28.547 | 28.547 | met on the schematic | aldex_core, if_balun extracted |
| Upper minus lower sideband gain (transistors) | at least -0.5, at most 0.5 | 0.313 | dB | ff_cold if_cm=0.25 | -0.2578 | 0.313 | met on the schematic (stretch) | aldex_core, if_balun extracted |
| Cross-feedback loop, differential (positive) injection: dB below unity of the largest loop gain over frequency (transistors) | at least 6 | 15.245 | dB | ff_cold if_cm=0.35 | 15.245 | 16.878 | met on the schematic | aldex_core, if_balun extracted |
| Cross-feedback loop, common-mode (negative) injection: dB below unity of the largest loop gain over frequency (transistors) | at least 6 | 34.248 | dB | tt if_cm=0.35 | 34.248 | 36.013 | met on the schematic | aldex_core, if_balun extracted |
| RF buffer stability factor K with its matching in place, least from 1 MHz to 10 GHz (transistors) | at least 1 | 2.2241 |  | ff_cold | 2.2241 | 7.0449 | met on the schematic | schematic |
| Input third-order intercept point (model) | at least -8 | -5.7044 | dBm | ss_cold if_cm=0.35 | -5.7044 | 1.5654 | met on the schematic | aldex_core, if_balun extracted |
| Model conversion gain minus transistor conversion gain, same corner (model against transistors) | at least -1, at most 1 | 0.16834 | dB | ff_cold if_cm=0.35 | 0.054496 | 0.16834 | met on the schematic | aldex_core, if_balun extracted |
| RF output noise floor, estimated from .noise at the bias point (model) | at most -150 | -140.97 | dBm/Hz | ff_cold if_cm=0.35 | -149.47 | -140.97 | missed on the schematic (stretch) | aldex_core, if_balun extracted |
| Balun common-mode feedback loop, broken at its sense input: phase margin at unity loop gain (transistors) | at least 45 | 59.227 | deg | ss_cold if_cm=0.25 | 59.227 | 65.904 | met on the schematic | aldex_core, if_balun extracted |
| Core lower devices, VDSAT minus VDS at the bias point, least of the four (transistors) | at least 50 | 131.91 | mV | ss_cold if_cm=0.25 | 131.91 | 271.29 | met on the schematic | aldex_core, if_balun extracted |
| Core upper devices, VDS minus VDSAT at the bias point, least of the four (transistors) | at least 50 | 1555.8 | mV | ss_hot if_cm=0.25 | 1555.8 | 1790.7 | met on the schematic | aldex_core, if_balun extracted |
| Core lower devices stay in triode over the whole LO cycle, LO and -25 dBm IF applied: least VDSAT minus VDS (transistors) | at least 0 | 20.956 | mV | ss_cold if_cm=0.35 | 20.956 | 164.47 | met on the schematic | aldex_core, if_balun extracted |
| Core upper devices stay in saturation over the LO cycle: least VDS minus VDSAT (transistors) | at least 50 | 1448.6 | mV | ss_hot if_cm=0.25 | 1448.6 | 1651.2 | met on the schematic | aldex_core, if_balun extracted |
| LO swing at the core's upper gates, 2.44 GHz peak per side; above 0.2 V the lower devices leave triode at the cold corners (transistors) | at least 0.08, at most 0.2 | 0.0934 | V | ss_cold if_cm=0.25 | 0.0934 | 0.158 | met on the schematic | aldex_core, if_balun extracted |
| Weaker-sideband gain in the first IF period against the measured one, so the measurement window is settled (transistors) | at most 0.1 | 0.0141 | dB | ff_cold if_cm=0.25 | 0.0003 | 0.0141 | met on the schematic | aldex_core, if_balun extracted |
| Conversion gain, weaker sideband, LO at 2.410 and 2.4735 GHz with the 10 MHz IF (transistors) | at least -6 | -2.5066 | dB | ss_hot f_lo=2473500000.0 if_cm=0.25 | -2.5066 | 10.046 | met on the schematic | aldex_core, if_balun extracted |
| LO +/- 2 IF spur below the weaker sideband, -25 dBm IF (transistors) | at least 35 | 45.499 | dB | ss_cold if_cm=0.35 | 45.499 | 48.066 | met on the schematic | aldex_core, if_balun extracted |
| Conversion gain under fixed-seed mismatch, every sample, from the isolation bench's run with the IF applied (transistors) | at least -6 | -2.1663 | dB | ss_hot if_cm=0.25 sample 10 | -2.1663 | -1.0995 | met on the schematic | aldex_core, if_balun extracted |
| Sigma of the conversion gain from mismatch, 16 fixed-seed samples (transistors) | at most 0.3 | 0.30436 | dB | ss_hot if_cm=0.35, sigma of 16 samples | 0.30287 | 0.30436 | missed on the schematic | aldex_core, if_balun extracted |
| Core lower devices stay in triode over one IF period under fixed-seed mismatch, every sample (transistors) | at least 0 | 12.146 | mV | ss_cold if_cm=0.35 sample 8 | 12.146 | 25.121 | met on the schematic | aldex_core, if_balun extracted |
| Core lower devices, least VDSAT minus VDS over one IF period at -15 dBm (transistors) | at least 0 | -120.54 | mV | ss_cold if_cm=0.35 | -120.54 | 71.683 | missed on the schematic | aldex_core, if_balun extracted |
| Balun stage 1, least drain current of either side over one IF period at -15 dBm (transistors) | at least 0.1 | 1.1576 | mA | ss_cold if_cm=0.35 | 1.1576 | 1.2343 | met on the schematic | aldex_core, if_balun extracted |
| Transformer primary as a winding, driven differentially, Q at 2.44 GHz (lumped model) | at least 7.76, at most 8.24 | 7.9996 |  | tt | 7.9996 | 7.9996 | met on the schematic | aldex_core extracted |
| Transformer secondary, Q at 2.44 GHz (lumped model) | at least 7.76, at most 8.24 | 7.878 |  | tt | 7.878 | 7.878 | met on the schematic | aldex_core extracted |
| Transformer primary resonance with its tuning MIM, core and RF buffer in place (transistors) | at least 2.4, at most 2.4835 | 2.4521 | GHz | tt | 2.4521 | 2.4521 | met on the schematic | aldex_core extracted |
| Transformer primary resonance at every corner: the MIM corners (+/-11.5 %) and no more (transistors) | at least 2.28, at most 2.6 | 2.5467 | GHz | ff_cold | 2.3542 | 2.5467 | met on the schematic | aldex_core extracted |
| Primary impedance at 2.44 GHz below its peak, de-Qed tank (transistors) | at most 1.5 | 0.72133 | dB | ff_cold | 0.012167 | 0.72133 | met on the schematic | aldex_core extracted |
| Supply current with PD high, IF and LO applied (transistors) | at most 10 | 0.18719 | uA | ss_hot | 0.042425 | 0.18719 | met on the schematic | aldex_core, if_balun extracted |
| From PD falling to the conversion gain within 1 dB of its final value (transistors) | at most 1000 | 408.2 | ns | ss_cold | 363.11 | 408.2 | met on the schematic | aldex_core, if_balun extracted |
| From VDD reaching 1.71 V on a 1 us ramp, PD low, to the conversion gain within 1 dB of its final value (transistors) | at most 1000 | 103.43 | ns | ff_cold | 8.2 | 103.43 | met on the schematic | aldex_core, if_balun extracted |

From `signoff run signoff/aldex_core.toml` (signoff 1.6c, 2026-12-21 05:06 UTC) in a checkout of commit e163c3f, verdict PASS; signoff labels the rows layout. The Netlists column names the blocks that each row's bench simulated from their extracted layout; every other block is its schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|
| Conversion gain, weaker sideband, 10 MHz IF at -25 dBm, LO 2.44 GHz at 0 dBm, with aldex_core extracted (transistors) | at least -6 | -1.4216 | dB | ss_hot if_cm=0.25 | -1.4216 | 9.4282 | met | aldex_core extracted |

From `signoff run signoff/if_balun.toml` (signoff 1.6c, 2026-12-21 05:07 UTC) in a checkout of commit e163c3f, verdict PASS; signoff labels the rows layout. The Netlists column names the blocks that each row's bench simulated from their extracted layout; every other block is its schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|
| Balun output phase error from 180 degrees at 50 MHz, single-ended drive, with if_balun extracted (transistors) | at least -5, at most 5 | -0.73012 | deg | ss_hot if_cm=0.35 | -0.73012 | -0.2394 | met | if_balun extracted |
<!-- results:end -->

Rows that are not met yet, or whose part is not built, stand in `signoff/pending` with their reason. CI prints that list.

## Layout

The core and the balun are drawn in Magic by one script each (`layout/aldex_core.tcl`, `layout/if_balun.tcl`) from the kit's device generators, wired by explicit paths. The core's four IF devices share one common-centroid row (A B C D D C B A A B C D D C B A, dummies at the ends), and its LO devices sit in two mirrored groups, one a drain, so that the LO and output routes are symmetric. The tuning MIM is two anti-parallel halves, so that each output carries one bottom plate. The middle-node and gate tracks are placed so that exchanging cells A with D and B with C maps the wiring onto itself, and VSS tracks lie between the IF and LO tracks. The balun's input pair, stage 2 pair, loads, bleeds and resistor strips are interleaved in common centroid with dummies. Both pass DRC (KLayout and Magic) and LVS in their own configurations, where their locked rows run on Magic's netlist finger by finger. The whole circuit simulates the same netlists with each device's fingers joined into one (`make extract`, `aldex/merge_fingers.py`), every wiring capacitor kept, which leaves 11 transistors of 70 in the core and 27 of 762 in the balun; the joined core gives the gain of Magic's within 0.01 dB at tt. The pictures are made by `doc/layout_png.py` from the GDS that `make layout` writes.

![aldex_core](doc/aldex_core.png)

![if_balun](doc/if_balun.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IFP, IFN | input | baseband, 50 ohm each, DC-coupled, common mode 0.25 to 0.35 V; for single-ended drive IFN is terminated with 50 ohm at the common mode. Each pin draws 0.5 to 2.0 mA of DC current from its source, the more the higher its common mode |
| LOP, LON | input | LO at 2.44 GHz, 0 dBm from 100 ohm differential, AC-coupled on chip |
| RFOUT | output | single-ended 50 ohm, 2.40 to 2.4835 GHz, AC-coupled |
| IBIAS | input | 50 uA sourced into the pin |
| PD | input | power-down, active high, 1.8 V CMOS levels |

## Gain plan

The chain is set for a weaker sideband near -1 dB at tt and inside -4 to +6 dB at every corner, both input common modes and the band's ends. The balun's gain is held near 3, so that at -15 dBm each IF gate swings about 0.09 V against the lower core devices' overdrive of about 0.3 V, and the RF buffer takes up the gain after the core. The core's conversion falls by a factor of about 3 from the fast cold corner to the slow hot one, mostly through mobility. Two things work against that: the LO and RF buffers take their current from a reference that follows the lower devices' overdrive, and the LO tanks are tuned near 2.57 GHz at tt, above the band, so that the MIM-high corners, which are also the slow ones, sit nearer the tanks' peak. The LO swing at the upper gates then runs from about 0.11 V at ff_cold to 0.17 V at ss_hot.

Voltage gain of each stage on the upper sideband at -25 dBm IF, from the upconv bench of the same run (core and balun extracted, other blocks schematic). The balun figure is from the IF pin node to the core's IF gates, differential.

<!-- stages:begin -->
| Run | Balun | Core | Transformer | RF buffer | Weaker sideband (dB) |
|---|---|---|---|---|---|
| ff_cold, LO 2.41 GHz, input common mode 0.25 | 5.8 | 0.306 | 0.752 | 2.23 | 8.29 |
| ff_cold, LO 2.4735 GHz, input common mode 0.25 | 5.8 | 0.363 | 0.761 | 2.24 | 10 |
| ff_cold, input common mode 0.25 | 5.8 | 0.335 | 0.756 | 2.23 | 9.19 |
| ff_cold, input common mode 0.35 | 5.86 | 0.335 | 0.756 | 2.23 | 9.29 |
| ss_cold, LO 2.41 GHz, input common mode 0.25 | 6.01 | 0.228 | 0.766 | 1.49 | 3.89 |
| ss_cold, LO 2.4735 GHz, input common mode 0.25 | 6.01 | 0.184 | 0.774 | 1.49 | 2.13 |
| ss_cold, input common mode 0.25 | 6.01 | 0.208 | 0.77 | 1.49 | 3.13 |
| ss_cold, input common mode 0.35 | 6.12 | 0.208 | 0.77 | 1.49 | 3.31 |
| ss_hot, LO 2.41 GHz, input common mode 0.25 | 5.5 | 0.128 | 0.766 | 1.63 | -0.661 |
| ss_hot, LO 2.4735 GHz, input common mode 0.25 | 5.5 | 0.102 | 0.775 | 1.62 | -2.51 |
| ss_hot, input common mode 0.25 | 5.5 | 0.116 | 0.77 | 1.63 | -1.46 |
| ss_hot, input common mode 0.35 | 5.57 | 0.116 | 0.77 | 1.63 | -1.35 |
| tt | 5.68 | 0.222 | 0.763 | 1.75 | 4.38 |
| tt, LO 2.41 GHz, input common mode 0.25 | 5.65 | 0.219 | 0.759 | 1.74 | 4.05 |
| tt, LO 2.4735 GHz, input common mode 0.25 | 5.65 | 0.218 | 0.768 | 1.75 | 4.3 |
| tt, input common mode 0.25 | 5.65 | 0.222 | 0.763 | 1.75 | 4.33 |
| tt, input common mode 0.35 | 5.71 | 0.222 | 0.763 | 1.75 | 4.45 |
<!-- stages:end -->

## Running it

The project needs `signoff`, the sign-off command installed on this machine, with ngspice and the SKY130 kit under `$PDK_ROOT`, and Python 3.11 with the packages in `requirements.txt`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make upconv` | the up-conversion bench at the typical corner; prints the conversion gain (`gain_db`) and the supply power (`power_mw`) |
| `make test` | the tests of the measurement code (`python3 -m pytest -q tests`) |
| `make layout` | builds the drawn blocks from their Magic scripts under `build/layout` |
| `make extract` | the layouts, then each drawn block's netlist from `signoff extract` with each device's fingers joined, under `build/merged`, as the whole circuit simulates them |
| `make signoff` | the layouts and joined netlists, then a whole sign-off run of every configuration in `signoff/` |
| `make results` | rewrites the tables above from the last whole runs |
| `make crossings` | each block's shortest benches at the crossings of the ranges beyond the sign-off corners, once, outside CI (`benches/crossings.toml`) |
| `make midnode` | the up-conversion gain with and without spirals at the core's middle nodes, at tt, ss_hot and ff_cold, outside CI (`benches/midnode.toml`) |
| `make noise-check` | a seeded transient of the core under its LO at tt, whose noise near the LO checks the model's frozen-phase estimate, outside CI (`benches/noise_check.toml`) |
| `make touchstone` | Touchstone files of the IF input and RF output match at every sign-off corner, under `build/touchstone`, outside CI (`benches/sparams.toml`) |
| `make plots` | the datasheet's curves in `doc/` from a whole run (`PLOT_RUN`, by default `build/signoff/aldex`; `RUN_NAME` names it in each footer) |

The datasheet, `doc/datasheet.rst`, gives every row with its source, the model's figures at each corner, the main curves, the middle-node inductor study and the matching. `make results` writes its tables from the same run as the tables above.

`make upconv` and `make test` install the Python packages of `requirements.txt` first, and `make upconv` builds the layouts and joined netlists. CI (`.ci/run`) runs `make test` and `make extract`, then `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails on a verdict other than SIGNOFF PASS or OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level `aldex.spice` with the spirals, the transformer and the wire loads |
| layout/ | one Magic script for each drawn block (aldex_core, if_balun) |
| benches/ | ngspice decks, one a bench |
| aldex/ | tone extraction, the compression fit, the benches' post scripts, the behavioural model and its bench, the finger joining of extracted netlists, and the scripts of the results, plots and Touchstone files |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurement code, their inputs and the planted faults |
| doc/ | the datasheet with its curves, the design review table, the design notes, the layout pictures and their script |

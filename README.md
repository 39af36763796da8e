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

The quadrature pair aldex_iq, two such paths on one transformer with a divide-by-2 LO, is described after the single mixer's results and gain plan.

## Results

The tables are made by `make results` from the last whole run of each configuration. `signoff/aldex.toml` holds every row of the whole circuit, with the drawn core and balun simulated from their extracted layouts and the other blocks from their schematics; `signoff/aldex_core.toml` and `signoff/if_balun.toml` check each drawn block (DRC, LVS and one row on that block extracted). Each table gives the worst figure of each row over the corners (tt; ss at 1.71 V and -40 C; ss at 1.71 V and 85 C; ff at 1.89 V and -40 C, the last three with the resistor and MIM corners), the input common modes and, for the rows with samples, 16 fixed-seed mismatch samples at each. signoff's Status column says "on the schematic" for every row of the whole circuit, because the bias block and the two buffers, which the specification does not draw, are schematics; the Netlists column, added by `make results` from each bench's run, names the drawn blocks that the row's bench simulated from their extracted layouts.

<!-- results:begin -->
From `signoff run signoff/aldex.toml` (signoff 1.6c, 2026-12-21 13:07 UTC) in a checkout of commit e678b42, verdict PASS; signoff labels the rows schematic. The Netlists column names the blocks that each row's bench simulated from their extracted layout; every other block is its schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|
| Whole circuit up-converts, typical, input common mode 0.30 V (transistors) | at least -6 | 0.4685 | dB | tt | 0.4685 | 0.4685 | met on the schematic | aldex_core, if_balun extracted |
| Conversion gain, weaker sideband, 10 MHz IF at -25 dBm, LO 2.44 GHz at 0 dBm (transistors) | at least -6 | -3.025 | dB | ss_hot if_cm=0.25 | -3.025 | 4.4034 | met on the schematic | aldex_core, if_balun extracted |
| Input 1 dB compression point from a three-point sweep (transistors) | at least -15 | -10 | dBm | tt if_cm=0.25 | -10 | -10 | met on the schematic | aldex_core, if_balun extracted |
| LO-to-RF isolation under fixed-seed mismatch, before any trim (transistors) | at least 25 | 27.921 | dB | ff_cold if_cm=0.35 sample 16 | 27.921 | 57.135 | met on the schematic | aldex_core, if_balun extracted |
| Balun output amplitude imbalance at 10 MHz, single-ended drive (transistors) | at least -1, at most 1 | 0.015953 | dB | ss_cold if_cm=0.35 | 0.0071747 | 0.015953 | met on the schematic | aldex_core, if_balun extracted |
| Balun output amplitude imbalance at 50 MHz, single-ended drive (transistors) | at least -1, at most 1 | -0.12255 | dB | ss_hot if_cm=0.35 | -0.12255 | -0.067201 | met on the schematic | aldex_core, if_balun extracted |
| Balun output phase error from 180 degrees at 10 MHz, single-ended drive (transistors) | at least -5, at most 5 | -0.33166 | deg | ss_hot if_cm=0.35 | -0.33166 | -0.11229 | met on the schematic | aldex_core, if_balun extracted |
| Balun output phase error from 180 degrees at 50 MHz, single-ended drive (transistors) | at least -5, at most 5 | -1.0631 | deg | ss_cold if_cm=0.35 | -1.0631 | -0.24032 | met on the schematic | aldex_core, if_balun extracted |
| IF input return loss, worst input and frequency from 1 kHz to 50 MHz (transistors) | at least 10 | 17.6 | dB | ff_cold if_cm=0.25 | 17.6 | 31.276 | met on the schematic | aldex_core, if_balun extracted |
| Supply power, typical, LO and IF applied (transistors) | at most 40 | 35.288 | mW | tt | 35.288 | 35.288 | met on the schematic | aldex_core, if_balun extracted |
| Upper minus lower sideband gain (transistors) | at least -0.5, at most 0.5 | 0.2566 | dB | ff_cold if_cm=0.25 | -0.2418 | 0.2566 | met on the schematic (stretch) | aldex_core, if_balun extracted |
| Cross-feedback loop, differential (positive) injection: dB below unity of the largest loop gain over frequency (transistors) | at least 6 | 16.873 | dB | ff_cold if_cm=0.35 | 16.873 | 18.496 | met on the schematic | aldex_core, if_balun extracted |
| Cross-feedback loop, common-mode (negative) injection: dB below unity of the largest loop gain over frequency (transistors) | at least 6 | 31.729 | dB | ss_hot if_cm=0.35 | 31.729 | 33.427 | met on the schematic | aldex_core, if_balun extracted |
| RF buffer stability factor K with its matching in place, least from 1 MHz to 10 GHz (transistors) | at least 1 | 1.5335 |  | ff_cold | 1.5335 | 4.2998 | met on the schematic | schematic |
| Input third-order intercept point (model) | at least -8 | -2.221 | dBm | ss_cold if_cm=0.35 | -2.221 | 8.818 | met on the schematic | aldex_core, if_balun extracted |
| Model conversion gain minus transistor conversion gain, same corner (model against transistors) | at least -1, at most 1 | 0.18328 | dB | ss_cold if_cm=0.35 | 0.054234 | 0.18328 | met on the schematic | aldex_core, if_balun extracted |
| RF output noise floor, estimated from .noise at the bias point (model) | at most -150 | -144.6 | dBm/Hz | ff_cold if_cm=0.35 | -148.6 | -144.6 | missed on the schematic (stretch) | aldex_core, if_balun extracted |
| Balun common-mode feedback loop, broken at its sense input: phase margin at unity loop gain (transistors) | at least 45 | 58.066 | deg | ss_cold if_cm=0.25 | 58.066 | 65.923 | met on the schematic | aldex_core, if_balun extracted |
| Bias block's middle-node loop, broken inside the loop: phase margin at unity loop gain (transistors) | at least 45 | 71.791 | deg | ss_cold | 71.791 | 76.016 | met on the schematic | aldex_core, if_balun extracted |
| Core lower devices, VDSAT minus VDS at the bias point, least of the four (transistors) | at least 50 | 187.35 | mV | ff_cold if_cm=0.25 | 187.35 | 320.41 | met on the schematic | aldex_core, if_balun extracted |
| Core upper devices, VDS minus VDSAT at the bias point, least of the four (transistors) | at least 50 | 1554.2 | mV | ss_hot if_cm=0.25 | 1554.2 | 1791.5 | met on the schematic | aldex_core, if_balun extracted |
| Core lower devices stay in triode over the whole LO cycle, LO and -25 dBm IF applied: least VDSAT minus VDS (transistors) | at least 0 | 91.178 | mV | ss_cold if_cm=0.35 | 91.178 | 205.69 | met on the schematic | aldex_core, if_balun extracted |
| Core upper devices stay in saturation over the LO cycle: least VDS minus VDSAT (transistors) | at least 50 | 1392 | mV | ss_hot if_cm=0.35 | 1392 | 1674.3 | met on the schematic | aldex_core, if_balun extracted |
| LO swing at the core's upper gates, 2.44 GHz peak per side; above 0.2 V the lower devices leave triode at the cold corners (transistors) | at least 0.08, at most 0.2 | 0.1658 | V | ss_hot if_cm=0.25 | 0.1145 | 0.1658 | met on the schematic | aldex_core, if_balun extracted |
| Weaker-sideband gain in the first IF period against the measured one, so the measurement window is settled (transistors) | at most 0.1 | 0.0069 | dB | ss_cold if_cm=0.25 | 0.0013 | 0.0069 | met on the schematic | aldex_core, if_balun extracted |
| Conversion gain, weaker sideband, LO at 2.410 and 2.4735 GHz with the 10 MHz IF (transistors) | at least -6 | -3.6766 | dB | ss_hot f_lo=2473500000.0 if_cm=0.25 | -3.6766 | 5.2989 | met on the schematic | aldex_core, if_balun extracted |
| Input 1 dB compression point, LO at 2.410 and 2.4735 GHz, from a three-point sweep (transistors) | at least -15 | -10 | dBm | tt f_lo=2410000000.0 if_cm=0.35 | -10 | -10 | met on the schematic | aldex_core, if_balun extracted |
| Conversion gain, weaker sideband, at most +6 dB, LO 2.44 GHz (transistors) | at most 6 | 4.4034 | dB | ff_cold if_cm=0.35 | -3.025 | 4.4034 | met on the schematic | aldex_core, if_balun extracted |
| Conversion gain, weaker sideband, at most +6 dB, LO at 2.410 and 2.4735 GHz (transistors) | at most 6 | 5.3881 | dB | ff_cold f_lo=2473500000.0 if_cm=0.35 | -3.6766 | 5.3881 | met on the schematic | aldex_core, if_balun extracted |
| LO +/- 2 IF spur below the weaker sideband, -25 dBm IF (transistors) | at least 35 | 52.088 | dB | ss_cold if_cm=0.35 | 52.088 | 57.539 | met on the schematic | aldex_core, if_balun extracted |
| Conversion gain under fixed-seed mismatch, every sample, from the isolation bench's run with the IF applied (transistors) | at least -6 | -3.3154 | dB | ss_hot if_cm=0.25 sample 14 | -3.3154 | -2.4861 | met on the schematic | aldex_core, if_balun extracted |
| Sigma of the conversion gain from mismatch, 16 fixed-seed samples (transistors) | at most 0.3 | 0.23273 | dB | ss_cold if_cm=0.35, sigma of 16 samples | 0.17709 | 0.23273 | met on the schematic | aldex_core, if_balun extracted |
| Core lower devices stay in triode over one IF period under fixed-seed mismatch, every sample (transistors) | at least 0 | 85.681 | mV | ss_cold if_cm=0.35 sample 3 | 85.681 | 93.115 | met on the schematic | aldex_core, if_balun extracted |
| Core lower devices, least VDSAT minus VDS over one IF period at -15 dBm (transistors) | at least 0 | 34.452 | mV | ss_cold if_cm=0.35 | 34.452 | 162.43 | met on the schematic | aldex_core, if_balun extracted |
| Balun stage 1, least drain current of either side over one IF period at -15 dBm (transistors) | at least 0.1 | 1.248 | mA | ss_cold if_cm=0.35 | 1.248 | 1.3137 | met on the schematic | aldex_core, if_balun extracted |
| Transformer primary as a winding, driven differentially, Q at 2.44 GHz (lumped model) | at least 7.76, at most 8.24 | 7.9996 |  | tt | 7.9996 | 7.9996 | met on the schematic | aldex_core extracted |
| Transformer secondary, Q at 2.44 GHz (lumped model) | at least 7.76, at most 8.24 | 7.878 |  | tt | 7.878 | 7.878 | met on the schematic | aldex_core extracted |
| Transformer primary resonance with its tuning MIM, core and RF buffer in place (transistors) | at least 2.4, at most 2.4835 | 2.4486 | GHz | tt | 2.4486 | 2.4486 | met on the schematic | aldex_core extracted |
| Transformer primary resonance at every corner: the MIM corners (+/-11.5 %) and no more (transistors) | at least 2.28, at most 2.6 | 2.3629 | GHz | ss_hot | 2.3629 | 2.5146 | met on the schematic | aldex_core extracted |
| Primary impedance at 2.44 GHz below its peak, de-Qed tank (transistors) | at most 1.5 | 0.56043 | dB | ss_hot | 0.0038299 | 0.56043 | met on the schematic | aldex_core extracted |
| Supply current with PD high, IF and LO applied (transistors) | at most 10 | 0.19504 | uA | ss_hot | 0.050165 | 0.19504 | met on the schematic | aldex_core, if_balun extracted |
| From PD falling to the conversion gain within 1 dB of its final value (transistors) | at most 1000 | 440.98 | ns | ss_cold | 383.61 | 440.98 | met on the schematic | aldex_core, if_balun extracted |
| From VDD reaching 1.71 V on a 1 us ramp, PD low, to the conversion gain within 1 dB of its final value (transistors) | at most 1000 | 103.43 | ns | ff_cold | 0 | 103.43 | met on the schematic | aldex_core, if_balun extracted |

From `signoff run signoff/aldex_core.toml` (signoff 1.6c, 2026-12-21 13:09 UTC) in a checkout of commit e678b42, verdict PASS; signoff labels the rows layout. The Netlists column names the blocks that each row's bench simulated from their extracted layout; every other block is its schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|
| Conversion gain, weaker sideband, 10 MHz IF at -25 dBm, LO 2.44 GHz at 0 dBm, with aldex_core extracted (transistors) | at least -6 | -2.9867 | dB | ss_hot if_cm=0.25 | -2.9867 | 4.5348 | met | aldex_core extracted |

From `signoff run signoff/if_balun.toml` (signoff 1.6c, 2026-12-21 13:17 UTC) in a checkout of commit e678b42, verdict PASS; signoff labels the rows layout. The Netlists column names the blocks that each row's bench simulated from their extracted layout; every other block is its schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|
| Balun output phase error from 180 degrees at 50 MHz, single-ended drive, with if_balun extracted (transistors) | at least -5, at most 5 | -0.842 | deg | ss_hot if_cm=0.35 | -0.842 | -0.22621 | met | if_balun extracted |
<!-- results:end -->

Rows that are not met yet, or whose part is not built, stand in `signoff/pending` with their reason. CI prints that list.

## Layout

The core and the balun are drawn in Magic by one script each (`layout/aldex_core.tcl`, `layout/if_balun.tcl`) from the kit's device generators, wired by explicit paths. The core's four IF devices share one common-centroid row (A B C D D C B A A B C D D C B A, dummies at the ends), and its LO devices sit in two mirrored groups, one a drain, so that the LO and output routes are symmetric. The tuning MIM is two anti-parallel halves, so that each output carries one bottom plate. The middle-node and gate tracks are placed so that exchanging cells A with D and B with C maps the wiring onto itself, and VSS tracks lie between the IF and LO tracks. The balun's input pair, stage 2 pair, loads, bleeds and resistor strips are interleaved in common centroid with dummies. Both pass DRC (KLayout and Magic) and LVS in their own configurations, where their locked rows run on Magic's netlist finger by finger. The whole circuit simulates the same netlists with each device's fingers joined into one (`make extract`, `aldex/merge_fingers.py`), every wiring capacitor kept, which leaves 11 transistors of 70 in the core and 27 of 762 in the balun; the joined core gives the gain of Magic's within 0.01 dB at tt. The pictures are made by `doc/layout_png.py` from the GDS that `make layout` writes.

![aldex_core](doc/aldex_core.png)

![if_balun](doc/if_balun.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V. Every figure of the single mixer is taken with VDD held by an ideal source at the pin. The block has no supply decoupling of its own, so VDD must be decoupled on chip. Fed through a bond wire alone, the conversion gain falls and misses the specification's -6 dB at the hot, low-supply crossing with the passives low |
| IFP, IFN | input | baseband, 50 ohm each, DC-coupled, common mode 0.25 to 0.35 V; for single-ended drive IFN is terminated with 50 ohm at the common mode. Each pin draws 0.5 to 2.0 mA of DC current from its source, the more the higher its common mode |
| LOP, LON | input | LO at 2.44 GHz, 0 dBm from 100 ohm differential, AC-coupled on chip |
| RFOUT | output | single-ended 50 ohm, 2.40 to 2.4835 GHz, AC-coupled |
| IBIAS | input | 50 uA sourced into the pin |
| PD | input | power-down, active high, 1.8 V CMOS levels |

## Gain plan

The chain is set for a weaker sideband near 0 dB at tt and inside -4 to +6 dB at every corner, both input common modes and the band's ends. The balun's gain is held near 3, so that at -15 dBm each IF gate swings about 0.09 V against the lower core devices' overdrive of about 0.3 V, and the RF buffer takes up the gain after the core. The core's conversion falls by a factor of about 3 from the fast cold corner to the slow hot one, mostly through mobility. Two things work against that: the LO and RF buffers take their current from a reference that follows the lower devices' overdrive, and the LO tanks are tuned near 2.57 GHz at tt, above the band, so that the MIM-high corners, which are also the slow ones, sit nearer the tanks' peak. The LO swing at the upper gates then runs from about 0.11 V at ff_cold to 0.17 V at ss_hot.

Voltage gain of each stage on the upper sideband at -25 dBm IF, from the upconv bench of the same run (core and balun extracted, other blocks schematic). The balun figure is from the IF pin node to the core's IF gates, differential.

<!-- stages:begin -->
| Run | Balun | Core | Transformer | RF buffer | Weaker sideband (dB) |
|---|---|---|---|---|---|
| ff_cold, LO 2.41 GHz, input common mode 0.25 | 3.13 | 0.214 | 0.773 | 3.37 | 3.32 |
| ff_cold, LO 2.41 GHz, input common mode 0.35 | 3.16 | 0.214 | 0.773 | 3.37 | 3.42 |
| ff_cold, LO 2.4735 GHz, input common mode 0.25 | 3.13 | 0.258 | 0.785 | 3.39 | 5.3 |
| ff_cold, LO 2.4735 GHz, input common mode 0.35 | 3.16 | 0.258 | 0.785 | 3.39 | 5.39 |
| ff_cold, input common mode 0.25 | 3.13 | 0.235 | 0.779 | 3.38 | 4.31 |
| ff_cold, input common mode 0.35 | 3.16 | 0.235 | 0.779 | 3.38 | 4.4 |
| ss_cold, LO 2.41 GHz, input common mode 0.25 | 3.32 | 0.195 | 0.79 | 2.4 | 1.45 |
| ss_cold, LO 2.41 GHz, input common mode 0.35 | 3.39 | 0.195 | 0.79 | 2.4 | 1.64 |
| ss_cold, LO 2.4735 GHz, input common mode 0.25 | 3.32 | 0.175 | 0.801 | 2.4 | 0.618 |
| ss_cold, LO 2.4735 GHz, input common mode 0.35 | 3.39 | 0.175 | 0.801 | 2.4 | 0.801 |
| ss_cold, input common mode 0.25 | 3.32 | 0.188 | 0.795 | 2.4 | 1.2 |
| ss_cold, input common mode 0.35 | 3.39 | 0.188 | 0.795 | 2.4 | 1.38 |
| ss_hot, LO 2.41 GHz, input common mode 0.25 | 3.03 | 0.125 | 0.789 | 2.41 | -2.72 |
| ss_hot, LO 2.41 GHz, input common mode 0.35 | 3.07 | 0.125 | 0.789 | 2.41 | -2.59 |
| ss_hot, LO 2.4735 GHz, input common mode 0.25 | 3.03 | 0.11 | 0.8 | 2.4 | -3.68 |
| ss_hot, LO 2.4735 GHz, input common mode 0.35 | 3.07 | 0.11 | 0.8 | 2.4 | -3.55 |
| ss_hot, input common mode 0.25 | 3.03 | 0.12 | 0.794 | 2.41 | -3.02 |
| ss_hot, input common mode 0.35 | 3.07 | 0.12 | 0.794 | 2.41 | -2.9 |
| tt | 3.15 | 0.171 | 0.786 | 2.63 | 0.469 |
| tt, LO 2.41 GHz, input common mode 0.25 | 3.13 | 0.16 | 0.781 | 2.63 | -0.34 |
| tt, LO 2.41 GHz, input common mode 0.35 | 3.17 | 0.16 | 0.781 | 2.63 | -0.236 |
| tt, LO 2.4735 GHz, input common mode 0.25 | 3.13 | 0.179 | 0.792 | 2.63 | 0.954 |
| tt, LO 2.4735 GHz, input common mode 0.35 | 3.17 | 0.179 | 0.792 | 2.63 | 1.06 |
| tt, input common mode 0.25 | 3.13 | 0.171 | 0.786 | 2.63 | 0.418 |
| tt, input common mode 0.35 | 3.17 | 0.171 | 0.786 | 2.63 | 0.522 |
<!-- stages:end -->

## Quadrature pair (aldex_iq)

The pair puts an I/Q baseband on the carrier with the lower sideband suppressed, as the transmitter of an 802.15.4 or BLE radio needs. Two paths, I and Q, each an if_balun and an aldex_core (the drawn ones, simulated extracted), drive one transformer whose primary is halved to 2 nH, so that the two cores with their own tuning MIMs keep the single mixer's resonance. The LO arrives at twice the carrier, and a static CML divide-by-2 (`spice/lo_divider.spice`) makes the I and Q LO: I is the master latch's output and Q the slave's inverted output, so the Q LO leads the I LO by 90 deg at the cores' upper gates. With I = cos and Q = sin at baseband the wanted tone lies on the upper sideband. Each balun, each LO buffer and the divider takes its own mirrored reference current (`spice/iq_bias.spice`). The RF buffer runs on half the single mixer's reference with a 0.9 kOhm drain de-Q, because the halved primary gives its gate 3 dB more signal and the pair must stay within 60 mW.

```
 IFIP o-->[ if_balun (I) ]====>[ aldex_core (I) ]==+
 IFIN o-->                         ^^ LO I           +==[ XFMR, 2 nH primary ]==[ rf_buffer ]--o RFOUT 50R
 IFQP o-->[ if_balun (Q) ]====>[ aldex_core (Q) ]==+
 IFQN o-->                         ^^ LO Q
 LO2P o-->[ lo_divider: CML master-slave /2 ]--I-->[ lo_buffer (I) ]--> core I upper gates
 LO2N o-->                                    --Q-->[ lo_buffer (Q) ]--> core Q upper gates
 IBIAS, PD -->[ aldex_bias + iq_bias: a mirrored current for each balun, LO buffer and the divider ]
```

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IFIP, IFIN, IFQP, IFQN | input | I and Q baseband, each pair as IFP and IFN of the single mixer (50 ohm each, DC-coupled, common mode 0.25 to 0.35 V) |
| LO2P, LO2N | input | twice the carrier, 4.82 to 4.947 GHz, 0 dBm from 100 ohm differential, AC-coupled on chip |
| RFOUT | output | single-ended 50 ohm, AC-coupled |
| IBIAS | input | 50 uA sourced into the pin |
| PD | input | power-down, active high; keep it high until LO2 is present, because the divider free-runs without it |

The pair's benches feed VDD through a 1 nH, 0.1 ohm bond wire onto the on-chip net, which carries 100 pF of MIM decoupling shared by every block. Its configuration is `signoff/aldex_iq.toml`. The gain is the wanted sideband at RFOUT over the available power of one baseband input, each input at -25 dBm and 10 MHz in quadrature, LO2 at 0 dBm.

### Pair results

Figures at each corner from the pair's up-conversion and divider benches (core and balun extracted, other blocks schematic). Gain, suppression, carrier and LO2 cover both input common modes and LO2 at 4.82, 4.88 and 4.947 GHz; the power is at 4.88 GHz.

<!-- iq_corners:begin -->
From `signoff run signoff/aldex_iq.toml` (signoff 1.6c, 2026-12-21 13:17 UTC) in a checkout of commit e678b42, verdict OPEN; signoff labels the rows schematic.

| Corner | Gain (dB) | Sideband suppression (dB) | Carrier (dBc) | LO2 (dBc) | Q minus I (deg) | Divides 4.6 to 5.2 GHz, -6 and +3 dBm (ratio) | Free-running, input-referred (GHz) | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | -0.31 to 0.86 | 66.2 | 51.3 | 84.2 | 90.016 to 90.038 | 2.0000 | 7.01 | 59.2 to 59.4 |
| ss_cold | -0.72 to 0.10 | 61.9 | 49.8 | 86.4 | 89.969 to 90.021 | 2.0000 | 6.12 | 48.9 to 49.3 |
| ss_hot | -4.55 to -3.71 | 66.3 | 47.6 | 85.7 | 89.957 to 90.012 | 2.0000 | 5.92 | 53.0 to 53.2 |
| ff_cold | 5.03 to 6.92 | 61.1 | 53.5 | 84.5 | 90.016 to 90.073 | 2.0000 | 8.77 | 66.2 to 66.4 |
<!-- iq_corners:end -->

Under fixed-seed mismatch, LO2 at -6 dBm, 0.30 V:

<!-- iq_mismatch:begin -->
| Corner | Samples | Least sideband suppression (dB) | Least carrier (dBc) | Least LO2 (dBc) | Q minus I (deg) | I/Q LO swing ratio (dB) | Gain (dB) |
|---|---|---|---|---|---|---|---|
| ss_cold | 16 | 34.2 | 15.8 | 42.5 | 89.281 to 90.859 | -0.083 to 0.123 | -0.59 to 0.16 |
<!-- iq_mismatch:end -->

![Pair spectrum and mismatch samples](doc/iq_pair.png)

Every row of the pair's configuration:

<!-- iq_results:begin -->
From `signoff run signoff/aldex_iq.toml` (signoff 1.6c, 2026-12-21 13:17 UTC) in a checkout of commit e678b42, verdict OPEN; signoff labels the rows schematic. The Netlists column names the blocks that each row's bench simulated from their extracted layout; every other block is its schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|
| Quadrature pair up-converts, typical, input common mode 0.30 V: wanted sideband over one baseband input's available power (transistors) | at least -6 | 0.4163 | dB | tt | 0.4163 | 0.4163 | met on the schematic | aldex_core, if_balun extracted |
| Quadrature pair conversion gain, wanted sideband, I and Q at -25 dBm and 10 MHz in quadrature, LO2 at 4.88 GHz and 0 dBm (transistors) | at least -6 | -3.9598 | dB | ss_hot if_cm=0.25 | -3.9598 | 6.0752 | met on the schematic | aldex_core, if_balun extracted |
| Pair conversion gain, wanted sideband, LO2 at 4.82 and 4.947 GHz (transistors) | at least -6 | -4.5508 | dB | ss_hot f_lo2=4947000000.0 if_cm=0.25 | -4.5508 | 6.9228 | met on the schematic | aldex_core, if_balun extracted |
| Wanted upper sideband over the lower one, no mismatch (transistors) | at least 40 | 61.886 | dB | ss_cold if_cm=0.35 | 61.886 | 76.691 | met on the schematic | aldex_core, if_balun extracted |
| Wanted upper sideband over the lower one under fixed-seed mismatch, LO2 at -6 dBm, 0.30 V (transistors) | at least 35 | 34.219 | dB | ss_cold plo2=-6 sample 8 | 34.219 | 52.325 | missed on the schematic | aldex_core, if_balun extracted |
| Carrier at RFOUT under the wanted sideband under fixed-seed mismatch, LO2 at -6 dBm, 0.30 V (transistors) | at least 30 | 15.837 | dB | ss_cold plo2=-6 sample 4 | 15.837 | 31.694 | missed on the schematic | aldex_core, if_balun extracted |
| LO2 at RFOUT under the wanted sideband under fixed-seed mismatch, LO2 at -6 dBm, 0.30 V (transistors) | at least 30 | 42.484 | dB | ss_cold plo2=-6 sample 15 | 42.484 | 61.328 | met on the schematic | aldex_core, if_balun extracted |
| Wanted upper sideband over the lower one, typical corner, 0.30 V (transistors) | at least 40 | 70.876 | dB | tt | 70.876 | 70.876 | met on the schematic | aldex_core, if_balun extracted |
| Carrier at RFOUT under the wanted sideband, no mismatch (transistors) | at least 30 | 48.229 | dB | ss_hot if_cm=0.35 | 48.229 | 54.268 | met on the schematic | aldex_core, if_balun extracted |
| LO2 (4.88 GHz) at RFOUT under the wanted sideband, supply through a 1 nH bond wire (transistors) | at least 30 | 84.488 | dB | ff_cold if_cm=0.35 | 84.488 | 90.631 | met on the schematic | aldex_core, if_balun extracted |
| LO phase of Q minus I at the cores' upper gates, signed, fundamental, no mismatch (transistors) | at least 89.5, at most 90.5 | 90.021 | deg | ss_cold if_cm=0.35 | 90.012 | 90.021 | met on the schematic | aldex_core, if_balun extracted |
| LO swing at the Q core's upper gates over the I core's, no mismatch (transistors) | at least -0.05, at most 0.05 | 0.001 | dB | ss_cold if_cm=0.25 | 0.0002 | 0.001 | met on the schematic | aldex_core, if_balun extracted |
| I core's lower devices stay in triode over the LO cycle: least VDSAT minus VDS (transistors) | at least 0 | 106.53 | mV | ff_cold if_cm=0.35 | 106.53 | 233.59 | met on the schematic | aldex_core, if_balun extracted |
| Q core's lower devices stay in triode over the LO cycle: least VDSAT minus VDS (transistors) | at least 0 | 106.55 | mV | ff_cold if_cm=0.35 | 106.55 | 233.56 | met on the schematic | aldex_core, if_balun extracted |
| Pair supply power, typical corner, 0.30 V (transistors) | at most 60 | 59.302 | mW | tt | 59.302 | 59.302 | met on the schematic | aldex_core, if_balun extracted |
| Pair supply current with PD high, baseband and LO2 applied (transistors) | at most 10 | 0.31165 | uA | ss_hot | 0.075661 | 0.31165 | met on the schematic | aldex_core, if_balun extracted |
| Pair start-up from a 150 ns supply ramp, PD low, to the divided LO's output within 1 dB of its final level (transistors) | at most 1000 | 407.38 | ns | ss_cold | 407.38 | 407.38 | met on the schematic | aldex_core, if_balun extracted |
| Pair RF buffer stability factor K with its load and the pair's transformer, least from 1 MHz to 10 GHz (transistors) | at least 1 | 1.4284 |  | ff_cold | 1.4284 | 4.4241 | met on the schematic | schematic |
| LO divider division ratio, least of I and Q, LO2 at 4.6 and 5.2 GHz, -6 and +3 dBm (transistors) | at least 1.999 | 2 |  | tt | 2 | 2 | met on the schematic | aldex_core extracted |
| LO divider division ratio, greatest of I and Q, LO2 at 4.6 and 5.2 GHz, -6 and +3 dBm (transistors) | at most 2.001 | 2 |  | ff_cold | 2 | 2 | met on the schematic | aldex_core extracted |
| LO divider free-running frequency with no LO2, input-referred (twice the output's) (transistors) | at least 5.2 | 5.9248 | GHz | ss_hot | 5.9248 | 8.7665 | met on the schematic | aldex_core extracted |
| Q LO minus I LO at the cores' upper gates, signed, least of the four driven cases (transistors) | at least 89.5 | 90.025 | deg | ss_hot | 90.025 | 90.061 | met on the schematic | aldex_core extracted |
| Q LO minus I LO at the cores' upper gates, signed, greatest of the four driven cases (transistors) | at most 90.5 | 90.073 | deg | ff_cold | 90.053 | 90.073 | met on the schematic | aldex_core extracted |
| LO divider output into the LO buffers, differential peak, least of I and Q and the four cases (transistors) | at least 0.28 | 0.3036 | V | ss_cold | 0.3036 | 0.4075 | met on the schematic | aldex_core extracted |
| LO fundamental at the cores' upper gates, peak per side, least of the four gates and the four cases (transistors) | at least 0.075 | 0.0828 | V | ff_cold | 0.0828 | 0.1199 | met on the schematic | aldex_core extracted |
<!-- iq_results:end -->

## Running it

The project needs `signoff`, the sign-off command installed on this machine, with ngspice and the SKY130 kit under `$PDK_ROOT`, and Python 3.11 with the packages in `requirements.txt`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make upconv` | the up-conversion bench at the typical corner; prints the conversion gain (`gain_db`) and the supply power (`power_mw`) |
| `make iq_upconv` | the quadrature pair's up-conversion bench at the typical corner; prints the wanted sideband's gain, the sideband suppression, the carrier and LO2 levels, the quadrature phase and the power |
| `make test` | the tests of the measurement code (`python3 -m pytest -q tests`) |
| `make layout` | builds the drawn blocks from their Magic scripts under `build/layout` |
| `make extract` | the layouts, then each drawn block's netlist from `signoff extract` with each device's fingers joined, under `build/merged`, as the whole circuit simulates them |
| `make signoff` | the layouts and joined netlists, then a whole sign-off run of every configuration in `signoff/` |
| `make results` | rewrites the tables above from the last whole runs, the pair's included |
| `make crossings` | each block's shortest benches, and the pair's divider bench, at the crossings of the ranges beyond the sign-off corners, once, outside CI (`benches/crossings.toml`, `benches/iq_crossings.toml`) |
| `make midnode` | the up-conversion gain with and without spirals at the core's middle nodes, at tt, ss_hot and ff_cold, outside CI (`benches/midnode.toml`) |
| `make noise-check` | a seeded transient of the core under its LO at tt, whose noise near the LO checks the model's frozen-phase estimate, outside CI (`benches/noise_check.toml`) |
| `make touchstone` | Touchstone files of the IF input and RF output match at every sign-off corner, under `build/touchstone`, outside CI (`benches/sparams.toml`) |
| `make plots` | the datasheet's curves in `doc/` from a whole run (`PLOT_RUN`, by default `build/signoff/aldex`, and `IQ_PLOT_RUN` for the pair, by default `build/signoff/aldex_iq`; `RUN_NAME` names it in each footer) |

The datasheet, `doc/datasheet.rst`, gives every row with its source, the model's figures at each corner, the main curves, the middle-node inductor study and the matching. `make results` writes its tables from the same run as the tables above.

`make upconv` and `make test` install the Python packages of `requirements.txt` first, and `make upconv` builds the layouts and joined netlists. CI (`.ci/run`) runs `make test` and `make extract`, then `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails on a verdict other than SIGNOFF PASS or OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top levels `aldex.spice` and `aldex_iq.spice` with the spirals, the transformers, the decoupling and the wire loads |
| layout/ | one Magic script for each drawn block (aldex_core, if_balun) |
| benches/ | ngspice decks, one a bench |
| aldex/ | tone extraction, the compression fit, the benches' post scripts, the behavioural model and its bench, the finger joining of extracted netlists, and the scripts of the results, plots and Touchstone files |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurement code, their inputs and the planted faults |
| doc/ | the datasheet with its curves, the design review table, the design notes, the layout pictures and their script |

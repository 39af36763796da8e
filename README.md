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

The tables are made by `make results` from the last whole run of each configuration. `signoff/aldex.toml` holds every row of the whole circuit, with the drawn core and balun simulated from their extracted layouts and the other blocks from their schematics; `signoff/aldex_core.toml` and `signoff/if_balun.toml` check each drawn block (DRC, LVS and one row on that block extracted). Each table gives the worst figure of each row over the corners (tt; ss at 1.71 V and -40 C; ss at 1.71 V and 85 C; ff at 1.89 V and -40 C, the last three with the resistor and MIM corners), the input common modes and, for the rows with samples, 16 fixed-seed mismatch samples at each. The Status column says whether the figure came from the schematic or the extracted layout.

<!-- results:begin -->
From `signoff run signoff/aldex.toml` (signoff 1.6c, 2026-12-20 18:09 UTC), verdict OPEN, schematic netlists.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit up-converts, typical, input common mode 0.30 V (transistors) | at least -6 | 0.964 | dB | tt | 0.964 | 0.964 | met on the schematic |
| Conversion gain, weaker sideband, 10 MHz IF at -25 dBm, LO 2.44 GHz at 0 dBm (transistors) | at least -6 | -4.7701 | dB | ss_hot if_cm=0.25 | -4.7701 | 5.5186 | met on the schematic |
| Input 1 dB compression point from a three-point sweep (transistors) | at least -15 | -11.725 | dBm | ss_cold if_cm=0.35 | -11.725 | -1.2736 | met on the schematic |
| LO-to-RF isolation under fixed-seed mismatch, before any trim (transistors) | at least 25 | 32.507 | dB | ff_cold if_cm=0.35 sample 6 | 32.507 | 68.522 | met on the schematic |
| Balun output amplitude imbalance at 10 MHz, single-ended drive (transistors) | at least -1, at most 1 | 0.096136 | dB | ss_hot if_cm=0.25 | 0.050873 | 0.096136 | met on the schematic |
| Balun output amplitude imbalance at 50 MHz, single-ended drive (transistors) | at least -1, at most 1 | 0.21238 | dB | ff_cold if_cm=0.25 | -0.016594 | 0.21238 | met on the schematic |
| Balun output phase error from 180 degrees at 10 MHz, single-ended drive (transistors) | at least -5, at most 5 | 0.60252 | deg | tt if_cm=0.25 | 0.12158 | 0.60252 | met on the schematic |
| Balun output phase error from 180 degrees at 50 MHz, single-ended drive (transistors) | at least -5, at most 5 | 0.55647 | deg | ff_cold if_cm=0.25 | -0.40673 | 0.55647 | met on the schematic |
| IF input return loss, worst input and frequency from 1 kHz to 50 MHz (transistors) | at least 10 | 13.128 | dB | ff_cold if_cm=0.25 | 13.128 | 22.857 | met on the schematic |
| Supply power, typical, LO and IF applied (transistors) | at most 40 | 25.971 | mW | tt | 25.971 | 25.971 | met on the schematic |
| Upper minus lower sideband gain (transistors) | at least -0.5, at most 0.5 | -0.2926 | dB | ss_hot if_cm=0.25 | -0.2926 | 0.2777 | met on the schematic (stretch) |
| Cross-feedback loop, differential (positive) injection: dB below unity of the largest loop gain over frequency (transistors) | at least 6 | 16.743 | dB | ss_hot if_cm=0.35 | 16.743 | 22.157 | met on the schematic |
| Cross-feedback loop, common-mode (negative) injection: dB below unity of the largest loop gain over frequency (transistors) | at least 6 | 35.474 | dB | ss_hot if_cm=0.35 | 35.474 | 40.978 | met on the schematic |
| RF buffer stability factor K with its matching in place, least from 1 MHz to 10 GHz (transistors) | at least 1 | 2.3083 |  | ff_cold | 2.3083 | 6.9747 | met on the schematic |
| Input third-order intercept point (model) | at least -8 |  | dBm |  |  |  | not measured |
| Model conversion gain minus transistor conversion gain, same corner (model against transistors) | at least -1, at most 1 |  | dB |  |  |  | not measured |
| RF output noise floor, estimated from .noise at the bias point (model) | at most -150 |  | dBm/Hz |  |  |  | not measured (stretch) |
| Core lower devices, VDSAT minus VDS at the bias point, least of the four (transistors) | at least 50 | 130.5 | mV | ss_cold if_cm=0.25 | 130.5 | 254.84 | met on the schematic |
| Core upper devices, VDS minus VDSAT at the bias point, least of the four (transistors) | at least 50 | 1555.9 | mV | ss_hot if_cm=0.25 | 1555.9 | 1791 | met on the schematic |
| Core lower devices stay in triode over the whole LO cycle, LO and -25 dBm IF applied: least VDSAT minus VDS (transistors) | at least 0 | 19.969 | mV | ss_cold if_cm=0.35 | 19.969 | 161.99 | met on the schematic |
| Core upper devices stay in saturation over the LO cycle: least VDS minus VDSAT (transistors) | at least 50 | 1448.2 | mV | ss_hot if_cm=0.35 | 1448.2 | 1679 | met on the schematic |
| LO swing at the core's upper gates, 2.44 GHz peak per side; above 0.2 V the lower devices leave triode at the cold corners (transistors) | at least 0.08, at most 0.2 | 0.0978 | V | ss_cold if_cm=0.25 | 0.0978 | 0.152 | met on the schematic |
| Weaker-sideband gain in the first IF period against the measured one, so the measurement window is settled (transistors) | at most 0.1 | 0.0276 | dB | ss_cold if_cm=0.35 | 0.0113 | 0.0276 | met on the schematic |
| Balun common-mode loop, broken at its sense input: phase margin at unity loop gain (transistors) | at least 45 | 59.446 | deg | ss_cold if_cm=0.25 | 59.446 | 66.354 | met on the schematic |
| Transformer primary resonance with its tuning MIM, core and RF buffer in place (transistors) | at least 2.4, at most 2.4835 | 2.4415 | GHz | tt | 2.4415 | 2.4415 | met on the schematic |
| Transformer primary resonance at every corner: the MIM corners (+/-11.5 %) and no more (transistors) | at least 2.28, at most 2.6 | 2.5427 | GHz | ff_cold | 2.3379 | 2.5427 | met on the schematic |
| Primary impedance at 2.44 GHz below its peak, de-Qed tank (transistors) | at most 1.5 | 0.93502 | dB | ss_hot | 0.00076747 | 0.93502 | met on the schematic |
| Supply current with PD high, IF and LO applied (transistors) | at most 10 | 0.3102 | uA | ss_hot | 0.022451 | 0.3102 | met on the schematic |
| From PD falling to the conversion gain within 1 dB of its final value (transistors) | at most 1000 | 365.57 | ns | ss_cold | 328.69 | 365.57 | met on the schematic |
<!-- results:end -->

Rows that are not met yet, or whose part is not built, stand in `signoff/pending` with their reason. CI prints that list.

## Layout

The core and the balun are drawn in Magic by one script each (`layout/aldex_core.tcl`, `layout/if_balun.tcl`) from the kit's device generators, wired by explicit paths. The core's four IF devices share one common-centroid row (A B C D D C B A A B C D D C B A, dummies at the ends), and its LO devices sit in two mirrored groups, one a drain, so that the LO and output routes are symmetric. The balun's input pair, stage 2 pair, loads, bleeds and resistor strips are interleaved in common centroid with dummies. Both pass DRC (KLayout and Magic) and LVS in their own configurations. The pictures are made by `doc/layout_png.py` from the GDS that `make layout` writes.

![aldex_core](doc/aldex_core.png)

![if_balun](doc/if_balun.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IFP, IFN | input | baseband, 50 ohm each, DC-coupled, common mode 0.25 to 0.35 V; for single-ended drive IFN is terminated with 50 ohm at the common mode. Each pin draws 1.2 to 1.5 mA of DC current from its source |
| LOP, LON | input | LO at 2.44 GHz, 0 dBm from 100 ohm differential, AC-coupled on chip |
| RFOUT | output | single-ended 50 ohm, 2.40 to 2.4835 GHz, AC-coupled |
| IBIAS | input | 50 uA sourced into the pin |
| PD | input | power-down, active high, 1.8 V CMOS levels |

## Gain plan

Voltage gain of each stage on the upper sideband at -25 dBm IF, from the upconv bench of the same run (schematic). The balun figure is from the IF pin node to the core's IF gates, differential.

<!-- stages:begin -->
| Run | Balun | Core | Transformer | RF buffer | Weaker sideband (dB) |
|---|---|---|---|---|---|
| ff_cold, input common mode 0.25 | 3.56 | 0.305 | 0.758 | 2.15 | 3 |
| ff_cold, input common mode 0.35 | 4.24 | 0.305 | 0.758 | 2.15 | 5.52 |
| ss_cold, input common mode 0.25 | 4.12 | 0.214 | 0.772 | 1.47 | -0.666 |
| ss_cold, input common mode 0.35 | 5.55 | 0.215 | 0.772 | 1.48 | 3.15 |
| ss_hot, input common mode 0.25 | 3.75 | 0.123 | 0.772 | 1.55 | -4.77 |
| ss_hot, input common mode 0.35 | 4.85 | 0.123 | 0.772 | 1.55 | -1.66 |
| tt | 3.97 | 0.221 | 0.765 | 1.67 | 0.964 |
| tt, input common mode 0.25 | 3.59 | 0.221 | 0.765 | 1.67 | -0.321 |
| tt, input common mode 0.35 | 4.49 | 0.222 | 0.765 | 1.67 | 2.54 |
<!-- stages:end -->

## Running it

The project needs `signoff`, the sign-off command installed on this machine, with ngspice and the SKY130 kit under `$PDK_ROOT`, and Python 3.11 with the packages in `requirements.txt`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make upconv` | the up-conversion bench at the typical corner; prints the conversion gain (`gain_db`) and the supply power (`power_mw`) |
| `make test` | the tests of the measurement code (`python3 -m pytest -q tests`) |
| `make layout` | builds the drawn blocks from their Magic scripts under `build/layout` |
| `make signoff` | the layouts, then a whole sign-off run of every configuration in `signoff/` |
| `make results` | rewrites the tables above from the last whole runs |
| `make crossings` | each block's shortest benches at the crossings of the ranges beyond the sign-off corners, once, outside CI (`benches/crossings.toml`) |

`make upconv` and `make test` install the Python packages of `requirements.txt` first. CI (`.ci/run`) runs `make test` and `make layout`, then `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails on a verdict other than SIGNOFF PASS or OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level `aldex.spice` with the spirals, the transformer and the wire loads |
| layout/ | one Magic script for each drawn block (aldex_core, if_balun) |
| benches/ | ngspice decks, one a bench |
| aldex/ | tone extraction, the compression fit and the benches' post scripts |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurement code, their inputs and the planted faults |
| doc/ | the design review table, the design notes, the layout pictures and their script |

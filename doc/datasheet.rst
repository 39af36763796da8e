ALDEX datasheet
===============

ALDEX is a double-balanced dual-gate direct up-conversion mixer for the transmitter of a
low-power 2.4 GHz ISM radio, on SKY130 with 1.8 V devices. It takes a single-ended, DC-coupled
baseband input and a 0 dBm differential LO, and drives a single-ended 50 ohm RF output. Each of
the core's four cells stacks two nfets. The lower device takes the IF and is held in triode, and
the upper device takes the LO and sits in saturation, so the LO moves the lower device's drain
and with it its transconductance.

::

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

The IF balun is a common-gate stage matched to 50 ohm followed by a degenerated PMOS
common-source pair with resistive cross-feedback. It drives the core's IF gates directly at the
bias VIFB. The core's drains feed a centre-tapped transformer (Q 8, coupling 0.7) tuned by a MIM
inside the core, whose single-ended secondary drives a cascoded common-source buffer matched to
50 ohm. The LO buffer is a differential common-source pair with 2 nH tanks. Every spiral is a
lumped model with a Q of 8 outside the drawn blocks. The core and the balun are drawn in Magic and
simulated from their extracted layouts; the bias block and the two buffers are schematics.

The chain is set for a weaker sideband near 0 dB at tt and inside -4 to +6 dB at every corner,
both input common modes and the band's ends. The balun's gain is held near 3, so that at -15 dBm
each IF gate swings about 0.09 V against the lower core devices' overdrive of about 0.3 V, and the
RF buffer takes up the gain after the core. The core's conversion falls by a factor of about 3 from
the fast cold corner to the slow hot one, mostly through mobility. The LO and RF buffers take their
current from a reference that follows the lower devices' overdrive, and the LO tanks are tuned near
2.57 GHz at tt, above the band, so that the MIM-high corners, which are also the slow ones, sit nearer
the tanks' peak. The LO swing at the upper gates then runs from about 0.11 V at ff_cold to 0.17 V at
ss_hot.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
   * - IFP, IFN
     - input
     - baseband, 50 ohm each, DC-coupled, common mode 0.25 to 0.35 V. For single-ended drive IFN
       is terminated with 50 ohm at the common mode. Each pin draws 0.5 to 2.0 mA from its source,
       the more the higher its common mode
   * - LOP, LON
     - input
     - LO, 2.400 to 2.4835 GHz, 0 dBm from 100 ohm differential, AC-coupled on chip
   * - RFOUT
     - output
     - single-ended 50 ohm, AC-coupled
   * - IBIAS
     - input
     - 50 uA sourced into the pin
   * - PD
     - input
     - power-down, active high, 1.8 V CMOS levels

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply
     - 1.71 to 1.89 V
   * - Supply source
     - Every figure of the single mixer is taken with VDD held by an ideal source at the pin. The
       block has no supply decoupling of its own, so VDD must be decoupled on chip. Fed through a
       bond wire alone, the conversion gain falls and misses the specification's -6 dB at the
       hot, low-supply crossing with the passives low
   * - Temperature
     - -40 to 85 C
   * - IF input common mode
     - 0.25 to 0.35 V
   * - IF
     - 10 MHz in every figure below; the balun is held to its balance at 10 and 50 MHz
   * - LO
     - 0 dBm differential, 2.410 to 2.4735 GHz, so that both sidebands of a 10 MHz IF stay in band
   * - Sign-off corners
     - tt (1.8 V, 27 C); ss at 1.71 V and -40 C; ss at 1.71 V and 85 C; ff at 1.89 V and -40 C,
       the last three with the resistor and MIM corners

Performance
-----------

Every row of the specification and every project row is listed below with its worst figure over
the corners, the input common modes and, for the rows with samples, 16 fixed-seed mismatch samples.
The table is written by ``make results`` from this run:

.. run:begin

From ``signoff run signoff/aldex.toml`` (signoff 1.6c, 2026-12-21 13:07 UTC) in a checkout of commit e678b42, verdict PASS; signoff labels the rows schematic.

.. run:end

The From column says whether a figure comes from the transistors, with the core and balun from
their extracted layouts, or from the model, whose rows come from the model bench of the same run.
The Status column is signoff's, which says "on the schematic" for every row of the whole circuit
because the bias block and the two buffers are schematics.

.. results:begin

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
     - Status
     - From
   * - Whole circuit up-converts, typical, input common mode 0.30 V (transistors)
     - at least -6 dB
     - 0.4685 dB
     - tt
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Conversion gain, weaker sideband, 10 MHz IF at -25 dBm, LO 2.44 GHz at 0 dBm (transistors)
     - at least -6 dB
     - -3.025 dB
     - ss_hot if_cm=0.25
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Input 1 dB compression point from a three-point sweep (transistors)
     - at least -15 dBm
     - -10 dBm
     - tt if_cm=0.25
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - LO-to-RF isolation under fixed-seed mismatch, before any trim (transistors)
     - at least 25 dB
     - 27.921 dB
     - ff_cold if_cm=0.35 sample 16
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Balun output amplitude imbalance at 10 MHz, single-ended drive (transistors)
     - at least -1, at most 1 dB
     - 0.015953 dB
     - ss_cold if_cm=0.35
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Balun output amplitude imbalance at 50 MHz, single-ended drive (transistors)
     - at least -1, at most 1 dB
     - -0.12255 dB
     - ss_hot if_cm=0.35
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Balun output phase error from 180 degrees at 10 MHz, single-ended drive (transistors)
     - at least -5, at most 5 deg
     - -0.33166 deg
     - ss_hot if_cm=0.35
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Balun output phase error from 180 degrees at 50 MHz, single-ended drive (transistors)
     - at least -5, at most 5 deg
     - -1.0631 deg
     - ss_cold if_cm=0.35
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - IF input return loss, worst input and frequency from 1 kHz to 50 MHz (transistors)
     - at least 10 dB
     - 17.6 dB
     - ff_cold if_cm=0.25
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Supply power, typical, LO and IF applied (transistors)
     - at most 40 mW
     - 35.288 mW
     - tt
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Upper minus lower sideband gain (transistors)
     - at least -0.5, at most 0.5 dB
     - 0.2566 dB
     - ff_cold if_cm=0.25
     - met on the schematic (stretch)
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Cross-feedback loop, differential (positive) injection: dB below unity of the largest loop gain over frequency (transistors)
     - at least 6 dB
     - 16.873 dB
     - ff_cold if_cm=0.35
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Cross-feedback loop, common-mode (negative) injection: dB below unity of the largest loop gain over frequency (transistors)
     - at least 6 dB
     - 31.729 dB
     - ss_hot if_cm=0.35
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - RF buffer stability factor K with its matching in place, least from 1 MHz to 10 GHz (transistors)
     - at least 1 
     - 1.5335 
     - ff_cold
     - met on the schematic
     - schematic
   * - Input third-order intercept point (model)
     - at least -8 dBm
     - -2.221 dBm
     - ss_cold if_cm=0.35
     - met on the schematic
     - model, from block runs with aldex_core, if_balun extracted
   * - Model conversion gain minus transistor conversion gain, same corner (model against transistors)
     - at least -1, at most 1 dB
     - 0.18328 dB
     - ss_cold if_cm=0.35
     - met on the schematic
     - model, from block runs with aldex_core, if_balun extracted
   * - RF output noise floor, estimated from .noise at the bias point (model)
     - at most -150 dBm/Hz
     - -144.6 dBm/Hz
     - ff_cold if_cm=0.35
     - missed on the schematic (stretch)
     - model, from block runs with aldex_core, if_balun extracted
   * - Balun common-mode feedback loop, broken at its sense input: phase margin at unity loop gain (transistors)
     - at least 45 deg
     - 58.066 deg
     - ss_cold if_cm=0.25
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Bias block's middle-node loop, broken inside the loop: phase margin at unity loop gain (transistors)
     - at least 45 deg
     - 71.791 deg
     - ss_cold
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Core lower devices, VDSAT minus VDS at the bias point, least of the four (transistors)
     - at least 50 mV
     - 187.35 mV
     - ff_cold if_cm=0.25
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Core upper devices, VDS minus VDSAT at the bias point, least of the four (transistors)
     - at least 50 mV
     - 1554.2 mV
     - ss_hot if_cm=0.25
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Core lower devices stay in triode over the whole LO cycle, LO and -25 dBm IF applied: least VDSAT minus VDS (transistors)
     - at least 0 mV
     - 91.178 mV
     - ss_cold if_cm=0.35
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Core upper devices stay in saturation over the LO cycle: least VDS minus VDSAT (transistors)
     - at least 50 mV
     - 1392 mV
     - ss_hot if_cm=0.35
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - LO swing at the core's upper gates, 2.44 GHz peak per side; above 0.2 V the lower devices leave triode at the cold corners (transistors)
     - at least 0.08, at most 0.2 V
     - 0.1658 V
     - ss_hot if_cm=0.25
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Weaker-sideband gain in the first IF period against the measured one, so the measurement window is settled (transistors)
     - at most 0.1 dB
     - 0.0069 dB
     - ss_cold if_cm=0.25
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Conversion gain, weaker sideband, LO at 2.410 and 2.4735 GHz with the 10 MHz IF (transistors)
     - at least -6 dB
     - -3.6766 dB
     - ss_hot f_lo=2473500000.0 if_cm=0.25
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Input 1 dB compression point, LO at 2.410 and 2.4735 GHz, from a three-point sweep (transistors)
     - at least -15 dBm
     - -10 dBm
     - tt f_lo=2410000000.0 if_cm=0.35
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Conversion gain, weaker sideband, at most +6 dB, LO 2.44 GHz (transistors)
     - at most 6 dB
     - 4.4034 dB
     - ff_cold if_cm=0.35
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Conversion gain, weaker sideband, at most +6 dB, LO at 2.410 and 2.4735 GHz (transistors)
     - at most 6 dB
     - 5.3881 dB
     - ff_cold f_lo=2473500000.0 if_cm=0.35
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - LO +/- 2 IF spur below the weaker sideband, -25 dBm IF (transistors)
     - at least 35 dB
     - 52.088 dB
     - ss_cold if_cm=0.35
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Conversion gain under fixed-seed mismatch, every sample, from the isolation bench's run with the IF applied (transistors)
     - at least -6 dB
     - -3.3154 dB
     - ss_hot if_cm=0.25 sample 14
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Sigma of the conversion gain from mismatch, 16 fixed-seed samples (transistors)
     - at most 0.3 dB
     - 0.23273 dB
     - ss_cold if_cm=0.35, sigma of 16 samples
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Core lower devices stay in triode over one IF period under fixed-seed mismatch, every sample (transistors)
     - at least 0 mV
     - 85.681 mV
     - ss_cold if_cm=0.35 sample 3
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Core lower devices, least VDSAT minus VDS over one IF period at -15 dBm (transistors)
     - at least 0 mV
     - 34.452 mV
     - ss_cold if_cm=0.35
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Balun stage 1, least drain current of either side over one IF period at -15 dBm (transistors)
     - at least 0.1 mA
     - 1.248 mA
     - ss_cold if_cm=0.35
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - Transformer primary as a winding, driven differentially, Q at 2.44 GHz (lumped model)
     - at least 7.76, at most 8.24 
     - 7.9996 
     - tt
     - met on the schematic
     - transistors, aldex_core extracted, other blocks schematic
   * - Transformer secondary, Q at 2.44 GHz (lumped model)
     - at least 7.76, at most 8.24 
     - 7.878 
     - tt
     - met on the schematic
     - transistors, aldex_core extracted, other blocks schematic
   * - Transformer primary resonance with its tuning MIM, core and RF buffer in place (transistors)
     - at least 2.4, at most 2.4835 GHz
     - 2.4486 GHz
     - tt
     - met on the schematic
     - transistors, aldex_core extracted, other blocks schematic
   * - Transformer primary resonance at every corner: the MIM corners (+/-11.5 %) and no more (transistors)
     - at least 2.28, at most 2.6 GHz
     - 2.3629 GHz
     - ss_hot
     - met on the schematic
     - transistors, aldex_core extracted, other blocks schematic
   * - Primary impedance at 2.44 GHz below its peak, de-Qed tank (transistors)
     - at most 1.5 dB
     - 0.56043 dB
     - ss_hot
     - met on the schematic
     - transistors, aldex_core extracted, other blocks schematic
   * - Supply current with PD high, IF and LO applied (transistors)
     - at most 10 uA
     - 0.19504 uA
     - ss_hot
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - From PD falling to the conversion gain within 1 dB of its final value (transistors)
     - at most 1000 ns
     - 440.98 ns
     - ss_cold
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic
   * - From VDD reaching 1.71 V on a 1 us ramp, PD low, to the conversion gain within 1 dB of its final value (transistors)
     - at most 1000 ns
     - 103.43 ns
     - ff_cold
     - met on the schematic
     - transistors, aldex_core, if_balun extracted, other blocks schematic

.. results:end

Behavioural model
-----------------

The model (``aldex/model.py``) describes the chain of balun, core, transformer and RF buffer as
memoryless power series, each stage a small-signal gain with its second- and third-order terms.
The core, transformer and buffer act on the envelope of the LO-frequency signal at their ports.
From the cascaded series it gives the conversion gain, the IIP3 and the two-tone curves, drawn up to
the level where the series strays 1 dB from linear. A wider fit of each stage, up to degree 9, gives
the one-tone compression curve and the P1dB, up to the input level that the fits cover. Its parameters
come from block runs made by the model bench itself, at each corner and common mode, on the same
netlists as the sign-off run:

- the balun's static transfer from two DC sweeps of the IF input (a narrow one for the series, a
  wide one for compression), scaled by its gain at 10 MHz against 1 kHz from an AC run;
- the core's series from a clean 10 MHz tone applied between its IF gates (the balun stays in place
  on its own nodes), read from the envelope's first three harmonics at the primary;
- the RF buffer's series from a double-sideband current driven into the primary, read the same way
  at RFOUT, and the transformer's gain from the core's run;
- the large-signal fits of the core and the buffer from a staircase of IF gate voltages under the LO.

The same bench makes a short run of the whole circuit at -25 dBm and prints the model's gain minus
the transistors' (``gain_error_db``). The LO feedthrough is the core's unbalanced LO at the primary,
from the imbalance of its LO gates and its own halves, plus the balun's offset converted as the IF is.

ngspice has no periodic noise analysis, so the noise floor at 2.45 GHz is an estimate from ``.noise``,
split by source. The noise of the 50 ohm IF source and of the balun between the core's IF gates at
10 MHz, from ``.noise`` at the bias point, is converted as the IF is. The core's own noise is
converted through the LO's modulation of each device's noise: ``.noise`` of the core at 20 frozen LO
phases (its LO gates held at their voltages at each instant, with the circuit's bias) gives each
source's noise in the output current over the LO period, and its harmonics move it to 2.45 GHz
(``aldex.model.converted_density``). The noise already at 2.45 GHz at RFOUT at the bias point (the
core's own, the transformer, the RF buffer, the LO path and the bias) is added. A seeded transient
of the core under its LO (``make noise-check``, in the notes) checks the frozen-phase estimate. The
50 ohm load is noiseless, and the bench checks that the kit's poly resistors make their thermal noise
in ``.noise``.

In this run the model's one-tone gain stays within 1 dB of its small-signal value over the whole range that its fits cover, at every corner, so its P1dB is given as the top of that range, a lower bound. The model bench's figures at every corner and common mode, from the same run (the short transistor
run's LO is the LO line at RFOUT in the whole-circuit run that the gain is compared with):

.. model:begin

.. list-table::
   :header-rows: 1

   * - Run
     - IIP3 (dBm)
     - Input P1dB (dBm)
     - Gain, model minus transistors (dB)
     - Noise floor (dBm/Hz)
     - of which the balun (dBm/Hz)
     - of which the core (dBm/Hz)
     - of which transformer and RF buffer (dBm/Hz)
     - LO feedthrough (dBm)
     - LO, short transistor run (dBm)
   * - ff_cold, 0.25 V
     - 8.20
     - at least -6.50
     - 0.16
     - -144.62
     - -150.60
     - -146.50
     - -154.92
     - -74.03
     - -71.09
   * - ff_cold, 0.35 V
     - 8.79
     - at least -6.75
     - 0.16
     - -144.60
     - -150.53
     - -146.50
     - -154.92
     - -74.35
     - -70.64
   * - ss_cold, 0.25 V
     - -1.86
     - at least -7.50
     - 0.18
     - -148.60
     - -154.84
     - -150.66
     - -157.36
     - -75.43
     - -70.43
   * - ss_cold, 0.35 V
     - -2.22
     - at least -8.00
     - 0.18
     - -148.59
     - -154.79
     - -150.66
     - -157.36
     - -75.35
     - -69.54
   * - ss_hot, 0.25 V
     - 8.82
     - at least -6.50
     - 0.16
     - -148.16
     - -157.16
     - -149.85
     - -155.29
     - -73.12
     - -73.74
   * - ss_hot, 0.35 V
     - 7.48
     - at least -6.50
     - 0.16
     - -148.15
     - -157.06
     - -149.85
     - -155.29
     - -73.12
     - -73.30
   * - tt, 0.25 V
     - 1.26
     - at least -6.50
     - 0.06
     - -146.74
     - -154.17
     - -148.47
     - -155.16
     - -75.48
     - -72.42
   * - tt, 0.35 V
     - 1.04
     - at least -6.50
     - 0.05
     - -146.72
     - -154.09
     - -148.47
     - -155.16
     - -75.48
     - -72.07
   * - Worst
     - -2.22 (ss_cold, 0.35 V)
     - at least -8.00 (ss_cold, 0.35 V)
     - 0.18 (ss_cold, 0.35 V)
     - -144.60 (ff_cold, 0.35 V)
     - -150.53 (ff_cold, 0.35 V)
     - -146.50 (ff_cold, 0.25 V)
     - -154.92 (ff_cold, 0.25 V)
     - -73.12 (ss_hot, 0.35 V)
     - -69.54 (ss_cold, 0.35 V)

.. model:end

Main curves
-----------

.. image:: gain_band.png

.. image:: compression.png

.. image:: lo_isolation.png

.. image:: balun_response.png

.. image:: rf_spectrum.png

Middle-node inductor
--------------------

No inductor is placed at the node between the stacked devices. That node is set by the upper
device's source conductance and the triode lower device, about 18 mS against 190 fF at tt, so its
pole lies near 15 GHz and a spiral has little to resonate. ``make midnode`` runs the up-conversion
bench with a 42 nH, Q 8 spiral (80.5 ohm) between the middle nodes of cells A and C and another
between B and D, each pair with the same IF gate and opposite LO gates, so that no DC or IF current
flows in the spirals. Each route to the spiral is estimated at 4 ohm and 20 fF. The figures below
are from the commands of ``make midnode`` run on commit 390ec3a (2026-12-21), whose circuit is that of
this datasheet: weaker-sideband gain, core and balun extracted, LO at 2.44 GHz, -25 dBm IF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode
     - Without (dB)
     - With spirals (dB)
     - Difference (dB)
   * - tt
     - 0.25 V
     - 0.42
     - 0.30
     - -0.11
   * - tt
     - 0.35 V
     - 0.52
     - 0.41
     - -0.11
   * - ss_hot
     - 0.25 V
     - -3.02
     - -3.04
     - -0.02
   * - ss_hot
     - 0.35 V
     - -2.90
     - -2.92
     - -0.02
   * - ff_cold
     - 0.25 V
     - 4.31
     - 4.20
     - -0.10
   * - ff_cold
     - 0.35 V
     - 4.40
     - 4.30
     - -0.10

At tt, 0.25 V, spirals of 29.4, 42, 58.8 and 84 nH gave -0.28, -0.11, -0.05 and -0.02 dB against
none. The spirals cost gain at every corner run, so we leave them out. Spirals that large would
also sit near their own self-resonance, which the lumped model leaves out.

Matching
--------

``make touchstone`` writes the IF input (IFP and IFN, a two-port) and the RF output (a one-port,
the LO and IF sources at rest) at every sign-off corner and both common modes as Touchstone files
under ``build/touchstone``, from ngspice's ``.sp`` analysis and scikit-rf. From its commands run on
commit 390ec3a (2026-12-21), whose circuit is that of this datasheet (core and balun extracted), the
IF input return loss was at least 17.6 dB from 100 kHz to 50 MHz (ff at -40 C, 0.25 V, IFP at
50 MHz), and the RF output's S22 at most -10.8 dB from 2.400 to 2.4835 GHz (ss at 85 C, 0.35 V, at
2.4835 GHz). The RF buffer's 390 ohm load, raised from 270 ohm for gain at the slow hot corner,
moved S22 from -14.3 dB. No limit of the specification applies to S22.

Quadrature pair (aldex_iq)
--------------------------

The pair (``spice/aldex_iq.spice``) puts an I/Q baseband on the carrier with the lower sideband
suppressed. Two paths, each a balun and a drawn core, share a transformer whose primary is halved
to 2 nH, one RF buffer and a static CML divide-by-2 that takes LO2 at twice the carrier (4.82 to
4.947 GHz, 0 dBm from 100 ohm differential). I is the master latch's output and Q the slave's
inverted output, so that the Q LO leads the I LO by 90 deg and I = cos, Q = sin at baseband puts
the wanted tone on the upper sideband. The RF buffer runs on half the single mixer's reference
with a 0.9 kOhm drain de-Q. Its ports and block diagram are in the README. The pair's benches
feed VDD through a 1 nH, 0.1 ohm bond wire onto an on-chip net with 100 pF of MIM decoupling.

The figures below are made by ``make results`` from the last whole run of ``signoff/aldex_iq.toml``
(core and balun extracted, other blocks schematic). Gain, suppression, carrier and LO2 cover both
input common modes and LO2 at 4.82, 4.88 and 4.947 GHz at 0 dBm; the power is at 4.88 GHz.

.. iq_corners:begin

From ``signoff run signoff/aldex_iq.toml`` (signoff 1.6c, 2026-12-21 13:17 UTC) in a checkout of commit e678b42, verdict OPEN; signoff labels the rows schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Sideband suppression (dB)
     - Carrier (dBc)
     - LO2 (dBc)
     - Q minus I (deg)
     - Divides 4.6 to 5.2 GHz, -6 and +3 dBm (ratio)
     - Free-running, input-referred (GHz)
     - Power (mW)
   * - tt
     - -0.31 to 0.86
     - 66.2
     - 51.3
     - 84.2
     - 90.016 to 90.038
     - 2.0000
     - 7.01
     - 59.2 to 59.4
   * - ss_cold
     - -0.72 to 0.10
     - 61.9
     - 49.8
     - 86.4
     - 89.969 to 90.021
     - 2.0000
     - 6.12
     - 48.9 to 49.3
   * - ss_hot
     - -4.55 to -3.71
     - 66.3
     - 47.6
     - 85.7
     - 89.957 to 90.012
     - 2.0000
     - 5.92
     - 53.0 to 53.2
   * - ff_cold
     - 5.03 to 6.92
     - 61.1
     - 53.5
     - 84.5
     - 90.016 to 90.073
     - 2.0000
     - 8.77
     - 66.2 to 66.4

.. iq_corners:end

Under fixed-seed mismatch (16 samples, LO2 at -6 dBm, 0.30 V) the sideband suppression and the
carrier miss the pair's rows of 35 and 30 dB. Both are listed in ``signoff/pending`` with their
records. The carrier follows the IF gates' offsets in the reused core and balun, and no trim is
provided.

.. iq_mismatch:begin

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Least sideband suppression (dB)
     - Least carrier (dBc)
     - Least LO2 (dBc)
     - Q minus I (deg)
     - I/Q LO swing ratio (dB)
     - Gain (dB)
   * - ss_cold
     - 16
     - 34.2
     - 15.8
     - 42.5
     - 89.281 to 90.859
     - -0.083 to 0.123
     - -0.59 to 0.16

.. iq_mismatch:end

Layout
------

.. image:: aldex_core.png

.. image:: if_balun.png

.subckt rf_buffer VDD VSS IN VRFB RFD RFOUT IREF rdeq_length=5.6

* GATE BIAS THROUGH THE SECONDARY
XMREPLICA IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22  $ sixteen XMAMP fingers at its density, 1.1 mA at tt, so the replica's offset moves the gain by about 0.1 dB
XRBIAS IREF VRFB VSS sky130_fd_pr__res_high_po_0p35 L=10  $ 11 kOhm, keeps the winding current out of the bias pin
XCBIAS VRFB VSS sky130_fd_pr__cap_mim_m3_1 W=44 L=44  $ 3.9 pF, 17 ohm at 2.44 GHz against 1 kOhm at the gate

* CASCODE GATE
XRCASCODE VDD CASCODE VSS sky130_fd_pr__res_high_po_0p35 L=10  $ carries no current, so the gate sits at VDD
XCCASCODE CASCODE VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31  $ 1.9 pF, local RF ground for the cascode gate

* AMPLIFIER
* Each XMAMP finger runs at the replica's density, about 67 uA at tt, so the gain follows the
* finger count. More fingers load the secondary: going from 48 to 60 moved the primary from
* 2.44 to 2.37 GHz, and the core's tuning MIM had to follow.
XMAMP MIDDLE IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328.1  $ 60 fingers, 4.0 mA at tt, gain near 2.6
XMCASCODE RFD CASCODE MIDDLE VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ 12 fingers, 4.0 mA at tt and 4.8 mA at ff_cold

* OUTPUT MATCH
XRDEQ RFD VDD VSS sky130_fd_pr__res_high_po_5p73 L={rdeq_length}  $ 390 ohm at 5.6 um, more gain than 270 ohm for the same current; K stays near 1.5 at ff_cold
XCSERIES RFD RFOUT sky130_fd_pr__cap_mim_m3_1 W=19.5 L=19.5  $ 0.77 pF, 200 ohm to 50 ohm, centred for the MIM corners
XRBLEED RFOUT VSS VSS sky130_fd_pr__res_high_po_0p35 L=10  $ 11 kOhm DC path for RFOUT, 0.5 % of the load
.ends rf_buffer

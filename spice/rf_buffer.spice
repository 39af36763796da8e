.subckt rf_buffer VDD VSS IN VRFB RFD RFOUT IREF

* GATE BIAS THROUGH THE SECONDARY
XMREPLICA IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22  $ one finger of XMAMP at 50 uA
XRBIAS IREF VRFB VSS sky130_fd_pr__res_high_po_0p35 L=10  $ 11 kOhm, keeps the winding current out of the bias pin
XCBIAS VRFB VSS sky130_fd_pr__cap_mim_m3_1 W=44 L=44  $ 3.9 pF, 17 ohm at 2.44 GHz against 1 kOhm at the gate

* CASCODE GATE
XRCASCODE VDD CASCODE VSS sky130_fd_pr__res_high_po_0p35 L=10  $ carries no current, so the gate sits at VDD
XCCASCODE CASCODE VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31  $ 1.9 pF, local RF ground for the cascode gate

* AMPLIFIER
* The gain from IN to RFOUT is set by the finger count of XMAMP, because each finger runs at
* the replica's 50 uA (55 uA with DIBL) and adds about 0.036 at tt: nf=14 gives 0.5, nf=56
* gives 1.85 at 2.9 mA. For 2.0, raise XRDEQ to L=5 as well. More fingers load the secondary,
* so the primary resonance falls (2.27 GHz at nf=56) and the core's tuning MIM must follow.
XMAMP MIDDLE IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328.1  $ 48 fingers, 2.6 mA, gain near 1.7
XMCASCODE RFD CASCODE MIDDLE VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ sized for 3 mA, the top of the gain range

* OUTPUT MATCH
XRDEQ RFD VDD VSS sky130_fd_pr__res_high_po_5p73 L=4.9  $ 270 ohm, about 200 ohm at the drain with the 7 nH spiral
XCSERIES RFD RFOUT sky130_fd_pr__cap_mim_m3_1 W=19.5 L=19.5  $ 0.77 pF, 200 ohm to 50 ohm, centred for the MIM corners
XRBLEED RFOUT VSS VSS sky130_fd_pr__res_high_po_0p35 L=10  $ 11 kOhm DC path for RFOUT, 0.5 % of the load
.ends rf_buffer

* ALDEX dual-gate double-balanced core
.subckt aldex_core OUTP OUTN IFP IFN LOP LON VLOB VSS

* CELL A (IF+, LO+) AND CELL B (IF-, LO-) INTO OUTP
XMAL MA IFP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9  $ long for matching; 0.51 mA and 50 mV drain at tt
XMAU OUTP LGP MA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ short for fT; same finger density as the bias replica
XMBL MB IFN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMBU OUTP LGN MB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* CELL C (IF+, LO-) AND CELL D (IF-, LO+) INTO OUTN
XMCL MC IFP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMCU OUTN LGN MC VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMDL MD IFN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMDU OUTN LGP MD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* LO COUPLING AND GATE BIAS
XCLP LOP LGP sky130_fd_pr__cap_mim_m3_1 W=22 L=22  $ 1 pF, about 10x the two upper gates
XCLN LON LGN sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XRLP VLOB LGP VSS sky130_fd_pr__res_high_po_0p69 L=41  $ 20 kOhm, corner far below the LO
XRLN VLOB LGN VSS sky130_fd_pr__res_high_po_0p69 L=41

* PRIMARY TUNING AND DE-Q
XCTA OUTN OUTP sky130_fd_pr__cap_mim_m3_1 W=8.5 L=19.2  $ anti-parallel halves, so each output carries one bottom plate
XCTB OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=8.5 L=19.2  $ 2.45 GHz at tt with the drain load, 2.36 and 2.51 GHz at the MIM corners
XRQ OUTP OUTN VSS sky130_fd_pr__res_high_po_1p41 L=1.75  $ 650 ohm, loaded Q near 5

* OFFSET BUDGET
* A mismatch within a pair that shares a drain leaks LO to the primary as an
* offset between the IF gates would. Sensitivity is that equivalent IF-gate
* offset per mV of threshold difference, from a 15 ns LO run at tt with one
* gate offset by 1 mV (scratch bench). Sigma is the kit's threshold mismatch.
*
* | Pair                 | Devices              | Sensitivity | Sigma   | At IF gates |
* |----------------------|----------------------|-------------|---------|-------------|
* | Lower, A-B and C-D   | 64/0.5 lvt           | 0.50 mV/mV  | 1.36 mV | 0.68 mV     |
* | Upper, A-B and C-D   | 40/0.15              | 0.44 mV/mV  | 2.67 mV | 1.18 mV     |
* | Total, four pairs    |                      |             |         | 1.93 mV     |
.ends aldex_core

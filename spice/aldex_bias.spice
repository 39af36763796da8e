* ALDEX bias and power-down
.subckt aldex_bias VDD VSS IBIAS PD PDH VIFB VLOB IBAL ILO IRF

* POWER-DOWN BUFFER
XPI1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI2 PDH PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives the balun header gate
XNI2 PDH PDB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE AND NFET MIRRORS
XN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ 50 uA at 0.25 V overdrive
XNS IBIAS PDH VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sinks the bench current in power-down
XN1 IBAL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ 50 uA out of the balun
XN2 PG IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ 50 uA into the pfet mirror

* PFET MIRRORS
XP0 PG PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 50 uA at 0.3 V overdrive
XPS PG PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds the mirror off in power-down
XP3 VIFB PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 50 uA into a replica of one finger in eight
XP4 VLOB PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* OVERDRIVE-TRACKING REFERENCE FOR THE LO AND RF BUFFERS
* XVI copies the core's lower device at a low current density, so the drop
* across XVR is the lower devices' overdrive, which goes as 1/k. The LO swing
* then rises where mobility falls, and the core's conversion gain holds over
* temperature. The LO tank de-Q and XVR are the same resistor type, so the
* resistor corner cancels in the swing.
XVI GB VIFB VX VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74  $ wide, so its own overdrive is small
XVR VX VSS VSS sky130_fd_pr__res_high_po_2p85 L=40  $ 4.7 kOhm, 50 uA at tt
XGP2 GB GB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XP1 ILO GB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 50 uA at tt into the LO buffer
XP2 IRF GB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 50 uA at tt into the RF buffer

* REPLICA DUAL-GATE CELL, ONE FINGER OF EACH CORE DEVICE
XRL RM VIFB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRU VIFB VLOB RM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* UPPER-GATE BIAS: VGS OF AN UPPER FINGER PLUS THE MIDDLE-NODE TARGET
XVU VLOB VLOB VS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRM VS VSS VSS sky130_fd_pr__res_high_po_2p85 L=5.1  $ 700 ohm, 35 mV middle node at 50 uA

* POWER-DOWN CLAMPS
XNF VIFB PDH VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL VLOB PDH VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG GB PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends aldex_bias

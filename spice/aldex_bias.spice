* ALDEX bias and power-down
.subckt aldex_bias VDD VSS IBIAS PD PDH VIFB VLOB IBAL ILO IRF VIFR PG GB rf_units=16
* VIFR is XRL's gate. The top level joins it to VIFB, and the bias loop testbench
* opens the middle-node loop there. PG and GB are the pfet mirrors' gate lines,
* brought out for the quadrature pair's extra copies (iq_bias); both are pulled
* to VDD in power-down.

* POWER-DOWN BUFFER
XPI1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI2 PDH PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives the balun header gate
XNI2 PDH PDB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NFET MIRRORS
* The mirror error lands in the core current and the LO swing, and it falls as 1/L at a
* fixed current, so the mirrors are long rather than wide.
XN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 50 uA at 0.27 V overdrive
XNS IBIAS PDH VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sinks the bench current in power-down
XN1 IBAL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 50 uA out of the balun
XN2 PG IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=2 mult=2  $ 100 uA, charges the pfet gates in 0.2 us at wake-up

* PFET MIRRORS, 40/2 UNITS AT 50 UA
XP0 PG PG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m=2 mult=2
XPS PG PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds the mirror off in power-down
XP3 VLOB PG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m=17 mult=17  $ 0.85 mA into the replica stack, for overdrive at the cold corners
XP4 VIFB PG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XP5 CG PG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* OVERDRIVE-TRACKING REFERENCE FOR THE LO AND RF BUFFERS
* XVI copies the core's lower device at a low current density, so the drop
* across XVR is the lower devices' overdrive, which goes as 1/k. The LO swing
* then rises where mobility falls, and the core's conversion gain holds over
* temperature. The LO tank de-Q and XVR are the same resistor type, so the
* resistor corner cancels in the swing.
XVI GB VIFB VX VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 m=2 mult=2  $ wide, so its own overdrive is small
XVR0 VX VSS VSS sky130_fd_pr__res_high_po_2p85 L=40  $ two 4.7 kOhm strips, 100 uA at tt
XVR1 VX VSS VSS sky130_fd_pr__res_high_po_2p85 L=40
XGP2 GB GB VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 m=2 mult=2  $ 80/2 units; a lower VSG leaves XVI in saturation at ss_hot
XP1 ILO GB VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 m=8 mult=8  $ 0.54 mA at tt into the LO buffer's eight-finger reference; the LO swing follows it 1:1
XP2 IRF GB VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 m={rf_units} mult={rf_units}  $ 1.1 mA at tt with 16 units into the RF buffer's sixteen-finger replica

* REPLICA STACK AT 50 UA A FINGER
* XRU sets VLOB and XRL sets VIFB, each from many core fingers. An offset of
* XRU against the core's uppers then moves the core current by about 1 % a
* millivolt, and its middle node by a third of the offset.
XRU VLOB VLOB RM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=15 mult=15
XRL RM VIFR VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16 mult=16  $ XRU's 0.85 mA and XCA's 50 uA

* MIDDLE-NODE LOOP
* XCA is a common-gate stage from RM to VIFB at twice XCB's width, so RM settles
* where XCA's VGS equals XCB's: their difference, which grows with temperature,
* above the 4 mV across XRM. The target is 32 mV at tt, 26 to 28 mV at the cold
* corners, where the lower devices need overdrive for the trough of a -15 dBm IF,
* and 37 mV at ss_hot, where VIFB must stay under the balun's common-mode ceiling.
* VIFB moves six times as far as RM, so the pair is large and matched, and XP4
* and XP5 match.
XCA VIFB CG RM VSS sky130_fd_pr__nfet_01v8 L=2 W=800 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78
XCB CG CG VM VSS sky130_fd_pr__nfet_01v8 L=2 W=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
XRM0 VM VSS VSS sky130_fd_pr__res_high_po_5p73 L=0.5  $ 90 ohm, mostly contact head

* POWER-DOWN CLAMPS
XNF VIFB PDH VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL VLOB PDH VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG GB PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends aldex_bias

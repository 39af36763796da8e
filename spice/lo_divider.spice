.subckt lo_divider VDD VSS CKP CKN IP IN QP QN IREF

* REFERENCE AND CLOCK BIAS
* IREF flows through XRSHIFT into the mirror diode, so the clock gate bias sits
* one mirror VGS plus about 0.25 V above VSS and the tails keep that much VDS.
* Nothing else biases the divider, so it draws no current when IREF is zero.
XMREF TREF TREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32  $ 0.2 mA at about 0.15 V overdrive
XRSHIFT IREF TREF VSS sky130_fd_pr__res_high_po_1p41 L=4.3  $ 1.25 kOhm, 0.25 V of tail VDS at tt
XCREF TREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16  $ 0.5 pF, holds the tail gates against the clock
XCCLK IREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* CLOCK COUPLING
XCCKP CKP GCKP sky130_fd_pr__cap_mim_m3_1 W=16 L=16  $ 0.5 pF against about 40 fF of two clock gates
XCCKN CKN GCKN sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XRCKP GCKP IREF VSS sky130_fd_pr__res_high_po_0p35 L=20  $ 23 kOhm, high-pass corner near 14 MHz
XRCKN GCKN IREF VSS sky130_fd_pr__res_high_po_0p35 L=20

* MASTER, TRACKS WHILE CKP IS HIGH
XMTAILM TAILM TREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=150 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28  $ five times the reference, 1 mA
XMCKTM TRACKM GCKP TAILM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32  $ steers the whole tail on 0.3 V of clock
XMCKHM HOLDM GCKN TAILM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMTRMN IN QP TRACKM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ small, so the other latch sees little gate load
XMTRMP IP QN TRACKM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ the slave's inverted output, so the pair divides
XMHOMP IP IN HOLDM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ loop gain near 2 with the load
XMHOMN IN IP HOLDM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRLMP VDD IP VSS sky130_fd_pr__res_high_po_5p73 L=6.45  $ 400 ohm, 0.4 V differential peak on 1 mA
XRLMN VDD IN VSS sky130_fd_pr__res_high_po_5p73 L=6.45

* SLAVE, TRACKS WHILE CKN IS HIGH
* The slave's P output is QN and its N output QP. That inverted output leads the
* master by a quarter of the output period, while the slave's direct output would
* lag and put the wanted tone on the lower sideband.
XMTAILS TAILS TREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=150 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
XMCKTS TRACKS GCKN TAILS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMCKHS HOLDS GCKP TAILS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMTRSN QP IP TRACKS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMTRSP QN IN TRACKS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMHOSP QN QP HOLDS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMHOSN QP QN HOLDS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRLSP VDD QN VSS sky130_fd_pr__res_high_po_5p73 L=6.45
XRLSN VDD QP VSS sky130_fd_pr__res_high_po_5p73 L=6.45
.ends lo_divider

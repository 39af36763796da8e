.subckt lo_divider VDD VSS CKP CKN IP IN QP QN IREF

* REFERENCE AND CLOCK BIAS
* IREF flows through XRSHIFT into the mirror diode, so the clock gate bias sits
* about 0.4 V above the mirror's VGS and the tails keep 0.23 to 0.33 V of VDS.
* Nothing else biases the divider, so it draws no current when IREF is zero.
XMREF TREF TREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32  $ 0.2 mA at 0.77 V VGS
XRSHIFT IREF TREF VSS sky130_fd_pr__res_high_po_1p41 L=7.6  $ 2.26 kOhm
XCREF TREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16  $ 0.5 pF, holds the tail gates against the clock
XCCLK IREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* CLOCK COUPLING
XCCKP CKP GCKP sky130_fd_pr__cap_mim_m3_1 W=22 L=22  $ 1 pF against about 0.2 pF of two clock gates
XCCKN CKN GCKN sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XRCKP GCKP IREF VSS sky130_fd_pr__res_high_po_0p35 L=20  $ 23 kOhm, high-pass corner near 14 MHz
XRCKN GCKN IREF VSS sky130_fd_pr__res_high_po_0p35 L=20

* MASTER, TRACKS WHILE CKP IS HIGH
* At 1 mA a tail, with an LO buffer on each output, the divider free-runs at
* 4.45 GHz input-referred at ss_hot, under the top of the input range, so the
* tails run six times IREF (1.15 mA at tt).
XMTAILM TAILM TREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=180 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02  $ six reference fingers
XMCKTM TRACKM GCKP TAILM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ its offset moves the clock's crossings, so it is wide: 0.26 deg sigma of quadrature at ss_cold, -6 dBm
XMCKHM HOLDM GCKN TAILM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XMTRMN IN QP TRACKM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ the slave's inverted output, so the pair divides
XMTRMP IP QN TRACKM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ at 10 um the output reached half its swing
XMHOMP IP IN HOLDM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ loop gain above 1 on half the tail, so the divider free-runs
XMHOMN IN IP HOLDM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRLMP VDD IP VSS sky130_fd_pr__res_high_po_5p73 L=5.03  $ 420 ohm, 0.3 to 0.44 V differential peak over the corners
XRLMN VDD IN VSS sky130_fd_pr__res_high_po_5p73 L=5.03

* SLAVE, TRACKS WHILE CKN IS HIGH
* The slave's P output is QN and its N output QP. That inverted output leads the
* master by a quarter of the output period, while the slave's direct output would
* lag and put the wanted tone on the lower sideband.
XMTAILS TAILS TREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=180 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02
XMCKTS TRACKS GCKN TAILS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XMCKHS HOLDS GCKP TAILS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XMTRSN QP IP TRACKS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMTRSP QN IN TRACKS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMHOSP QN QP HOLDS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMHOSN QP QN HOLDS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRLSP VDD QN VSS sky130_fd_pr__res_high_po_5p73 L=5.03
XRLSN VDD QP VSS sky130_fd_pr__res_high_po_5p73 L=5.03
.ends lo_divider

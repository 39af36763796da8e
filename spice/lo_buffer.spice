.subckt lo_buffer VDD VSS INP INN OUTP OUTN IREF

* TAIL MIRROR
* The swing at the core's upper gates follows the tail current, about 5 mV per tail finger
* at tt. Retune it with nf and W of XMTAIL together (5 um a finger). The pair is long and
* wide, four times the area of 2.5/0.5 um fingers at the same overdrive, because its offset
* sets the LO swing and with it the conversion gain.
XMREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ eight tail fingers at 68 uA each, 0.54 mA at tt
XMTAIL TAIL IREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=130 nf=26 ad=18.85 as=20.3 pd=140.14 ps=150.8  $ 26 fingers, 1.7 mA at tt; 0.11 to 0.17 V peak at the upper gates over the corners

* GATE BIAS REPLICA
XMSINK PMIRROR IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 50 uA into the pfet mirror
XMPDIODE PMIRROR PMIRROR VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ wide for VSG near 1.25 V at ss_cold
XMPSOURCE GBIAS PMIRROR VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ 0.4 V of VSD left at 1.71 V
XMREPLICA GBIAS GBIAS TREPLICA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pair VGS at half the tail, within a few mV
XRTAIL TREPLICA VSS VSS sky130_fd_pr__res_high_po_0p69 L=14  $ 7.1 kOhm, tail drain near 0.33 V, 0.1 V above its VDSAT
XCBIAS GBIAS VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20  $ 0.8 pF

* INPUT COUPLING
XCINP INP GATEP sky130_fd_pr__cap_mim_m3_1 W=22 L=22  $ 1 pF, keeps 95 % of the LO at the gate
XCINN INN GATEN sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XRBIASP GATEP GBIAS VSS sky130_fd_pr__res_high_po_0p35 L=20  $ 22.8 kOhm, high-pass corner at 7 MHz
XRBIASN GATEN GBIAS VSS sky130_fd_pr__res_high_po_0p35 L=20

* PAIR
XM1 OUTP GATEP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ steers the whole tail on 0.45 V of LO
XM2 OUTN GATEN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* TANK
* The tank is tuned near 2.57 GHz at tt, above the band. The MIM-high corners are also the slow
* ones, whose core converts least, and they land nearer the peak than the fast MIM-low corner, so
* the LO swing at 2.44 GHz rises where the core's conversion falls.
* The de-Q resistors go from each drain to VDD, not across the tank, so that they also damp the
* common-mode resonance of the spirals and the drain capacitance near 15 GHz. Placed across the
* tank they leave a 0.12 V ring at the sixth LO harmonic on the core's upper gates.
XCTANK OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=21 L=21  $ 0.88 pF across
XRDEQP OUTP VDD VSS sky130_fd_pr__res_high_po_5p73 L=6  $ 410 ohm, loaded Q near 5
XRDEQN OUTN VDD VSS sky130_fd_pr__res_high_po_5p73 L=6
.ends lo_buffer

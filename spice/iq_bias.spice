* ALDEX quadrature pair: the bias currents that the single mixer's aldex_bias
* does not make. Each is its own mirror from aldex_bias's lines, so that the Q
* path's balun and LO buffer, and the divider, take their own reference.
* In power-down IBIAS is sunk to VSS and GB is pulled to VDD, so all three stop.
.subckt iq_bias VDD VSS IBIAS GB IBALQ ILOQ IDIV

* SECOND BALUN, A COPY OF XN1
XN1Q IBALQ IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 50 uA out of the Q balun, as XN1 for the I balun

* SECOND LO BUFFER, A COPY OF XP1 ON THE OVERDRIVE-TRACKING LINE
XP1Q ILOQ GB VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 m=8 mult=8  $ 0.54 mA at tt into the Q LO buffer's reference, as XP1 for the I one

* DIVIDER
* The divider's latches are slowest where mobility is lowest, and GB's current rises there.
XPDIV IDIV GB VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 m=3 mult=3  $ 0.2 mA at tt into the divider's reference
.ends iq_bias

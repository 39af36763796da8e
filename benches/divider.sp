ALDEX quadrature pair LO divider, LO buffers and the cores' upper gates
.include ../spice/lo_divider.spice
.include ../spice/iq_bias.spice
.include ../spice/aldex_bias.spice
.include ../spice/lo_buffer.spice
.include ../spice/aldex_core.spice

* SUPPLY THROUGH THE BOND WIRE
* The damping resistor keeps the bond wire and the decoupling (about 500 MHz)
* from ringing for the length of the run.
VDD vdd 0 {vdd}
LBOND vdd vddw 1n
RBOND vddw vddc 0.1
XCDEC vddd 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=55  $ 100 pF
RDAMP vddc vddd 1.5

* REFERENCE AND POWER-DOWN
VREF vref 0 {vdd}
IB vref ibias 50u
VPD pds 0 0
RPD pds pd 1k
XBIAS vddc 0 ibias pd pdh vifb vlob ibal ilo irf vifb pg gb aldex_bias
XIQB vddc 0 ibias gb ibalq iloq idiv iq_bias
VMREF idiv iref 0
VMBAL vddc ibal 0
VMBALQ vddc ibalq 0
VMRF vddc irf 0

* LO2, ANTIPHASE THROUGH 50 OHM A SIDE
VLO2P lo2ps 0 dc 0 sin(0 0.2236 4.6e9)
RLO2P lo2ps lo2p 50
VLO2N lo2ns 0 dc 0 sin(0 -0.2236 4.6e9)
RLO2N lo2ns lo2n 50

* DIVIDER
VMDIV vddc vdddiv 0
XDIV vdddiv 0 lo2p lo2n ip in qp qn iref lo_divider
* Route estimates, the same on every output
CWIP ip 0 20f
CWIN in 0 20f
CWQP qp 0 20f
CWQN qn 0 20f
* START STATE
* A divider with no mismatch can sit balanced, so the master starts 10 mV off
* balance. The slave is held balanced at the operating point too, because a
* latched state there charges the LO buffer's coupling MIMs with a differential
* offset that takes tens of ns to decay and skews the quadrature.
.ic v(ip)={vdd-0.245} v(in)={vdd-0.255} v(qp)={vdd-0.25} v(qn)={vdd-0.25}

* LO BUFFERS AND TANK SPIRALS
XLOI vddc 0 ip in lobip lobin ilo lo_buffer
XLOQ vddc 0 qp qn lobqp lobqn iloq lo_buffer
LLOIP vddc loilp 2n
RLOIP loilp lobip 3.83
LLOIN vddc loiln 2n
RLOIN loiln lobin 3.83
LLOQP vddc loqlp 2n
RLOQP loqlp lobqp 3.83
LLOQN vddc loqln 2n
RLOQN loqln lobqn 3.83
CWLOBIP lobip 0 30f
CWLOBIN lobin 0 30f
CWLOBQP lobqp 0 30f
CWLOBQN lobqn 0 30f

* CORES AS THE LO BUFFERS' LOADS
XCOREI vddc vddc vifb vifb lobip lobin vlob 0 aldex_core
XCOREQ vddc vddc vifb vifb lobqp lobqn vlob 0 aldex_core

.save v(ip) v(in) v(qp) v(qn) i(vmdiv) i(vmref)
.save v(xcorei.lgp) v(xcorei.lgn) v(xcoreq.lgp) v(xcoreq.lgn)

.control
* Each run settles for 10 ns and is measured over the next 10 ns, which holds
* whole output periods at 4.6 and 5.2 GHz. The step is a fortieth of the LO2
* period, so the window edges fall on the sample grid.

* 4.6 GHZ, -6 DBM
alter @vlo2p[sin] = [ 0 0.2236 4.6e9 ]
alter @vlo2n[sin] = [ 0 -0.2236 4.6e9 ]
tran 5.4347826087p 20n 0 5.4347826087p
linearize v(ip) v(in) v(qp) v(qn) v(xcorei.lgp) v(xcorei.lgn) v(xcoreq.lgp) v(xcoreq.lgn) i(vmdiv) i(vmref)

* DIVIDER SUPPLY AND REFERENCE CURRENT, 10 TO 20 NS ON THIS STEP
let divider_ma = 1000*mean(i(vmdiv)[1840,3679])
let iref_ua = 1e6*mean(i(vmref)[1840,3679])
echo "divider_ma = $&divider_ma"
echo "iref_ua = $&iref_ua"
let iout = v(ip) - v(in)
let qout = v(qp) - v(qn)
wrdata divider_4g6_m6.txt iout qout v(xcorei.lgp) v(xcorei.lgn) v(xcoreq.lgp) v(xcoreq.lgn)

* 4.6 GHZ, +3 DBM
alter @vlo2p[sin] = [ 0 0.6317 4.6e9 ]
alter @vlo2n[sin] = [ 0 -0.6317 4.6e9 ]
tran 5.4347826087p 20n 0 5.4347826087p
linearize v(ip) v(in) v(qp) v(qn) v(xcorei.lgp) v(xcorei.lgn) v(xcoreq.lgp) v(xcoreq.lgn)
let iout = v(ip) - v(in)
let qout = v(qp) - v(qn)
wrdata divider_4g6_p3.txt iout qout v(xcorei.lgp) v(xcorei.lgn) v(xcoreq.lgp) v(xcoreq.lgn)

* 5.2 GHZ, -6 DBM
alter @vlo2p[sin] = [ 0 0.2236 5.2e9 ]
alter @vlo2n[sin] = [ 0 -0.2236 5.2e9 ]
tran 4.8076923077p 20n 0 4.8076923077p
linearize v(ip) v(in) v(qp) v(qn) v(xcorei.lgp) v(xcorei.lgn) v(xcoreq.lgp) v(xcoreq.lgn)
let iout = v(ip) - v(in)
let qout = v(qp) - v(qn)
wrdata divider_5g2_m6.txt iout qout v(xcorei.lgp) v(xcorei.lgn) v(xcoreq.lgp) v(xcoreq.lgn)

* 5.2 GHZ, +3 DBM
alter @vlo2p[sin] = [ 0 0.6317 5.2e9 ]
alter @vlo2n[sin] = [ 0 -0.6317 5.2e9 ]
tran 4.8076923077p 20n 0 4.8076923077p
linearize v(ip) v(in) v(qp) v(qn) v(xcorei.lgp) v(xcorei.lgn) v(xcoreq.lgp) v(xcoreq.lgn)
let iout = v(ip) - v(in)
let qout = v(qp) - v(qn)
wrdata divider_5g2_p3.txt iout qout v(xcorei.lgp) v(xcorei.lgn) v(xcoreq.lgp) v(xcoreq.lgn)

* NO LO2, FREE-RUNNING
alter @vlo2p[sin] = [ 0 0 5.2e9 ]
alter @vlo2n[sin] = [ 0 0 5.2e9 ]
tran 4.8076923077p 20n 0 4.8076923077p
linearize v(ip) v(in) v(qp) v(qn)
let iout = v(ip) - v(in)
let qout = v(qp) - v(qn)
wrdata divider_free.txt iout qout
.endc
.end

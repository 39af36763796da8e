ALDEX quadrature pair start-up from a supply ramp with PD low
.param if_cm=0.3
.param vif=0.0356
.param ramp=150n
.include ../spice/aldex_iq.spice

* SUPPLY RAMP THROUGH THE BOND WIRE, REFERENCE CURRENT PRESENT
VDD vdds 0 pwl(0 0 {ramp} {vdd})
LBOND vdds vddb 1n
RBOND vddb vdd 0.1
VREF vref 0 pwl(0 0 {ramp} {vdd})
IB vref ibias 50u
VPD pds 0 0
RPD pds pd 1k

* BASEBAND AT A DC STEP OF THE -25 DBM PEAK ON BOTH PATHS
VIFIP ifips 0 {if_cm + vif}
RIFIP ifips ifip 50
VIFIN ifins 0 {if_cm}
RIFIN ifins ifin 50
VIFQP ifqps 0 {if_cm + vif}
RIFQP ifqps ifqp 50
VIFQN ifqns 0 {if_cm}
RIFQN ifqns ifqn 50

* LO2, 0 DBM FROM 100 OHM DIFFERENTIAL
VLO2P lo2ps 0 dc 0 sin(0 0.4472 4.88g)
RLO2P lo2ps lo2p 50
VLO2N lo2ns 0 dc 0 sin(0 -0.4472 4.88g)
RLO2N lo2ns lo2n 50

RLOAD rfout 0 50
XDUT vdd 0 ifip ifin ifqp ifqn lo2p lo2n rfout ibias pd aldex_iq

* START KICK
* With no mismatch and silent devices the divider's latches would stay balanced
* through the ramp. A 20 uA, 1 ns pulse into the master's output at the ramp's
* end stands in for the noise that starts a real divider.
IKICK 0 xdut.loip pulse(0 20u {ramp} 0.1n 0.1n 1n 1)

.save v(rfout)

* The circuit starts from 0 V everywhere, as a real supply ramp does. The step,
* 1/(64 x 2.44 GHz), puts every window of whole LO periods on the grid. The run
* ends 0.86 us after VDD reaches 1.71 V, so a start-up past about 0.8 us fails the
* post as unsettled rather than passing.
.control
tran 6.403688524590164p 1u 0 6.403688524590164p uic
linearize v(rfout)
wrdata iq_supply_ramp.txt v(rfout)
.endc
.end

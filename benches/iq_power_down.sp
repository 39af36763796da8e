ALDEX quadrature pair supply current in power-down, baseband and LO2 applied
.param if_cm=0.3
.param vif=0.0356
.include ../spice/aldex_iq.spice

* SUPPLY THROUGH THE BOND WIRE, REFERENCE, PD HIGH
VDD vdds 0 {vdd}
LBOND vdds vddb 1n
RBOND vddb vdd 0.1
VREF vref 0 {vdd}
IB vref ibias 50u
VPD pds 0 {vdd}
RPD pds pd 1k

* BASEBAND AT A DC STEP OF THE -25 DBM PEAK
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

.save i(vdd)

.control
tran 5p 40n 0 5p
meas tran idd_pd avg i(vdd) from=20n to=40n
let pd_current_ua = -idd_pd*1e6
echo "pd_current_ua = $&pd_current_ua"
.endc
.end

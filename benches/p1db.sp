ALDEX input compression, three IF levels
.param if_cm=0.3
.param pif=-25
.param vif={2*sqrt(2*50*1e-3*pwr(10, pif/10))}
.include ../spice/aldex.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IB vref ibias 50u
VPD pds 0 0
RPD pds pd 1k

* IF, SINGLE-ENDED THROUGH 50 OHM
VIFP ifps 0 dc {if_cm} sin({if_cm} {vif} 10meg)
RIFP ifps ifp 50
VIFN ifns 0 {if_cm}
RIFN ifns ifn 50

* LO, 0 DBM FROM 100 OHM DIFFERENTIAL
VLOP lops 0 dc 0 sin(0 0.4472 2.44g)
RLOP lops lop 50
VLON lons 0 dc 0 sin(0 -0.4472 2.44g)
RLON lons lon 50

RLOAD rfout 0 50
XDUT vdd 0 ifp ifn lop lon rfout ibias pd aldex

.save v(rfout)

.control
alterparam pif = -25
reset
tran 10p 200n 0 5p
linearize v(rfout)
wrdata p1db_m25.txt v(rfout)
destroy all

alterparam pif = -15
reset
tran 10p 200n 0 5p
linearize v(rfout)
wrdata p1db_m15.txt v(rfout)
destroy all

alterparam pif = -10
reset
tran 10p 200n 0 5p
linearize v(rfout)
wrdata p1db_m10.txt v(rfout)
destroy all
.endc
.end

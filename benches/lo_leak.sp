ALDEX LO leakage to RFOUT, IF at its common mode
.param if_cm=0.3
.include ../spice/aldex.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IB vref ibias 50u
VPD pds 0 0
RPD pds pd 1k

* IF HELD AT ITS COMMON MODE
VIFP ifps 0 {if_cm}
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

* The step, 1/(40 f_lo), puts the window of the last 20 LO periods on the
* sample grid.
.control
tran 10.245901639p 15n 0 5.1229508197p
linearize v(rfout)
wrdata lo_leak.txt v(rfout)
.endc
.end

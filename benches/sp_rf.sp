ALDEX RF output S-parameters, RFOUT as a 50 ohm port, LO and IF at rest
.param if_cm=0.3
.include ../spice/aldex.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IB vref ibias 50u
VPD pds 0 0
RPD pds pd 1k

* IF AT REST, 50 OHM AT THE COMMON MODE
* ngspice's .sp needs two ports, so the IFP termination is port 2. Only S_1_1 is kept.
VPORT2 ifp 0 dc {if_cm} ac 0 portnum 2 z0 50
VIFN ifns 0 {if_cm}
RIFN ifns ifn 50

* LO AT REST, 100 OHM DIFFERENTIAL
VLOP lops 0 0
RLOP lops lop 50
VLON lons 0 0
RLON lons lon 50

XDUT vdd 0 ifp ifn lop lon rfout ibias pd aldex

* RF PORT, ALSO THE 50 OHM LOAD
VPORT1 rfout 0 dc 0 ac 1 portnum 1 z0 50

.control
sp lin 8001 1g 5g
let s22_db = db(S_1_1)
meas sp s22_band_max_db max s22_db from=2.4g to=2.4835g
meas sp s22_max_db max s22_db
set wr_vecnames
set wr_singlescale
wrdata sp_rf.txt S_1_1
.endc
.end

ALDEX IF input S-parameters, IFP and IFN as 50 ohm ports, LO at rest
.param if_cm=0.3
.include ../spice/aldex.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IB vref ibias 50u
VPD pds 0 0
RPD pds pd 1k

* LO AT REST, 100 OHM DIFFERENTIAL
VLOP lops 0 0
RLOP lops lop 50
VLON lons 0 0
RLON lons lon 50

RLOAD rfout 0 50
XDUT vdd 0 ifp ifn lop lon rfout ibias pd aldex

* PORTS
* Each port drives through its own 50 ohm, so its DC term biases the input
* exactly as the other benches' source and resistor do.
VPORT1 ifp 0 dc {if_cm} ac 1 portnum 1 z0 50
VPORT2 ifn 0 dc {if_cm} ac 0 portnum 2 z0 50

.control
sp lin 2000 100k 200meg
let return_loss_p = -db(S_1_1)
let return_loss_n = -db(S_2_2)
meas sp return_loss_p_min_db min return_loss_p from=100k to=50meg
meas sp return_loss_n_min_db min return_loss_n from=100k to=50meg
set wr_vecnames
set wr_singlescale
wrdata sp_if.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end

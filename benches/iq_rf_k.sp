ALDEX quadrature pair RF buffer stability factor, on the pair's transformer with its retuned load
.include ../spice/aldex_iq.spice

* SUPPLY AND BIAS, AS THE PAIR SETS THEM
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IB vref ibias 50u
VPD pd 0 0
XBIAS vdd 0 ibias pd pdh vifb vlob ibal ilo iref vifb pg gb aldex_bias rf_units={iq_rf_units}
RBAL vdd ibal 20k
VLOAD vload 0 0.9
RILO vload ilo 10k

* PORT 1 ACROSS THE PRIMARY, PORT 2 AT RFOUT
VPORT1 outp outn dc 0 ac 1 portnum 1 z0 50
VPORT2 rfout 0 dc 0 ac 0 portnum 2 z0 50

XXFMR outp outn vdd in vrfb 0 aldex_iq_xfmr
XRF vdd 0 in vrfb rfd rfout iref rf_buffer rdeq_length={iq_rdeq_length}
LDRAIN vdd drain_spiral 7n
RDRAIN drain_spiral rfd 13.41

.control
sp dec 100 1meg 10g
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let rollett = (1 - abs(S_1_1)^2 - abs(S_2_2)^2 + abs(delta)^2)/(2*abs(S_1_2*S_2_1))
let k_min = vecmin(rollett)
echo "k_min = $&k_min"

sp lin 35 2.4g 2.4835g
let s22_db = db(S_2_2)
meas sp s22_band_max_db max s22_db
.endc
.end

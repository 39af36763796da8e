ALDEX RF buffer stability factor with its matching in place
.include ../spice/aldex.spice

* Port 1 is placed across the transformer primary rather than at the gate. The two-port then
* holds both windings, the VRFB decoupling, the buffer and its match. K above 1 with delta below
* 1 covers any passive load that the core's drains, tuning MIM and de-Q present to the primary.

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IB vref ibias 50u
VPD pd 0 0
XBIAS vdd 0 ibias pd pdh vifb vlob ibal ilo iref vifb pg gb aldex_bias
RBAL vdd ibal 20k
VLOAD vload 0 0.9
RILO vload ilo 10k

* PORTS
VPORT1 outp outn dc 0 ac 1 portnum 1 z0 50
VPORT2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* BUFFER, TRANSFORMER AND DRAIN SPIRAL
XXFMR outp outn vdd in vrfb 0 aldex_xfmr
XRF vdd 0 in vrfb rfd rfout iref rf_buffer
LDRAIN vdd drain_spiral 7n
RDRAIN drain_spiral rfd 13.41

.control
sp dec 100 1meg 10g
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let rollett = (1 - abs(S_1_1)^2 - abs(S_2_2)^2 + abs(delta)^2)/(2*abs(S_1_2*S_2_1))

* K is printed only when the sweep is complete, so a failed analysis prints no k_min.
if length(rollett) = 401
  let k_min = vecmin(rollett)
  let delta_max = vecmax(abs(delta))
  print k_min delta_max
end

* IN-BAND FIGURES
sp lin 35 2.4g 2.4835g
let s21_db = db(S_2_1)
let s22_db = db(S_2_2)
meas sp s21_2g44_db find s21_db at=2.44e9
meas sp s22_2g44_db find s22_db at=2.44e9
meas sp s22_band_max_db max s22_db
.endc
.end

ALDEX transformer primary resonance
.include ../spice/aldex.spice

VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IB vref ibias 50u
VPD pd 0 0
RLOAD rfout 0 50

XBIAS vdd 0 ibias pd pdh vifb vlob ibal ilo irf vifb pg gb aldex_bias
RBAL vdd ibal 20k
XCORE prip prin vifb vifb vdd vdd vlob 0 aldex_core
XXFMR prip prin vdd sech vrfb 0 aldex_xfmr
XRF vdd 0 sech vrfb rfd rfout irf rf_buffer
LRFD vdd rfda 7n
RRFD rfda rfd 13.41

* differential test current into the primary
IINJ prin prip dc 0 ac 1

* WINDINGS ALONE, EACH DRIVEN AS IT IS USED, THE OTHER OPEN
XQP qpp qpn qpct qps qpsc 0 aldex_xfmr
VQPCT qpct 0 0
VQPSC qpsc 0 0
IQP qpn qpp dc 0 ac 1
XQS qsp qsn qsct qss qssc 0 aldex_xfmr
VQSCT qsct 0 0
VQSSC qssc 0 0
RQSP qsp qsct 1g
RQSN qsn qsct 1g
IQS 0 qss dc 0 ac 1

.control
ac dec 400 1g 4g
let zdiff = mag(v(prip) - v(prin))
meas ac zpeak max zdiff
let slope = deriv(zdiff)
meas ac f0 when slope=0 fall=1
let f0_ghz = f0/1e9
let zpeak_ohm = zpeak
echo "primary_f0_ghz = $&f0_ghz"
echo "primary_zpeak_ohm = $&zpeak_ohm"
meas ac z244 find zdiff at=2.44e9
let detune_db = 20*log10(zpeak/z244)
echo "primary_detune_db = $&detune_db"

* WINDING Q AT 2.44 GHZ
let zqp = v(qpp) - v(qpn)
let qp = imag(zqp)/real(zqp)
let qs = imag(v(qss))/real(v(qss))
meas ac primary_q find qp at=2.44e9
meas ac secondary_q find qs at=2.44e9
.endc
.end

* ALDEX quadrature pair

* THE PAIR'S RF BUFFER SETTINGS, SHARED WITH ITS STABILITY BENCH
.param iq_rf_units=8
.param iq_rdeq_length=14.4

.subckt aldex_iq VDD VSS IFIP IFIN IFQP IFQN LO2P LO2N RFOUT IBIAS PD

* BIAS
XBIAS VDD VSS IBIAS PD PDH VIFB VLOB IBALI ILOI IRF VIFB PG GB aldex_bias rf_units={iq_rf_units}
XBIASQ VDD VSS IBIAS GB IBALQ ILOQ IDIV iq_bias

* LO DIVIDER
XDIV VDD VSS LO2P LO2N LOIP LOIN LOQP LOQN IDIV lo_divider

* I PATH
XBALI VDD VSS IFIP IFIN IFGIP IFGIN IFGIP IFGIN CMSI CMSI VIFB IBALI PDH if_balun
XLOI VDD VSS LOIP LOIN LOBIP LOBIN ILOI lo_buffer
XCOREI PRIP PRIN IFGIP IFGIN LOBIP LOBIN VLOB VSS aldex_core

* Q PATH
XBALQ VDD VSS IFQP IFQN IFGQP IFGQN IFGQP IFGQN CMSQ CMSQ VIFB IBALQ PDH if_balun
XLOQ VDD VSS LOQP LOQN LOBQP LOBQN ILOQ lo_buffer
XCOREQ PRIP PRIN IFGQP IFGQN LOBQP LOBQN VLOB VSS aldex_core

* RF BUFFER
* The halved primary gives the secondary 3 dB more than the single mixer's, and the
* buffer runs on half the single's reference (aldex_bias rf_units) to keep the pair
* inside its power. Its drain de-Q is 0.9 kOhm rather than 390 ohm, which gives back
* 1.2 to 1.5 dB for no current.
XRF VDD VSS SECH VRFB RFD RFOUT IRF rf_buffer rdeq_length={iq_rdeq_length}

* LO TANK SPIRALS, 2 NH, Q 8 AT 2.44 GHZ
LLOIP VDD LOLIP 2n
RLOIP LOLIP LOBIP 3.83
LLOIN VDD LOLIN 2n
RLOIN LOLIN LOBIN 3.83
LLOQP VDD LOLQP 2n
RLOQP LOLQP LOBQP 3.83
LLOQN VDD LOLQN 2n
RLOQN LOLQN LOBQN 3.83

* TRANSFORMER, PRIMARY HALVED FOR TWO CORES
XXFMR PRIP PRIN VDD SECH VRFB VSS aldex_iq_xfmr

* RF LOAD SPIRAL
LRFD VDD RFDA 7n
RRFD RFDA RFD 13.41

* SUPPLY DECOUPLING
* The bond wire and this MIM resonate near 0.5 GHz, far below LO2 and the carrier.
XCDEC VDD VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=56 mult=56  $ 100 pF shared by every block, 0.33 ohm at LO2

* WIRE LOADS
* Estimates for the routes between blocks: the top level is not drawn. The
* divider's four outputs run equal routes to the LO buffers.
CWLOIP LOIP VSS 30f
CWLOIN LOIN VSS 30f
CWLOQP LOQP VSS 30f
CWLOQN LOQN VSS 30f
CWIFGIP IFGIP VSS 30f
CWIFGIN IFGIN VSS 30f
CWIFGQP IFGQP VSS 30f
CWIFGQN IFGQN VSS 30f
CWLOBIP LOBIP VSS 30f
CWLOBIN LOBIN VSS 30f
CWLOBQP LOBQP VSS 30f
CWLOBQN LOBQN VSS 30f
CWPRIP PRIP VSS 20f
CWPRIN PRIN VSS 20f
CWVRFB VRFB VSS 10f
CWVIFB VIFB VSS 20f
CWVLOB VLOB VSS 20f
CWIBALI IBALI VSS 10f
CWIBALQ IBALQ VSS 10f
CWILOI ILOI VSS 10f
CWILOQ ILOQ VSS 10f
CWIDIV IDIV VSS 10f
CWIRF IRF VSS 10f
CWPDH PDH VSS 20f
CWCMSI CMSI VSS 10f
CWCMSQ CMSQ VSS 10f
.ends aldex_iq

* Centre-tapped transformer of the pair, lumped, Q 8 at 2.44 GHz for each winding
* as it is driven. The primary is 2 nH differentially, half the single mixer's,
* because two cores with their own tuning MIMs load it: 2 Lh (1 + kh) = 2 nH and
* each half carries omega 2 nH / 16. Each half couples to the 4 nH secondary with
* 0.7 sqrt((1 + kh)/2), which gives 0.7 for the whole primary.
.subckt aldex_iq_xfmr P N CT S SC VSS
LPA P PA 0.6667n
RPA PA CT 1.916
LPB CT PB 0.6667n
RPB PB N 1.916
LSEC S SA 4n
RSEC SA SC 7.67
KPAB LPA LPB 0.5
KPAS LPA LSEC 0.606
KPBS LPB LSEC 0.606

* WIRE LOADS
CWP P VSS 20f
CWN N VSS 20f
CWS S VSS 20f
.ends aldex_iq_xfmr

.include aldex_bias.spice
.include iq_bias.spice
.include lo_divider.spice
.include if_balun.spice
.include lo_buffer.spice
.include aldex_core.spice
.include rf_buffer.spice

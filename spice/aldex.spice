* ALDEX top level
.subckt aldex VDD VSS IFP IFN LOP LON RFOUT IBIAS PD

* BLOCKS
XBIAS VDD VSS IBIAS PD PDH VIFB VLOB IBAL ILO IRF VIFB PG GB aldex_bias
XBALUN VDD VSS IFP IFN IFGP IFGN IFGP IFGN CMS CMS VIFB IBAL PDH if_balun
XLO VDD VSS LOP LON LOBP LOBN ILO lo_buffer
XCORE PRIP PRIN IFGP IFGN LOBP LOBN VLOB VSS aldex_core
XRF VDD VSS SECH VRFB RFD RFOUT IRF rf_buffer

* LO TANK SPIRALS, 2 NH, Q 8 AT 2.44 GHZ
LLOP VDD LOLP 2n
RLOP LOLP LOBP 3.83
LLON VDD LOLN 2n
RLON LOLN LOBN 3.83

* TRANSFORMER
XXFMR PRIP PRIN VDD SECH VRFB VSS aldex_xfmr

* RF LOAD SPIRAL
LRFD VDD RFDA 7n
RRFD RFDA RFD 13.41

* WIRE LOADS
* Estimates for the routes between blocks: the top level is not drawn. The
* drawn core and balun bring their own wiring from their extraction.
CWIFGP IFGP VSS 30f
CWIFGN IFGN VSS 30f
CWLOBP LOBP VSS 30f
CWLOBN LOBN VSS 30f
CWVRFB VRFB VSS 10f
CWVIFB VIFB VSS 10f
CWVLOB VLOB VSS 10f
CWIBAL IBAL VSS 10f
CWILO ILO VSS 10f
CWIRF IRF VSS 10f
CWPDH PDH VSS 10f
CWCMS CMS VSS 10f
.ends aldex

* Centre-tapped transformer, lumped, Q 8 at 2.44 GHz for each winding as it is
* driven: the primary differentially, 4 nH with 7.66 ohm. The primary halves aid
* from P through the centre tap to N, so 2 Lh (1 + kh) = 4 nH. Each half
* couples to the secondary with 0.7 sqrt((1 + kh)/2), which gives 0.7 for the
* whole primary.
.subckt aldex_xfmr P N CT S SC VSS
LPA P PA 1.333n
RPA PA CT 3.83
LPB CT PB 1.333n
RPB PB N 3.83
LSEC S SA 4n
RSEC SA SC 7.67
KPAB LPA LPB 0.5
KPAS LPA LSEC 0.606
KPBS LPB LSEC 0.606

* WIRE LOADS
CWP P VSS 20f
CWN N VSS 20f
CWS S VSS 20f
.ends aldex_xfmr

.include aldex_bias.spice
.include if_balun.spice
.include lo_buffer.spice
.include aldex_core.spice
.include rf_buffer.spice

if_balun cross-feedback loop gain, both resistors broken together
.param if_cm=0.3

* BIAS BLOCK AND CORE AS THE BALUN'S SOURCE AND LOAD
VDD VDD 0 {vdd}
VREF VREF 0 {vdd}
IB VREF IBIAS 50u
VPD PD 0 0
XBIAS VDD 0 IBIAS PD PDH VIFB VLOB IREF ILO IRF VIFB PG GB aldex_bias
VBUF VBUF 0 0.8
RILO VBUF ILO 10k
RIRF VBUF IRF 10k
XCORE VDD VDD OUTP OUTN VDD VDD VLOB 0 aldex_core
CWIREP OUTP 0 30f
CWIREN OUTN 0 30f
XDUT VDD 0 IFP IFN OUTP OUTN FBP FBN CMS CMS VIFB IREF PDH if_balun

* IF SOURCES
VSRCP SRCP 0 {if_cm}
RSRCP SRCP IFP 50
VSRCN SRCN 0 {if_cm}
RSRCN SRCN IFN 50

* LOOP BREAK
* The inductors keep the DC point of the closed loop and the capacitors inject.
* Each output is terminated by a copy of its feedback resistor to AC ground, so
* the break neglects the stage 2 gate impedance (about 50 ohm) at the far end
* of that resistor and the signal it would carry there.
LBRKP OUTP FBP 1e6
LBRKN OUTN FBN 1e6
CINJP INJP FBP 1
CINJN INJN FBN 1
VINJP INJP 0 dc 0 ac 1
VINJN INJN 0 dc 0 ac 1 180
XRTERMP OUTP TERMP 0 sky130_fd_pr__res_high_po_5p73 L=34.021
XRTERMN OUTN TERMN 0 sky130_fd_pr__res_high_po_5p73 L=34.021
CTERMP TERMP 0 1
CTERMN TERMN 0 1

.include ../spice/aldex.spice

.control
save v(outp) v(outn) v(fbp) v(fbn)
op
ac dec 20 1k 10g

* differential injection
let loop_dm = mag((v(outp)-v(outn))/(v(fbp)-v(fbn)))
meas ac peak_dm max loop_dm
let dm_margin = -20*log10(peak_dm)
echo "dm_margin_db = $&dm_margin"

* common-mode injection
alter vinjn acphase=0
ac dec 20 1k 10g
let loop_cm = mag((v(outp)+v(outn))/(v(fbp)+v(fbn)))
meas ac peak_cm max loop_cm
let cm_margin = -20*log10(peak_cm)
echo "cm_margin_db = $&cm_margin"
.endc
.end

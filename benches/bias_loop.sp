aldex_bias middle-node loop gain, broken at the replica's lower gate
.param if_cm=0.3

* BIAS BLOCK WITH THE BALUN AND CORE THAT LOAD IT
VDD VDD 0 {vdd}
VREF VREF 0 {vdd}
IB VREF IBIAS 50u
VPD PD 0 0
XDUT VDD 0 IBIAS PD PDH VIFB VLOB IREF ILO IRF VIFR PG GB aldex_bias
VBUF VBUF 0 0.8
RILO VBUF ILO 10k
RIRF VBUF IRF 10k
XCORE VDD VDD OUTP OUTN VDD VDD VLOB 0 aldex_core
XBALUN VDD 0 IFP IFN OUTP OUTN OUTP OUTN CMS CMS VIFB IREF PDH if_balun

* WIRE LOADS AS IN THE TOP LEVEL
CWOUTP OUTP 0 30f
CWOUTN OUTN 0 30f
CWVIFB VIFB 0 10f
CWVLOB VLOB 0 10f
CWCMS CMS 0 10f

* IF SOURCES
VSRCP SRCP 0 {if_cm}
RSRCP SRCP IFP 50
VSRCN SRCN 0 {if_cm}
RSRCN SRCN IFN 50

* LOOP BREAK
* The inductor keeps the DC point of the closed loop and the capacitor injects
* at XRL's gate. VIFB keeps the balun's reference input, XVI, the clamp and its
* wiring, and a copy of XRL with its channel on VSS stands in for the gate it
* loses. XRL is in triode with 26 to 37 mV across it, so the copy's gate
* capacitance matches within 1 %, but the break neglects XRL's gate-drain
* feedthrough from VIFB to RM.
LBRK VIFB VIFR 1e6
CINJ INJ VIFR 1
VINJ INJ 0 dc 0 ac 1
XTERM 0 VIFB 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16 mult=16

.include ../spice/aldex.spice

.control
save v(vifb) v(vifr)
op
ac dec 50 1k 10g
let loop = -v(vifb)/v(vifr)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let dc_gain_db = 20*log10(loop_mag[0])
echo "dc_gain_db = $&dc_gain_db"

* A loop gain that never falls through unity fails this measure, and the
* lines below that use it then void the run.
meas ac ugf when loop_mag=1 fall=1
meas ac phase_at_ugf find loop_phase at=$&ugf
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"

* Wrapped into (-180, 180] so that a loop of the wrong sign reads a negative margin
let pm_deg = 180 + phase_at_ugf
while pm_deg > 180
  let pm_deg = pm_deg - 360
end
while pm_deg <= -180
  let pm_deg = pm_deg + 360
end
echo "pm_deg = $&pm_deg"
.endc
.end

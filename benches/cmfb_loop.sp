if_balun common-mode feedback loop gain, broken at the sense node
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
XDUT VDD 0 IFP IFN OUTP OUTN OUTP OUTN CMS CMI VIFB IREF PDH if_balun

* IF SOURCES
VSRCP SRCP 0 {if_cm}
RSRCP SRCP IFP 50
VSRCN SRCN 0 {if_cm}
RSRCN SRCN IFN 50

* LOOP BREAK
* The inductor keeps the DC point of the closed loop and the capacitor injects
* at the error amplifier input. The sense node is loaded by a copy of that input
* device with its channel tied to VSS, which overstates the gate capacitance
* a little, and the break neglects the input device's gate-drain feedthrough.
LBRK CMS CMI 1e6
CINJ INJ CMI 1
VINJ INJ 0 dc 0 ac 1
XTERM 0 CMS 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=120 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32

.include ../spice/aldex.spice

.control
save v(cms) v(cmi)
op
ac dec 50 1k 10g
let loop = -v(cms)/v(cmi)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let loop_max = vecmax(loop_mag)
let loop_min = vecmin(loop_mag)

* The figures are printed only when the loop gain crosses unity, so a loop
* that never reaches it leaves the row without a value and fails.
if loop_max > 1
  if loop_min < 1
    meas ac ugf when loop_mag=1 fall=1
    meas ac phase_at_ugf find loop_phase at=$&ugf
    let pm = 180 + phase_at_ugf
    let ugf_mhz = ugf/1e6
    echo "cmfb_pm_deg = $&pm"
    echo "cmfb_ugf_mhz = $&ugf_mhz"
  end
end
.endc
.end

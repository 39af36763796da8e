ALDEX LO leakage to RFOUT with the IF applied, for mismatch samples
.param if_cm=0.3
.param pif=-25
.param vif={2*sqrt(2*50*1e-3*pwr(10, pif/10))}
.include ../spice/aldex.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IB vref ibias 50u
VPD pds 0 0
RPD pds pd 1k

* IF, SINGLE-ENDED THROUGH 50 OHM
VIFP ifps 0 dc {if_cm} sin({if_cm} {vif} 10meg)
RIFP ifps ifp 50
VIFN ifns 0 {if_cm}
RIFN ifns ifn 50

* LO, 0 DBM FROM 100 OHM DIFFERENTIAL
VLOP lops 0 dc 0 sin(0 0.4472 2.44g)
RLOP lops lop 50
VLON lons 0 dc 0 sin(0 -0.4472 2.44g)
RLON lons lon 50

RLOAD rfout 0 50
XDUT vdd 0 ifp ifn lop lon rfout ibias pd aldex

* PROBES OF THE CORE DEVICES
.include probes.spice
XPAL xdut.ifgp xdut.xcore.ma probe_core_lower
XPBL xdut.ifgn xdut.xcore.mb probe_core_lower
XPCL xdut.ifgp xdut.xcore.mc probe_core_lower
XPDL xdut.ifgn xdut.xcore.md probe_core_lower

.save v(rfout)
.save @m.xpal.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpal.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xpbl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpbl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xpcl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpcl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xpdl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpdl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]

* The step, 1/(40 f_lo), puts the window of one IF period from 10 ns on the
* sample grid.
.control
tran 10.245901639p 110n 0 10.245901639p

* CORE TRIODE MARGIN OVER THE WINDOW
let triode_a = @m.xpal.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpal.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_b = @m.xpbl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpbl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_c = @m.xpcl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpcl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_d = @m.xpdl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpdl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
meas tran tma min triode_a from=10n to=110n
meas tran tmb min triode_b from=10n to=110n
meas tran tmc min triode_c from=10n to=110n
meas tran tmd min triode_d from=10n to=110n
* Filled by index: compose reads a negative value after another as a subtraction
let triode_all = vector(4)
let triode_all[0] = tma
let triode_all[1] = tmb
let triode_all[2] = tmc
let triode_all[3] = tmd
let triode_cycle_mv = 1000*vecmin(triode_all)
echo "triode_cycle_mv = $&triode_cycle_mv"

linearize v(rfout)
wrdata lo_leak.txt v(rfout)
.endc
.end

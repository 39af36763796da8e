ALDEX input compression, three IF levels on the LO (2.44 GHz unless set)
.param if_cm=0.3
.param pif=-25
.param f_lo=2.44e9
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
VLOP lops 0 dc 0 sin(0 0.4472 {f_lo})
RLOP lops lop 50
VLON lons 0 dc 0 sin(0 -0.4472 {f_lo})
RLON lons lon 50

RLOAD rfout 0 50
XDUT vdd 0 ifp ifn lop lon rfout ibias pd aldex

* PROBES OF THE CORE DEVICES
.include probes.spice
XPAL xdut.ifgp xdut.xcore.ma probe_core_lower
XPBL xdut.ifgn xdut.xcore.mb probe_core_lower
XPCL xdut.ifgp xdut.xcore.mc probe_core_lower
XPDL xdut.ifgn xdut.xcore.md probe_core_lower
XP1P xdut.xbalun.cgbias xdut.xbalun.midp ifp probe_stage1
XP1N xdut.xbalun.cgbias xdut.xbalun.midn ifn probe_stage1

.save v(rfout)
.save @m.xpal.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpal.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xpbl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpbl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xpcl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpcl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xpdl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpdl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xp1p.xm.msky130_fd_pr__nfet_01v8[id] @m.xp1n.xm.msky130_fd_pr__nfet_01v8[id]

.control
alterparam pif = -25
reset
tran 10.245901639p 110n 0 10.245901639p
linearize v(rfout)
wrdata p1db_m25.txt v(rfout)
destroy all

alterparam pif = -15
reset
tran 10.245901639p 110n 0 10.245901639p

* HEADROOM AT -15 DBM: CORE TRIODE MARGIN AND STAGE 1 CURRENT
let triode_a = @m.xpal.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpal.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_b = @m.xpbl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpbl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_c = @m.xpcl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpcl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_d = @m.xpdl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpdl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
meas tran tma min triode_a from=10n to=110n
meas tran tmb min triode_b from=10n to=110n
meas tran tmc min triode_c from=10n to=110n
meas tran tmd min triode_d from=10n to=110n
meas tran i1p min @m.xp1p.xm.msky130_fd_pr__nfet_01v8[id] from=10n to=110n
meas tran i1n min @m.xp1n.xm.msky130_fd_pr__nfet_01v8[id] from=10n to=110n
* Filled by index: compose reads a negative value after another as a subtraction
let triode_all = vector(4)
let triode_all[0] = tma
let triode_all[1] = tmb
let triode_all[2] = tmc
let triode_all[3] = tmd
let stage1_all = vector(2)
let stage1_all[0] = i1p
let stage1_all[1] = i1n
let triode_m15_mv = 1000*vecmin(triode_all)
let stage1_min_m15_ma = 1000*vecmin(stage1_all)
echo "triode_m15_mv = $&triode_m15_mv"
echo "stage1_min_m15_ma = $&stage1_min_m15_ma"

linearize v(rfout)
wrdata p1db_m15.txt v(rfout)
destroy all

alterparam pif = -10
reset
tran 10.245901639p 110n 0 10.245901639p
linearize v(rfout)
wrdata p1db_m10.txt v(rfout)
destroy all
.endc
.end

ALDEX up-conversion with spirals at the core's middle nodes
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

* MIDDLE-NODE SPIRALS
* Each spiral joins two middle nodes on the same IF gate and opposite LO gates (MA
* with MC, MB with MD), so it carries the LO and the product but no DC or IF. It
* resonates their differential capacitance, 92 fF at tt from an AC run plus half
* of each route's 20 fF, at 2.44 GHz. Q is 8 at 2.44 GHz for any lmid.
.param lmid=42n
.param rmid={2*3.14159265*2.44e9*lmid/8}
LMAC spiral_a spiral_ac {lmid}
RMAC spiral_ac spiral_c {rmid}
LMBD spiral_b spiral_bd {lmid}
RMBD spiral_bd spiral_d {rmid}

* ROUTES OUT OF THE CORE
* 150 um of 2 um met4 from each middle node to its spiral: 3.5 ohm and 13.5 fF by
* Magic's sheet and substrate figures, taken as 4 ohm and 20 fF for the vias and
* the climb from met1
RWMA xdut.xcore.ma spiral_a 4
RWMB xdut.xcore.mb spiral_b 4
RWMC xdut.xcore.mc spiral_c 4
RWMD xdut.xcore.md spiral_d 4
CWMA xdut.xcore.ma 0 20f
CWMB xdut.xcore.mb 0 20f
CWMC xdut.xcore.mc 0 20f
CWMD xdut.xcore.md 0 20f

* PROBES OF THE CORE DEVICES
.include probes.spice
XPAL xdut.ifgp xdut.xcore.ma probe_core_lower
XPBL xdut.ifgn xdut.xcore.mb probe_core_lower
XPCL xdut.ifgp xdut.xcore.mc probe_core_lower
XPDL xdut.ifgn xdut.xcore.md probe_core_lower
XPAU xdut.xcore.lgp xdut.prip xdut.xcore.ma probe_core_upper
XPBU xdut.xcore.lgn xdut.prip xdut.xcore.mb probe_core_upper
XPCU xdut.xcore.lgn xdut.prin xdut.xcore.mc probe_core_upper
XPDU xdut.xcore.lgp xdut.prin xdut.xcore.md probe_core_upper

.save v(vdd) v(rfout) v(xdut.xcore.lgp) v(xdut.xcore.lgn) i(vdd)
.save v(ifp) v(xdut.ifgp) v(xdut.ifgn) v(xdut.prip) v(xdut.prin) v(xdut.sech)
.save @m.xpal.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpal.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xpbl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpbl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xpcl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpcl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xpdl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpdl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xpau.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xpau.xm.msky130_fd_pr__nfet_01v8[vds]
.save @m.xpbu.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xpbu.xm.msky130_fd_pr__nfet_01v8[vds]
.save @m.xpcu.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xpcu.xm.msky130_fd_pr__nfet_01v8[vds]
.save @m.xpdu.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xpdu.xm.msky130_fd_pr__nfet_01v8[vds]

.control
tran 10.245901639p 200n 0 10.245901639p

* SUPPLY POWER, AND SETTLING FROM THE FIRST IF PERIOD TO THE SECOND
meas tran idd avg i(vdd) from=100n to=200n
meas tran vsupply avg v(vdd) from=100n to=200n
meas tran idd_first avg i(vdd) from=0 to=100n
let power_mw = -idd*vsupply*1000
let settle_supply_pct = 100*abs(idd - idd_first)/abs(idd)
echo "power_mw = $&power_mw"
echo "settle_supply_pct = $&settle_supply_pct"

* CORE REGIONS OVER THE LO CYCLE
let triode_a = @m.xpal.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpal.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_b = @m.xpbl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpbl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_c = @m.xpcl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpcl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_d = @m.xpdl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpdl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let sat_a = @m.xpau.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xpau.xm.msky130_fd_pr__nfet_01v8[vdsat]
let sat_b = @m.xpbu.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xpbu.xm.msky130_fd_pr__nfet_01v8[vdsat]
let sat_c = @m.xpcu.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xpcu.xm.msky130_fd_pr__nfet_01v8[vdsat]
let sat_d = @m.xpdu.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xpdu.xm.msky130_fd_pr__nfet_01v8[vdsat]
meas tran tma min triode_a from=100n to=200n
meas tran tmb min triode_b from=100n to=200n
meas tran tmc min triode_c from=100n to=200n
meas tran tmd min triode_d from=100n to=200n
meas tran sma min sat_a from=100n to=200n
meas tran smb min sat_b from=100n to=200n
meas tran smc min sat_c from=100n to=200n
meas tran smd min sat_d from=100n to=200n
* Filled by index: compose reads a negative value after another as a subtraction
let triode_all = vector(4)
let triode_all[0] = tma
let triode_all[1] = tmb
let triode_all[2] = tmc
let triode_all[3] = tmd
let sat_all = vector(4)
let sat_all[0] = sma
let sat_all[1] = smb
let sat_all[2] = smc
let sat_all[3] = smd
let triode_cycle_mv = 1000*vecmin(triode_all)
let sat_cycle_mv = 1000*vecmin(sat_all)
echo "triode_cycle_mv = $&triode_cycle_mv"
echo "sat_cycle_mv = $&sat_cycle_mv"

* WAVEFORMS FOR THE TONE EXTRACTION
linearize v(rfout) v(xdut.xcore.lgp) v(xdut.xcore.lgn) v(ifp) v(xdut.ifgp) v(xdut.ifgn) v(xdut.prip) v(xdut.prin) v(xdut.sech)
wrdata upconv.txt v(rfout) v(xdut.xcore.lgp) v(xdut.xcore.lgn)
let if_gates = v(xdut.ifgp) - v(xdut.ifgn)
let primary = v(xdut.prip) - v(xdut.prin)
wrdata stages.txt v(ifp) if_gates primary v(xdut.sech)
.endc
.end

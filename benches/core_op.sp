ALDEX core operating regions at the bias point
.param if_cm=0.3
.include ../spice/aldex.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IB vref ibias 50u
VPD pds 0 0
RPD pds pd 1k

* IF HELD AT ITS COMMON MODE
VIFP ifps 0 {if_cm}
RIFP ifps ifp 50
VIFN ifns 0 {if_cm}
RIFN ifns ifn 50

* LO SOURCES AT REST
VLOP lops 0 0
RLOP lops lop 50
VLON lons 0 0
RLON lons lon 50

RLOAD rfout 0 50
XDUT vdd 0 ifp ifn lop lon rfout ibias pd aldex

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

.control
op
let triode_a = @m.xpal.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpal.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_b = @m.xpbl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpbl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_c = @m.xpcl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpcl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_d = @m.xpdl.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpdl.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let sat_a = @m.xpau.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xpau.xm.msky130_fd_pr__nfet_01v8[vdsat]
let sat_b = @m.xpbu.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xpbu.xm.msky130_fd_pr__nfet_01v8[vdsat]
let sat_c = @m.xpcu.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xpcu.xm.msky130_fd_pr__nfet_01v8[vdsat]
let sat_d = @m.xpdu.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xpdu.xm.msky130_fd_pr__nfet_01v8[vdsat]
* Filled by index: compose reads a negative value after another as a subtraction
let triode_all = vector(4)
let triode_all[0] = triode_a
let triode_all[1] = triode_b
let triode_all[2] = triode_c
let triode_all[3] = triode_d
let sat_all = vector(4)
let sat_all[0] = sat_a
let sat_all[1] = sat_b
let sat_all[2] = sat_c
let sat_all[3] = sat_d
let triode_bias_mv = 1000*vecmin(triode_all)
let sat_bias_mv = 1000*vecmin(sat_all)
let core_ma = 1000*(@m.xpau.xm.msky130_fd_pr__nfet_01v8[id] + @m.xpbu.xm.msky130_fd_pr__nfet_01v8[id] + @m.xpcu.xm.msky130_fd_pr__nfet_01v8[id] + @m.xpdu.xm.msky130_fd_pr__nfet_01v8[id])
let supply_ma = -1000*i(vdd)
let if_gate_cm = (v(xdut.ifgp) + v(xdut.ifgn))/2
let if_gate_offset_mv = 1000*(v(xdut.ifgp) - v(xdut.ifgn))
let vifb = v(xdut.vifb)
echo "triode_bias_mv = $&triode_bias_mv"
echo "sat_bias_mv = $&sat_bias_mv"
echo "core_ma = $&core_ma"
echo "supply_ma = $&supply_ma"
echo "if_gate_cm = $&if_gate_cm"
echo "vifb = $&vifb"
echo "if_gate_offset_mv = $&if_gate_offset_mv"
.endc
.end

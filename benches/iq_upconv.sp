ALDEX quadrature pair up-conversion, I and Q at 10 MHz in quadrature, LO2 at 4.88 GHz unless set
.param if_cm=0.3
.param pif=-25
.param f_lo2=4.88e9
.param plo2=0
.param plo2_used={plo2}
.param t_stop=110n
.param t_stop_used={t_stop}
.param vif={2*sqrt(2*50*1e-3*pwr(10, pif/10))}
.param vlo2={sqrt(200*1e-3*pwr(10, plo2_used/10))}
.param t_step={100n/(10*ceil(3.2e-7*f_lo2))}
.include ../spice/aldex_iq.spice

* SUPPLY THROUGH THE BOND WIRE, AND REFERENCE
VDD vdds 0 {vdd}
LBOND vdds vddb 1n
RBOND vddb vdd 0.1
VREF vref 0 {vdd}
IB vref ibias 50u
VPD pds 0 0
RPD pds pd 1k

* BASEBAND, I = COS AND Q = SIN, SINGLE-ENDED THROUGH 50 OHM
VIFIP ifips 0 dc {if_cm} sin({if_cm} {vif} 10meg 0 0 90)
RIFIP ifips ifip 50
VIFIN ifins 0 {if_cm}
RIFIN ifins ifin 50
VIFQP ifqps 0 dc {if_cm} sin({if_cm} {vif} 10meg 0 0 0)
RIFQP ifqps ifqp 50
VIFQN ifqns 0 {if_cm}
RIFQN ifqns ifqn 50

* LO2, FROM 100 OHM DIFFERENTIAL
VLO2P lo2ps 0 dc 0 sin(0 {vlo2} {f_lo2})
RLO2P lo2ps lo2p 50
VLO2N lo2ns 0 dc 0 sin(0 {-vlo2} {f_lo2})
RLO2N lo2ns lo2n 50

RLOAD rfout 0 50
XDUT vdd 0 ifip ifin ifqp ifqn lo2p lo2n rfout ibias pd aldex_iq

* DIVIDER START
* With no mismatch the latches would sit balanced, because devices are silent in
* transient. The master starts 10 mV off its balanced level and the slave balanced,
* so the LO buffers' coupling MIMs charge to the outputs' mean and the window
* sees no 23 ns drift of the quadrature.
.ic v(xdut.loip)={vdd-0.245} v(xdut.loin)={vdd-0.255} v(xdut.loqp)={vdd-0.25} v(xdut.loqn)={vdd-0.25}

* PROBES OF THE CORES' LOWER DEVICES
.include probes.spice
XPIA xdut.ifgip xdut.xcorei.ma probe_core_lower
XPIB xdut.ifgin xdut.xcorei.mb probe_core_lower
XPIC xdut.ifgip xdut.xcorei.mc probe_core_lower
XPID xdut.ifgin xdut.xcorei.md probe_core_lower
XPQA xdut.ifgqp xdut.xcoreq.ma probe_core_lower
XPQB xdut.ifgqn xdut.xcoreq.mb probe_core_lower
XPQC xdut.ifgqp xdut.xcoreq.mc probe_core_lower
XPQD xdut.ifgqn xdut.xcoreq.md probe_core_lower

.save v(vdds) v(vdd) v(rfout) i(vdd)

.tran {t_step} {t_stop_used} 0 {t_step}
.save v(xdut.xcorei.lgp) v(xdut.xcorei.lgn) v(xdut.xcoreq.lgp) v(xdut.xcoreq.lgn)
.save @m.xpia.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpia.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xpib.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpib.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xpic.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpic.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xpid.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpid.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xpqa.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpqa.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xpqb.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpqb.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xpqc.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpqc.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xpqd.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpqd.xm.msky130_fd_pr__nfet_01v8_lvt[vds]

.control
run
let t_end = time[length(time) - 1]
let t_from = t_end - 100n

* SUPPLY POWER OVER THE MEASURED IF PERIOD
meas tran idd avg i(vdd) from=$&t_from to=$&t_end
meas tran vsupply avg v(vdds) from=$&t_from to=$&t_end
let power_mw = -idd*vsupply*1000
echo "power_mw = $&power_mw"

* LOWER DEVICES' TRIODE MARGIN OVER THE LO CYCLE, EACH CORE
let triode_ia = @m.xpia.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpia.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_ib = @m.xpib.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpib.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_ic = @m.xpic.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpic.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_id = @m.xpid.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpid.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_qa = @m.xpqa.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpqa.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_qb = @m.xpqb.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpqb.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_qc = @m.xpqc.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpqc.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_qd = @m.xpqd.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xpqd.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
meas tran tia min triode_ia from=$&t_from to=$&t_end
meas tran tib min triode_ib from=$&t_from to=$&t_end
meas tran tic min triode_ic from=$&t_from to=$&t_end
meas tran tid min triode_id from=$&t_from to=$&t_end
meas tran tqa min triode_qa from=$&t_from to=$&t_end
meas tran tqb min triode_qb from=$&t_from to=$&t_end
meas tran tqc min triode_qc from=$&t_from to=$&t_end
meas tran tqd min triode_qd from=$&t_from to=$&t_end
* Filled by index: compose reads a negative value after another as a subtraction
let triode_i = vector(4)
let triode_i[0] = tia
let triode_i[1] = tib
let triode_i[2] = tic
let triode_i[3] = tid
let triode_q = vector(4)
let triode_q[0] = tqa
let triode_q[1] = tqb
let triode_q[2] = tqc
let triode_q[3] = tqd
let triode_i_mv = 1000*vecmin(triode_i)
let triode_q_mv = 1000*vecmin(triode_q)
echo "triode_i_mv = $&triode_i_mv"
echo "triode_q_mv = $&triode_q_mv"

* WAVEFORMS FOR THE TONE EXTRACTION, ON A GRID THAT HOLDS THE LAST IF PERIOD WHOLE
linearize v(rfout) v(vdd) v(xdut.xcorei.lgp) v(xdut.xcorei.lgn) v(xdut.xcoreq.lgp) v(xdut.xcoreq.lgn)
let gate_i = v(xdut.xcorei.lgp) - v(xdut.xcorei.lgn)
let gate_q = v(xdut.xcoreq.lgp) - v(xdut.xcoreq.lgn)
wrdata iq_upconv.txt v(rfout) gate_i gate_q v(vdd)
.endc
.end

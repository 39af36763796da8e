ALDEX power-down current and wake-up
.param if_cm=0.3
.param vif=0.0356
.include ../spice/aldex.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IB vref ibias 50u

* PD HIGH UNTIL 100 NS, 1 NS FALL THROUGH 1 KOHM
VPD pds 0 pulse({vdd} 0 100n 1n 1n 10u 20u)
RPD pds pd 1k

* IF AT A DC STEP OF THE -25 DBM PEAK, SO THE OUTPUT IS A PURE LO-RATE TONE
VIFP ifps 0 {if_cm + vif}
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

.save v(rfout) i(vdd)

* The step, 1/(40 f_lo), puts every window of whole LO periods on the grid.
* The wake-up takes about 400 ns; the 700 ns after the edge leave the last
* 41 ns, the final level, well clear of it, and a slower wake-up fails the post.
.control
tran 10.245901639p 800n 0 10.245901639p
meas tran idd_pd avg i(vdd) from=50n to=100n
let pd_current_ua = -idd_pd*1e6
echo "pd_current_ua = $&pd_current_ua"
linearize v(rfout)
wrdata power_down.txt v(rfout)
.endc
.end

ALDEX start-up from a supply ramp with PD low
.param if_cm=0.3
.param vif=0.0356
.include ../spice/aldex.spice

* SUPPLY RAMP FROM 0 V OVER 1 US, REFERENCE CURRENT PRESENT
VDD vdd 0 pwl(0 0 1u {vdd})
VREF vref 0 pwl(0 0 1u {vdd})
IB vref ibias 50u
VPD pds 0 0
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

.save v(rfout)

* The circuit starts from 0 V everywhere rather than from an operating point,
* as a real supply ramp does. The step, 1/(40 f_lo), puts every window of
* whole LO periods on the grid. The run ends 0.5 us after the ramp, well past
* the start-up of about 100 ns; a slower start fails the post.
.control
tran 10.245901639p 1.5u 0 10.245901639p uic
linearize v(rfout)
wrdata supply_ramp.txt v(rfout)
.endc
.end

if_balun single-ended drive: output balance and input match
.param if_cm=0.3

* WHOLE CIRCUIT, LO AT REST
.include ../spice/aldex.spice
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IB vref ibias 50u
VPD pds 0 0
RPD pds pd 1k
VLOP lops 0 0
RLOP lops lop 50
VLON lons 0 0
RLON lons lon 50
RLOAD rfout 0 50
XDUT vdd 0 ifp ifn lop lon rfout ibias pd aldex

* IF SOURCES
VSRCP srcp 0 dc {if_cm} ac 1
RSRCP srcp ifp 50
VSRCN srcn 0 dc {if_cm} ac 0
RSRCN srcn ifn 50

.control
save v(ifp) v(ifn) v(xdut.ifgp) v(xdut.ifgn)
op
ac dec 50 1k 100meg

* IFP driven
let ratio = v(xdut.ifgp)/v(xdut.ifgn)
let imbalance = db(ratio)
let phase_error = 180/pi*ph(-ratio)
let diff_gain = mag((v(xdut.ifgp)-v(xdut.ifgn))/v(ifp))
let match_p = -db(2*v(ifp)-1)
meas ac imb10 find imbalance at=10meg
meas ac imb50 find imbalance at=50meg
meas ac ph10 find phase_error at=10meg
meas ac ph50 find phase_error at=50meg
meas ac gain10 find diff_gain at=10meg
meas ac match_p_min min match_p from=1k to=50meg
echo "gain_imbalance_10m_db = $&imb10"
echo "gain_imbalance_50m_db = $&imb50"
echo "phase_error_10m_deg = $&ph10"
echo "phase_error_50m_deg = $&ph50"
echo "diff_gain_10m = $&gain10"
set match_p_min = $&match_p_min
wrdata balun_ifp.txt imbalance phase_error match_p

* IFN driven
alter vsrcp acmag=0
alter vsrcn acmag=1
ac dec 50 1k 100meg
let match_n = -db(2*v(ifn)-1)
meas ac match_n_min min match_n from=1k to=50meg
wrdata balun_ifn.txt match_n
let worst = $match_p_min
if match_n_min < worst
  let worst = match_n_min
end
echo "return_loss_min_db = $&worst"
.endc
.end

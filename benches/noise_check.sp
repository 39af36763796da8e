ALDEX noise check: the core's converted noise from seeded noise sources in a transient
* Run by `make noise-check` through aldex/noise_check.py, which puts the kit, the cells, the top
* level with the core's IF gates as ports, the gates' level and the sources around this deck:
* the included sources file holds one modulated current per noise source of each core device, sized
* from .noise at frozen LO phases. ngspice has no periodic noise analysis; this run checks the
* model's frozen-phase estimate against the circuit under its LO.
.param f_lo=2.44e9

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IB vref ibias 50u
VPD pds 0 0
RPD pds pd 1k

* IF SOURCE IN PLACE, IF GATES HELD AT THE BALUN'S OUTPUT LEVEL
VIFP ifps 0 {if_cm}
RIFP ifps ifp 50
VIFN ifns 0 {if_cm}
RIFN ifns ifn 50
VGP ifgp 0 {gate_cm}
VGN ifgn 0 {gate_cm}

* LO, 0 DBM FROM 100 OHM DIFFERENTIAL
VLOP lops 0 dc 0 sin(0 0.4472 {f_lo})
RLOP lops lop 50
VLON lons 0 dc 0 sin(0 -0.4472 {f_lo})
RLON lons lon 50

RLOAD rfout 0 50
XDUT vdd 0 ifp ifn lop lon rfout ibias pd ifgp ifgn aldex

* BASEBAND NOISE: a unit-variance Gaussian, seeded (trrandom, held for ts), through two
* buffered RC poles at fc, so it has a one-sided density of 2 ts below fc and none at the LO
.subckt baseband_noise out ts=10p fc=300meg
VRAND raw 0 dc 0 trrandom(2 {ts} 0 1 0)
R1 raw a 1k
C1 a 0 {1/(6.283185307*1000*fc)}
E1 b 0 a 0 1
R2 b out 1k
C2 out 0 {1/(6.283185307*1000*fc)}
.ends baseband_noise

.include @SOURCES@

.save v(rfout)
.control
set num_threads=1
tran @STEP@ @STOP@ 0 @STEP@
linearize v(rfout)
wrdata @WAVE@ v(rfout)
.endc
.end

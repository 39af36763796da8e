* Copies of core and balun devices, driven by the voltages on the terminals of the
* ones they copy. A bench reads the model's VDSAT and drain current from them, so
* it needs only nets, which the extracted blocks keep. Under mismatch a copy has
* its own threshold draw, not the one of the device it copies.

.subckt probe_core_lower g d
EGATE gate 0 g 0 1
EDRAIN drain 0 d 0 1
XM drain gate 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
.ends probe_core_lower

.subckt probe_core_upper g d s
EGATE gate 0 g 0 1
EDRAIN drain 0 d 0 1
ESOURCE source 0 s 0 1
XM drain gate source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
.ends probe_core_upper

.subckt probe_stage1 g d s
EGATE gate 0 g 0 1
EDRAIN drain 0 d 0 1
ESOURCE source 0 s 0 1
XM drain gate source 0 sky130_fd_pr__nfet_01v8 L=0.5 W=160 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
.ends probe_stage1

* two-device block in Magic's form, written for the finger-merging tests
.subckt pair A B G VSS
X0 A G m VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X1 m G A VSS sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=4 w=5 l=0.15
X2 B G m VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0.5k ps=1.5k w=5 l=0.15
X4 A B VSS sky130_fd_pr__res_high_po_0p69 l=13.67
C0 A VSS 1.5e-15
.ends pair

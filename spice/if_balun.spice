.subckt if_balun VDD VSS IFP IFN OUTP OUTN FBP FBN CMS CMI VIFB IREF PDH
* FBP and FBN are the output ends of the cross-feedback resistors. The top level
* joins FBP to OUTP and FBN to OUTN, and the loop testbench opens both there.
* CMS is joined to CMI at the top level and opened by the common-mode loop testbench.

* A kit resistor ignores m for its value, so parallel strips are separate
* instances. A MOSFET with m copies shares one mismatch draw, and mult sets its
* sigma for the whole area.

* SUPPLY HEADER
XMHEAD VDDSW PDH VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=750 nf=25 ad=113.1 as=113.1 pd=787.54 ps=787.54 m=2 mult=2 ; 16 mV drop at 7.4 mA, under 1 uA off

* REFERENCE MIRROR
XMREF IREF IREF VDDSW VDDSW sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; L as the tail, 1:50 to the fixed tail
XMREFCG CGBIAS IREF VDDSW VDDSW sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 ad=5.8 as=6.525 pd=40.58 ps=45.65 m=8 mult=8 ; eight copies of XMREF, 400 uA for the eight replica fingers
XMREFERR NBIAS IREF VDDSW VDDSW sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 50 uA for the error amplifier tail

* COMMON-GATE BIAS
* The replica source sits on the input common mode, taken from the pins by
* XRTAPP and XRTAPN. The stage 1 current then holds over input common mode, and
* the gates follow half of a single-ended input, so both input devices carry the
* signal in antiphase and their second-order products stay common mode. The
* replica sees the same body effect as the input devices, which keeps the two
* halves equal while the driven source moves against the substrate. CGBIAS has
* no capacitor because the replica has to move the gates at the IF.
XRTAPP IFP IFCM VSS sky130_fd_pr__res_high_po_5p73 L=1.16 ; 125 ohm each, the 400 uA replica current lifts IFCM by 25 mV
XRTAPN IFN IFCM VSS sky130_fd_pr__res_high_po_5p73 L=1.16
XMREPCG CGBIAS CGBIAS IFCM VSS sky130_fd_pr__nfet_01v8 L=0.5 W=6.5 nf=1 ad=0.9425 as=1.178 pd=6.79 ps=8.488 m=8 mult=8 ; finger set in simulation for 1.6 mA a side, eight of them for a third of the threshold spread

* STAGE 1
XM1P MIDP CGBIAS IFP VSS sky130_fd_pr__nfet_01v8 L=0.5 W=160 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 ; 1/gm near 65 ohm at 1.5 mA
XM1N MIDN CGBIAS IFN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=160 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
XRDCP0 IFP VSS VSS sky130_fd_pr__res_high_po_5p73 L=5.78 ; five 400 ohm strips for matching, 80 ohm with the input devices matches 50 ohm
XRDCP1 IFP VSS VSS sky130_fd_pr__res_high_po_5p73 L=5.78
XRDCP2 IFP VSS VSS sky130_fd_pr__res_high_po_5p73 L=5.78
XRDCP3 IFP VSS VSS sky130_fd_pr__res_high_po_5p73 L=5.78
XRDCP4 IFP VSS VSS sky130_fd_pr__res_high_po_5p73 L=5.78
XRDCN0 IFN VSS VSS sky130_fd_pr__res_high_po_5p73 L=5.78
XRDCN1 IFN VSS VSS sky130_fd_pr__res_high_po_5p73 L=5.78
XRDCN2 IFN VSS VSS sky130_fd_pr__res_high_po_5p73 L=5.78
XRDCN3 IFN VSS VSS sky130_fd_pr__res_high_po_5p73 L=5.78
XRDCN4 IFN VSS VSS sky130_fd_pr__res_high_po_5p73 L=5.78
XM3P MIDP MIDP VDDSW VDDSW sky130_fd_pr__pfet_01v8 L=0.4 W=600 nf=20 ad=87 as=95.7 pd=605.8 ps=666.38 m=2 mult=2 ; MID at 0.54 V (ss_cold) to 0.76 V, area kept for matching
XM3N MIDN MIDN VDDSW VDDSW sky130_fd_pr__pfet_01v8 L=0.4 W=600 nf=20 ad=87 as=95.7 pd=605.8 ps=666.38 m=2 mult=2
XMBLEEDP MIDP IREF VDDSW VDDSW sky130_fd_pr__pfet_01v8 L=1 W=480 nf=24 ad=69.6 as=75.4 pd=486.96 ps=527.54 ; 0.6 mA of the stage 1 current, so the loads run lighter and stage 1 has a gain near 1.2
XMBLEEDN MIDN IREF VDDSW VDDSW sky130_fd_pr__pfet_01v8 L=1 W=480 nf=24 ad=69.6 as=75.4 pd=486.96 ps=527.54

* STAGE 2
* The pair sits in its own n-well tied to TAIL, which removes its source
* junctions from the tail node and the body effect from the stack.
XM2P OUTN MIDP SOURCEP TAIL sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1000 nf=40 ad=145 as=152.25 pd=1011.6 ps=1062.18 m=4 mult=4 ; weak inversion for headroom, 2000 um2 for matching
XM2N OUTP MIDN SOURCEN TAIL sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1000 nf=40 ad=145 as=152.25 pd=1011.6 ps=1062.18 m=4 mult=4
XRSP0 SOURCEP TAIL VSS sky130_fd_pr__res_high_po_5p73 L=7.0 ; ten 470 ohm strips, 47 ohm, sets the stage 2 gain low enough for the core's headroom at -15 dBm
XRSP1 SOURCEP TAIL VSS sky130_fd_pr__res_high_po_5p73 L=7.0
XRSP2 SOURCEP TAIL VSS sky130_fd_pr__res_high_po_5p73 L=7.0
XRSP3 SOURCEP TAIL VSS sky130_fd_pr__res_high_po_5p73 L=7.0
XRSP4 SOURCEP TAIL VSS sky130_fd_pr__res_high_po_5p73 L=7.0
XRSP5 SOURCEP TAIL VSS sky130_fd_pr__res_high_po_5p73 L=7.0
XRSP6 SOURCEP TAIL VSS sky130_fd_pr__res_high_po_5p73 L=7.0
XRSP7 SOURCEP TAIL VSS sky130_fd_pr__res_high_po_5p73 L=7.0
XRSP8 SOURCEP TAIL VSS sky130_fd_pr__res_high_po_5p73 L=7.0
XRSP9 SOURCEP TAIL VSS sky130_fd_pr__res_high_po_5p73 L=7.0
XRSN0 SOURCEN TAIL VSS sky130_fd_pr__res_high_po_5p73 L=7.0 ; ten 470 ohm strips, 47 ohm
XRSN1 SOURCEN TAIL VSS sky130_fd_pr__res_high_po_5p73 L=7.0
XRSN2 SOURCEN TAIL VSS sky130_fd_pr__res_high_po_5p73 L=7.0
XRSN3 SOURCEN TAIL VSS sky130_fd_pr__res_high_po_5p73 L=7.0
XRSN4 SOURCEN TAIL VSS sky130_fd_pr__res_high_po_5p73 L=7.0
XRSN5 SOURCEN TAIL VSS sky130_fd_pr__res_high_po_5p73 L=7.0
XRSN6 SOURCEN TAIL VSS sky130_fd_pr__res_high_po_5p73 L=7.0
XRSN7 SOURCEN TAIL VSS sky130_fd_pr__res_high_po_5p73 L=7.0
XRSN8 SOURCEN TAIL VSS sky130_fd_pr__res_high_po_5p73 L=7.0
XRSN9 SOURCEN TAIL VSS sky130_fd_pr__res_high_po_5p73 L=7.0
XRLP0 OUTP VSS VSS sky130_fd_pr__res_high_po_5p73 L=28.725 ; four 1.7 k strips, 425 ohm, 0.85 V at 2 mA
XRLP1 OUTP VSS VSS sky130_fd_pr__res_high_po_5p73 L=28.725
XRLP2 OUTP VSS VSS sky130_fd_pr__res_high_po_5p73 L=28.725
XRLP3 OUTP VSS VSS sky130_fd_pr__res_high_po_5p73 L=28.725
XRLN0 OUTN VSS VSS sky130_fd_pr__res_high_po_5p73 L=28.725
XRLN1 OUTN VSS VSS sky130_fd_pr__res_high_po_5p73 L=28.725
XRLN2 OUTN VSS VSS sky130_fd_pr__res_high_po_5p73 L=28.725
XRLN3 OUTN VSS VSS sky130_fd_pr__res_high_po_5p73 L=28.725

* CROSS-FEEDBACK
* Stage 1 drives the two gates in antiphase, so the signal each resistor feeds
* forward from its gate to the output leaves the outputs balanced.
XRFP FBP MIDP VSS sky130_fd_pr__res_high_po_5p73 L=24.5 ; 1.5 k, loop gain near 0.14; sets the 50 MHz phase balance against the tail's leak
XRFN FBN MIDN VSS sky130_fd_pr__res_high_po_5p73 L=24.5

* TAIL
XMTAILF TAIL IREF VDDSW VDDSW sky130_fd_pr__pfet_01v8 L=1 W=1000 nf=50 ad=145 as=150.8 pd=1014.5 ps=1055.08 m=2 mult=2 ; fixed 2.5 mA, L=1 for output resistance at low Vds
XMTAILC TAIL CMCTRL VDDSW VDDSW sky130_fd_pr__pfet_01v8 L=1 W=600 nf=30 ad=87 as=92.8 pd=608.7 ps=649.28 m=2 mult=2 ; loop-controlled part, about 1.6 mA at tt

* COMMON-MODE LOOP
XRCMP OUTP CMS VSS sky130_fd_pr__res_high_po_1p41 L=16.169 ; 4 k, keeps the sense pole near 100 MHz
XRCMN OUTN CMS VSS sky130_fd_pr__res_high_po_1p41 L=16.169
XMNBIAS NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=300 nf=6 ad=43.5 as=58 pd=301.74 ps=402.32 ; 50 uA at the tail density
XMERRT ERRTAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=240 nf=6 ad=34.8 as=46.4 pd=241.74 ps=322.32 ; 40 uA, low Vdsat for VIFB down to 0.75 V
XMERRS ERRMIR CMI ERRTAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=120 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32 ; weak inversion keeps ERRTAIL up at VIFB 0.75 V
XMERRR CMCTRL VIFB ERRTAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=120 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32
XMERRLS ERRMIR ERRMIR VDDSW VDDSW sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; small mirror, output resistance sets the loop gain
XMERRLR CMCTRL ERRMIR VDDSW VDDSW sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCCM CMCTRL VDDSW sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; 1 pF, with the tail gate sets the dominant pole

* OFFSET BUDGET
* Sigma of each pair's difference from the kit's mismatch models (300 sample
* pairs at the operating point), and its sensitivity at OUTP - OUTN, at tt,
* 0.30 V input common mode, VIFB 0.84 V.
*
* | Pair                   | Devices                    | Sensitivity | Sigma   | At outputs |
* |------------------------|----------------------------|-------------|---------|------------|
* | Common-gate pair       | XM1P, XM1N, 160/0.5        | 3.88 mV/mV  | 0.52 mV | 2.03 mV    |
* | Replica taps           | XRTAPP, XRTAPN, 1 k        | 0.03 mV/%   | 1.86 %  | 0.06 mV    |
* | DC paths               | XRDC, 5 x 400 ohm a side   | 4.08 mV/%   | 0.30 %  | 1.21 mV    |
* | Stage 1 loads          | XM3P, XM3N, 1200/0.4       | 5.42 mV/mV  | 0.34 mV | 1.85 mV    |
* | Stage 1 bleeds         | XMBLEEDP, XMBLEEDN, 480/1  | 2.31 mV/mV  | 0.35 mV | 0.81 mV    |
* | Degeneration           | XRS, 10 x 112 ohm a side   | 1.62 mV/%   | 0.65 %  | 1.05 mV    |
* | PMOS pair              | XM2P, XM2N, 4000/0.5 lvt   | 5.61 mV/mV  | 0.30 mV | 1.69 mV    |
* | Output loads           | XRL, 4 x 1.7 k a side      | 5.64 mV/%   | 0.12 %  | 0.68 mV    |
* | Cross-feedback         | XRFP, XRFN, 2 k            | 0.04 mV/%   | 0.21 %  | 0.01 mV    |
* | Common-mode sense      | XRCMP, XRCMN, 4 k          | 0.00 mV/%   | 0.66 %  | 0.00 mV    |
* | Total, root sum square |                            |             |         | 3.76 mV    |
*
* The common-gate pair, the stage 1 loads and the PMOS pair exceed 1.5 mV at a
* balun gain of 5.6. Referred to the IFP pin the total is 0.67 mV, and only
* larger devices or less gain would bring those lines down.
*
* The table is from the earlier stage 2 (11 ohm of degeneration, 2 k of
* cross-feedback, 1 k taps at 50 uA) and was not rerun for the present 47 ohm,
* 1.5 k and 125 ohm taps at 400 uA. The balun's gain fell from 5.6 to about 3.0,
* which scales the lines before the output loads down by that ratio, and the taps'
* line grows with their eightfold current. lo_isolation's samples judge the sum.
.ends if_balun

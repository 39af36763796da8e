set top if_balun
set here [file dirname [file normalize [info script]]]
set build [file normalize $here/../build/layout/$top]
file delete -force $build
file mkdir $build
cd $build

# SCHEMATIC SIZES (um, total W = W x m)
set head_w 1500 ;      # XMHEAD
set head_l 0.15
set tailf_w 2000 ;     # XMTAILF
set tailc_w 1200 ;     # XMTAILC
set tail_l 1
set bleed_w 480 ;      # XMBLEEDP, XMBLEEDN
set bleed_l 1
set load_w 1200 ;      # XM3P, XM3N
set load_l 0.4
set pair2_w 4000 ;     # XM2P, XM2N
set pair2_l 0.5
set pair1_w 160 ;      # XM1P, XM1N
set pair1_l 0.5
set ref_w 40 ;         # XMREF, XMREFERR
set refcg_w 320 ;      # XMREFCG
set ref_l 1
set errl_w 4 ;         # XMERRLS, XMERRLR
set errl_l 1
set errin_w 120 ;      # XMERRS, XMERRR
set errin_l 0.5
set errt_w 240 ;       # XMERRT
set nbias_w 300 ;      # XMNBIAS
set bias_l 1
set repcg_w 52 ;       # XMREPCG
set repcg_l 0.5
set rs_l 7.0 ;         # XRSP*, XRSN*, ten a side
set rdc_l 5.78 ;       # XRDCP*, XRDCN*, five a side
set rl_l 28.725 ;      # XRLP*, XRLN*, four a side
set rf_l 24.5 ;      # XRFP, XRFN
set rcm_l 16.169 ;     # XRCMP, XRCMN
set rtap_l 1.16 ;      # XRTAPP, XRTAPN
set ccm_side 22 ;      # XCCM

# FINGERS (finger width, fingers a unit)
set big_finger 25
set head_nf 60
set tailf_nf 40
set tailc_nf 24
set bleed_finger 24
set bleed_nf 10
set load_nf 12
set pair2_nf 20
set pair1_finger 20
set pair1_nf 2
set ref_finger 20
set ref_nf 20 ;        # XMREF 2, XMREFCG 16, XMREFERR 2
set repcg_finger 6.5
set repcg_nf 8

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc via {kind x y} {
    set size [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $kind]
    set h [expr {$size / 2.0}]
    box values [expr {$x - $h}]um [expr {$y - $h}]um [expr {$x + $h}]um [expr {$y + $h}]um
    sky130::${kind}_draw
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc units {total finger nf} {
    set count [expr {$total / double($finger * $nf)}]
    if {abs($count - round($count)) > 1e-6} {
        error "$total um does not split into fingers of $finger um, $nf a unit"
    }
    return [expr {int(round($count))}]
}

# generated cell, saved once
proc gen {kind args} {
    set cell [magic::gencell_makecell sky130::$kind {*}$args]
    load $cell
    save $cell
    load $::top
    return $cell
}

# rectangles of one layer in a saved cell, about its origin
proc rects {cell layer} {
    if {[info exists ::cache($cell,$layer)]} {return $::cache($cell,$layer)}
    set file [open $cell.mag]
    set found {}
    set inside 0
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend found [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $file
    set ::cache($cell,$layer) [lsort -real -index 0 $found]
    return $::cache($cell,$layer)
}

proc fixedbox {cell} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $text -> a b c d
    return [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
}

proc halfwidth {cell} {
    lassign [fixedbox $cell] x1 y1 x2 y2
    return [expr {($x2 - $x1) / 2.0}]
}

# place a generated cell with its centre on (x, y)
proc place {name cell x y} {
    load $::top
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    set ::at($name) [list $cell $x $y]
}

# Place cells left to right from x0. Cells of one height share their ring
# centre lines; others need a space, because their tap contacts fall out of step.
proc row {y x0 names cells {space 0.0}} {
    set x $x0
    foreach name $names cell $cells {
        set h [halfwidth $cell]
        set x [expr {$x + $h}]
        place $name $cell $x $y
        set x [expr {$x + $h + $space}]
    }
    return [expr {$x - $space}]
}

proc rowwidth {cells} {
    set total 0.0
    foreach cell $cells {set total [expr {$total + 2 * [halfwidth $cell]}]}
    return $total
}

# ring centre line of a placed cell
proc ring {name} {
    lassign $::at($name) cell x y
    lassign [fixedbox $cell] x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# n-well over the rings of the named cells, with the generator's margin
proc well {names} {
    lassign [ring [lindex $names 0]] x1 y1 x2 y2
    foreach name $names {
        lassign [ring $name] a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    rect nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
}

# diffusion stripe centres of a placed MOSFET, left to right
proc stripes {name} {
    lassign $::at($name) cell x y
    set layer [expr {[string match *pfet* $cell] ? "pdiffc" : "ndiffc"}]
    set found {}
    foreach r [rects $cell $layer] {
        lappend found [expr {$x + ([lindex $r 0] + [lindex $r 2]) / 2.0}]
    }
    return $found
}

# gate contact pads on one side (top or bottom): {x1 x2 ycentre}
proc pads {name side} {
    lassign $::at($name) cell x y
    set found {}
    foreach r [rects $cell polycont] {
        lassign $r x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2.0}]
        if {($side eq "top") == ($yc > 0)} {
            lappend found [list [expr {$x + $x1}] [expr {$x + $x2}] [expr {$y + $yc}]]
        }
    }
    return $found
}

# top gate pad height about a cell's origin
proc padoffset {cell} {
    set top -1e9
    foreach r [rects $cell polycont] {set top [expr {max($top, ([lindex $r 1] + [lindex $r 3]) / 2.0)}]}
    return $top
}

# top end height of a resistor cell about its origin
proc endoffset {cell} {
    set top -1e9
    foreach r [rects $cell xpolycontact] {set top [expr {max($top, ([lindex $r 1] + [lindex $r 3]) / 2.0)}]}
    return $top
}

# resistor strip ends: {x ytop ybottom} for each strip, left to right
proc ends {name} {
    lassign $::at($name) cell x y
    set tops {}
    set bottoms {}
    foreach r [rects $cell xpolycontact] {
        lassign $r x1 y1 x2 y2
        set xc [expr {$x + ($x1 + $x2) / 2.0}]
        set yc [expr {$y + ($y1 + $y2) / 2.0}]
        if {$yc > $y} {lappend tops [list $xc $yc]} else {lappend bottoms [list $xc $yc]}
    }
    set found {}
    foreach t [lsort -real -index 0 $tops] b [lsort -real -index 0 $bottoms] {
        lappend found [list [lindex $t 0] [lindex $t 1] [lindex $b 1]]
    }
    return $found
}

# WIRING HELPERS
# via1 on the chosen stripes at height y
proc tap {name indices y} {
    set xs [stripes $name]
    foreach k $indices {via via1 [lindex $xs $k] $y}
}

proc evens {name} {
    set found {}
    for {set k 0} {$k < [llength [stripes $name]]} {incr k 2} {lappend found $k}
    return $found
}

proc odds {name} {
    set found {}
    for {set k 1} {$k < [llength [stripes $name]]} {incr k 2} {lappend found $k}
    return $found
}

# metal1 bar over the gate pads of one side, alone or with a via1 on each pad
proc bar {name side} {
    set list [pads $name $side]
    set y [lindex $list 0 2]
    rect m1 [lindex $list 0 0] [expr {$y - 0.115}] [lindex $list end 1] [expr {$y + 0.115}]
    return $y
}

proc gatebar {name side} {
    set y [bar $name $side]
    foreach p [pads $name $side] {via via1 [expr {([lindex $p 0] + [lindex $p 1]) / 2.0}] $y}
    return $y
}

# Dummy: the top gate pads, every stripe and the guard ring are joined on
# metal1, so drain, gate and source sit on the body net and LVS drops it.
proc dummy {name} {
    set list [pads $name top]
    set y [lindex $list 0 2]
    lassign [ring $name] x1 y1 x2 y2
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    foreach x [stripes $name] {rect m1 [expr {$x - 0.115}] [expr {$y - 1.0}] [expr {$x + 0.115}] $y}
}

# via1 on both sides of the guard ring at height y
proc ringtap {name y} {
    lassign [ring $name] x1 y1 x2 y2
    via via1 $x1 $y
    via via1 $x2 $y
}

# metal2 track and metal3 trunk, with via2 where they meet
proc track {y x1 x2 {w 0.4}} {hwire m2 $y $x1 $x2 $w}
proc trunk {x y1 y2 {w 0.8}} {vwire m3 $x $y1 $y2 $w}
proc drop {x y} {via via2 $x $y}

# via2 and via3 stacked, with a metal3 patch for area
proc up {x y} {
    via via2 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via3 $x $y
}

# GENERATED CELLS
load $top
set pfet sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set wide sky130_fd_pr__res_high_po_5p73
set narrow sky130_fd_pr__res_high_po_1p41
set sides {guard 1 viagl 100 viagr 100}

set head [gen $pfet w $big_finger l $head_l nf $head_nf {*}$sides]
set tailf [gen $pfet w $big_finger l $tail_l nf $tailf_nf {*}$sides]
set tailc [gen $pfet w $big_finger l $tail_l nf $tailc_nf {*}$sides]
set bleed [gen $pfet w $bleed_finger l $bleed_l nf $bleed_nf {*}$sides]
set bleed_dummy [gen $pfet w $bleed_finger l $bleed_l nf 2 {*}$sides]
set load [gen $pfet w $big_finger l $load_l nf $load_nf {*}$sides]
set load_dummy [gen $pfet w $big_finger l $load_l nf 2 {*}$sides]
set pair2 [gen $lvt w $big_finger l $pair2_l nf $pair2_nf {*}$sides]
set pair2_dummy [gen $lvt w $big_finger l $pair2_l nf 2 {*}$sides]
set pair1 [gen $nfet w $pair1_finger l $pair1_l nf $pair1_nf {*}$sides]
set pair1_dummy $pair1 ;   # two-finger units double as dummies

foreach {what total finger nf want} [list \
        head $head_w $big_finger $head_nf 1 \
        tailf $tailf_w $big_finger $tailf_nf 2 \
        tailc $tailc_w $big_finger $tailc_nf 2 \
        bleed $bleed_w $bleed_finger $bleed_nf 2 \
        load $load_w $big_finger $load_nf 4 \
        pair2 $pair2_w $big_finger $pair2_nf 8 \
        pair1 $pair1_w $pair1_finger $pair1_nf 4 \
        refcg $refcg_w $ref_finger 16 1 \
        repcg $repcg_w $repcg_finger $repcg_nf 1] {
    if {[units $total $finger $nf] != $want} {error "$what needs [units $total $finger $nf] units"}
}

if {2 * $ref_w + $refcg_w != $ref_finger * $ref_nf} {error "the reference array does not hold its three mirrors"}
set ref [gen $pfet w $ref_finger l $ref_l nf $ref_nf {*}$sides]
set ref_dummy [gen $pfet w $ref_finger l $ref_l nf 2 {*}$sides]
set errl [gen $lvt w $errl_w l $errl_l nf 2 {*}$sides]
set errin [gen $nfet w [expr {$errin_w / 8}] l $errin_l nf 16 {*}$sides]
set errt [gen $nfet w [expr {$errt_w / 12}] l $bias_l nf 12 {*}$sides]
set nbias [gen $nfet w [expr {$nbias_w / 12}] l $bias_l nf 12 {*}$sides]
set repcg [gen $nfet w $repcg_finger l $repcg_l nf $repcg_nf {*}$sides]
set repcg_dummy [gen $nfet w $repcg_finger l $repcg_l nf 2 {*}$sides]
set ccm [gen sky130_fd_pr__cap_mim_m3_1 w $ccm_side l $ccm_side]

set rs [gen $wide l $rs_l nx 20 {*}$sides]
set rdc [gen $wide l $rdc_l nx 10 {*}$sides]
set rl [gen $wide l $rl_l nx 8 {*}$sides]
set rf [gen $wide l $rf_l nx 2 {*}$sides]
set rcm [gen $narrow l $rcm_l nx 2 {*}$sides]
set rtap [gen $wide l $rtap_l nx 2 {*}$sides]

# FLOORPLAN
# Rows from the top: header and tail (two rows), stage 1 loads, degeneration
# strips, stage 2 pair (two rows), output and feedback resistors, stage 1 pair.
set pitch 27.66 ;      # row to row, 25 um fingers and a 1 um space between rings
set welldrop 4.0 ;     # ring centre lines of different wells
set gap 3.0 ;          # ring centre lines of a well and the substrate

set bleedtop {BLEED_DL BLEED_P1 BLEED_N1 BLEED_DR}
set bleedbottom {BLEED_DL2 BLEED_N2 BLEED_P2 BLEED_DR2}
set bleedcells [list $bleed_dummy $bleed $bleed $bleed_dummy]

set rowtop [expr {[rowwidth [list $head]] + $welldrop + [rowwidth [list $tailf $tailc]] + 1.5 + [rowwidth $bleedcells]}]
set left [expr {-$rowtop / 2.0}]

# header and tail
set y1 0.0
set y2 [expr {$y1 - $pitch}]
set x [row $y1 $left XMHEAD [list $head]]
set tailleft [expr {$x + $welldrop}]
set x [row $y1 $tailleft {XMTAILF1 XMTAILC1} [list $tailf $tailc]]
row $y2 $tailleft {XMTAILF2 XMTAILC2} [list $tailf $tailc]

# bleeds: pad rows lined up with the tail's
set bleedleft [expr {$x + 1.5}]
set shift [expr {[padoffset $tailf] - [padoffset $bleed]}]
row [expr {$y1 + $shift}] $bleedleft $bleedtop $bleedcells
row [expr {$y2 + $shift}] $bleedleft $bleedbottom $bleedcells

# stage 1 loads, common centroid A B B A A B B A
set y3 [expr {$y2 - $pitch}]
set loadnames {LOAD_DL LOAD_P1 LOAD_N1 LOAD_N2 LOAD_P2 LOAD_P3 LOAD_N3 LOAD_N4 LOAD_P4 LOAD_DR}
set loadcells [list $load_dummy $load $load $load $load $load $load $load $load $load_dummy]
row $y3 [expr {-[rowwidth $loadcells] / 2.0}] $loadnames $loadcells

# degeneration strips
set rsh [lindex [fixedbox $rs] 3]
set ringhalf [lindex [fixedbox $load] 3]
set yrs [expr {$y3 - $ringhalf - $gap - $rsh}]
place XRS $rs 0 $yrs

# stage 2 pair, two rows mirrored
set y4 [expr {$yrs - $rsh - $gap - $ringhalf}]
set y5 [expr {$y4 - $pitch}]
set pair2cells [list $pair2_dummy $pair2 $pair2 $pair2 $pair2 $pair2 $pair2 $pair2 $pair2 $pair2_dummy]
set row4 {PAIR2_DL PAIR2_P1 PAIR2_N1 PAIR2_N2 PAIR2_P2 PAIR2_P3 PAIR2_N3 PAIR2_N4 PAIR2_P4 PAIR2_DR}
set row5 {PAIR2_DL2 PAIR2_N5 PAIR2_P5 PAIR2_P6 PAIR2_N6 PAIR2_N7 PAIR2_P7 PAIR2_P8 PAIR2_N8 PAIR2_DR2}
set pair2left [expr {-[rowwidth $pair2cells] / 2.0}]
row $y4 $pair2left $row4 $pair2cells
row $y5 $pair2left $row5 $pair2cells

# output loads, feedback and sense resistors
set rfh [lindex [fixedbox $rf] 3]
set yr2 [expr {$y5 - $ringhalf - $gap - $rfh}]
set rlw [halfwidth $rl]
place XRL $rl 0 $yr2
place XRF $rf [expr {-$rlw - 2.0 - [halfwidth $rf]}] $yr2
place XRCM $rcm [expr {$rlw + 2.0 + [halfwidth $rcm]}] $yr2

# stage 1 pair with the DC paths and the replica taps, whose input ends sit
# on the pair's source tracks
set n1h [lindex [fixedbox $pair1] 3]
set yn1 [expr {$yr2 - $rfh - $gap - $n1h}]
set ifp [expr {$yn1 + 5.0}]
set ifn [expr {$yn1 + 4.0}]
set pair1cells [list $pair1_dummy $pair1 $pair1 $pair1 $pair1 $pair1 $pair1 $pair1 $pair1 $pair1_dummy]
set row1 {PAIR1_DL PAIR1_P1 PAIR1_N1 PAIR1_N2 PAIR1_P2 PAIR1_P3 PAIR1_N3 PAIR1_N4 PAIR1_P4 PAIR1_DR}
set pair1half [expr {[rowwidth $pair1cells] / 2.0}]
row $yn1 [expr {-$pair1half}] $row1 $pair1cells
foreach {name cell side} [list XRDC $rdc -1 XRTAP $rtap 1] {
    set lift [expr {($ifp + $ifn) / 2.0 - [endoffset $cell]}]
    place $name $cell [expr {$side * ($pair1half + 3.0 + [halfwidth $cell])}] $lift
}
row $yn1 [expr {[lindex [ring XRTAP] 2] + 2.0}] {REPCG_DL XMREPCG REPCG_DR} [list $repcg_dummy $repcg $repcg_dummy]

# BIAS SIDE
# reference mirror and error amplifier load beside the bleeds, in their well
set refy [expr {$y1 + [padoffset $tailf] - [padoffset $ref]}]
row $refy [expr {[lindex [ring BLEED_DR] 2] + 2.0}] {REF_DL XMREF REF_DR} [list $ref_dummy $ref $ref_dummy]
set errly [expr {$y1 + 6.0}]
place XMERRL $errl [expr {[lindex [ring REF_DR] 2] + 2.0 + [halfwidth $errl]}] $errly

# loop capacitor right of the loads
place XCCM $ccm 58.0 $y3

# error amplifier and bias nfets right of the output resistors
set yerr $yr2
row $yerr 46.0 {XMERRIN XMERRT XMNBIAS} [list $errin $errt $nbias] 2.0

# WELLS
# one n-well on VDDSW over the tail rows, the bleeds, the mirrors and the loads
well [concat XMTAILF1 XMTAILF2 XMERRL $bleedtop $bleedbottom]
well [concat $loadnames XMTAILF2]
well [concat $row4 $row5]

# TRUNKS (metal3 x positions)
set top_edge [expr {[lindex [ring XMHEAD] 3] + 2.0}]
set bottom_edge [expr {[lindex [ring PAIR1_DL] 1] - 2.0}]
set xpdh [expr {[lindex $at(XMHEAD) 1] - 5.0}]
set xvdd [expr {[lindex $at(XMHEAD) 1] + 5.0}]
set xvddsw {-34.0 30.0 74.0}
set xtail 0.0
set xmidp -10.0
set xmidn 10.0
set xsourcep -26.0
set xsourcen 26.0
set xoutn -18.0
set xoutp 18.0
set xfbp -40.0
set xfbn -36.0
set xifp -3.0
set xifn 3.0
set xvss {-66.0 66.0}
set xcms 34.0
set xcmctrl 38.0
set xcmi 42.0
set xvifb 44.0
set xiref [lindex [stripes REF_DL] 1]
set xnbias 85.0
set xerrmir [expr {[lindex [ring XMERRL] 2] - 0.5}]
set xcgbias 97.0

# HEADER AND TAIL ROWS
# tracks about each row's centre: gate pads, VDDSW, TAIL, bleed drains
set padtop [expr {[padoffset $tailf]}]
set vddsw_a 9.0
set vddsw_b 6.0
set tail_a 2.5
set tail_b -0.5
set midp_bleed -4.0
set midn_bleed -7.0
set vdd_a -5.0
set vdd_b -9.0
set power 1.2

foreach yrow [list $y1 $y2] suffix {1 2} bleeds [list $bleedtop $bleedbottom] {
    set tf XMTAILF$suffix
    set tc XMTAILC$suffix
    foreach name [list $tf $tc] {
        tap $name [evens $name] [expr {$yrow + $vddsw_a}]
        tap $name [evens $name] [expr {$yrow + $vddsw_b}]
        tap $name [odds $name] [expr {$yrow + $tail_a}]
        tap $name [odds $name] [expr {$yrow + $tail_b}]
        ringtap $name [expr {$yrow + $vddsw_a}]
    }
    gatebar $tf top
    gatebar $tc bottom
    # bleeds as a cross quad: P N in the first row, N P in the second
    lassign $bleeds dl pa pb dr
    if {$suffix == 2} {lassign $bleeds dl pb pa dr}
    foreach name [list $dl $pa $pb $dr] {
        ringtap $name [expr {$yrow + $vddsw_a}]
    }
    foreach name [list $pa $pb] {
        tap $name [evens $name] [expr {$yrow + $vddsw_a}]
        tap $name [evens $name] [expr {$yrow + $vddsw_b}]
        gatebar $name top
    }
    tap $pa [odds $pa] [expr {$yrow + $midp_bleed}]
    tap $pb [odds $pb] [expr {$yrow + $midn_bleed}]
    dummy $dl
    dummy $dr

    set xl [lindex [ring $tf] 0]
    set xr [lindex [ring $dr] 2]
    if {$suffix == 1} {
        set xl [lindex [ring XMHEAD] 0]
        set xr [lindex [ring XMREF] 2]
    }
    track [expr {$yrow + $vddsw_a}] $xl $xr $power
    track [expr {$yrow + $vddsw_b}] $xl [expr {$suffix == 1 ? [lindex [stripes XMERRL] 1] : $xr}] $power
    track [expr {$yrow + $tail_a}] [lindex [ring $tf] 0] [lindex [ring $tc] 2] $power
    track [expr {$yrow + $tail_b}] [lindex [ring $tf] 0] [lindex [ring $tc] 2] $power
    track [expr {$yrow + $padtop}] [lindex [ring $tf] 0] [expr {$suffix == 1 ? [lindex [ring XMREF] 2] : $xiref}]
    track [expr {$yrow - $padtop}] [lindex [ring $tc] 0] [lindex [ring $tc] 2]
    track [expr {$yrow + $midp_bleed}] $xmidp [lindex [ring $dr] 0] 0.6
    track [expr {$yrow + $midn_bleed}] $xmidp [lindex [ring $dr] 0] 0.6

    foreach x $xvddsw {
        drop $x [expr {$yrow + $vddsw_a}]
        drop $x [expr {$yrow + $vddsw_b}]
    }
    drop $xtail [expr {$yrow + $tail_a}]
    drop $xtail [expr {$yrow + $tail_b}]
    drop $xmidp [expr {$yrow + $midp_bleed}]
    drop $xmidn [expr {$yrow + $midn_bleed}]
    drop $xcmctrl [expr {$yrow - $padtop}]
    drop $xiref [expr {$yrow + $padtop}]
}

# header: drains on VDDSW, sources and ring on VDD, gate contacts on both sides
tap XMHEAD [odds XMHEAD] [expr {$y1 + $vddsw_a}]
tap XMHEAD [odds XMHEAD] [expr {$y1 + $vddsw_b}]
tap XMHEAD [evens XMHEAD] [expr {$y1 + $vdd_a}]
tap XMHEAD [evens XMHEAD] [expr {$y1 + $vdd_b}]
ringtap XMHEAD [expr {$y1 + $vdd_b}]
lassign [ring XMHEAD] hx1 hy1 hx2 hy2
track [expr {$y1 + $vdd_a}] $hx1 $hx2 $power
track [expr {$y1 + $vdd_b}] $hx1 $hx2 $power
foreach side {top bottom} {
    set y [gatebar XMHEAD $side]
    track $y $hx1 $hx2
    drop $xpdh $y
}
drop $xvdd [expr {$y1 + $vdd_a}]
drop $xvdd [expr {$y1 + $vdd_b}]
trunk $xpdh [expr {$y1 - $padtop}] $top_edge
trunk $xvdd [expr {$y1 + $vdd_b}] $top_edge 2.0

# reference mirror: sources on VDDSW, drains C C C C R E C C C C, with XMREFCG (C)
# about the array's centre and XMREF (R) and XMREFERR (E) beside it
set iref_d [expr {$y1 - 2.0}]
set cgbias_d [expr {$y1 - 4.5}]
set nbias_d [expr {$y1 - 6.5}]
tap XMREF [evens XMREF] [expr {$y1 + $vddsw_a}]
tap XMREF [evens XMREF] [expr {$y1 + $vddsw_b}]
foreach name {REF_DL XMREF REF_DR} {ringtap $name [expr {$y1 + $vddsw_a}]}
dummy REF_DL
dummy REF_DR
gatebar XMREF top
set refd [stripes XMREF]
foreach k [odds XMREF] {
    set j [expr {($k - 1) / 2}]
    if {$j == 4} {
        via via1 [lindex $refd $k] $iref_d
    } elseif {$j == 5} {
        via via1 [lindex $refd $k] $nbias_d
    } else {
        via via1 [lindex $refd $k] $cgbias_d
    }
}
track $iref_d [lindex $refd 9] $xiref
track $cgbias_d [lindex $refd 1] [lindex $refd end-1]
track $nbias_d [lindex $refd 11] $xnbias
drop $xiref $iref_d
drop $xcgbias $cgbias_d
drop $xnbias $nbias_d
trunk $xiref [expr {$y2 + $padtop}] $top_edge

# error amplifier mirror: ERRMIR (diode), VDDSW, CMCTRL
set errd [stripes XMERRL]
set errmir_d [expr {$errly - 1.5}]
set cmctrl_d [expr {$errly + 1.5}]
ringtap XMERRL $errly
via via1 [lindex $errd 1] $errly
via via1 [lindex $errd 0] $errmir_d
via via1 [lindex $errd 2] $cmctrl_d
set y [gatebar XMERRL top]
track $y [expr {([lindex [pads XMERRL top] 0 0] + [lindex [pads XMERRL top] 0 1]) / 2.0}] $xerrmir
track $errmir_d [lindex $errd 0] $xerrmir
drop $xerrmir $y
drop $xerrmir $errmir_d
set xup [expr {$xerrmir + 1.5}]
track $cmctrl_d [lindex $errd 2] $xup
up $xup $cmctrl_d
hwire m4 $cmctrl_d $xcmctrl $xup 0.6
via via3 $xcmctrl $cmctrl_d

# STAGE 1 LOADS
set midp_load 1.0
set midn_load -3.0
foreach name $loadnames {ringtap $name [expr {$y3 + $vddsw_a}]}
dummy LOAD_DL
dummy LOAD_DR

# A lone pad of a 0.4 um gate is under the metal1 minimum area, so the
# unused side of every load unit gets a bar as well.
foreach name [list LOAD_DL LOAD_DR] {bar $name bottom}
foreach name [lrange $loadnames 1 end-1] {
    tap $name [evens $name] [expr {$y3 + $vddsw_a}]
    tap $name [evens $name] [expr {$y3 + $vddsw_b}]
    if {[string match LOAD_P* $name]} {
        tap $name [odds $name] [expr {$y3 + $midp_load}]
        gatebar $name top
        bar $name bottom
    } else {
        tap $name [odds $name] [expr {$y3 + $midn_load}]
        gatebar $name bottom
        bar $name top
    }
}
lassign [ring LOAD_DL] lx1
lassign [ring LOAD_DR] - - lx2
foreach y [list $vddsw_a $vddsw_b] {
    track [expr {$y3 + $y}] $lx1 $lx2 $power
    foreach x [lrange $xvddsw 0 1] {drop $x [expr {$y3 + $y}]}
}
foreach {y x} [list $midp_load $xmidp $midn_load $xmidn $padtop $xmidp [expr {-$padtop}] $xmidn] {
    track [expr {$y3 + $y}] $lx1 $lx2 [expr {abs($y) < 5 ? 1.0 : 0.4}]
    drop $x [expr {$y3 + $y}]
}
foreach x [lrange $xvddsw 0 1] {trunk $x [expr {$y1 + $vddsw_a}] [expr {$y3 + $vddsw_b}] 2.0}
trunk [lindex $xvddsw 2] [expr {$y1 + $vddsw_a}] $y3 2.0

# LOOP CAPACITOR
lassign [lindex [rects $ccm mimcapcontact] 0] cx1 cy1 cx2 cy2
lassign [lindex [rects $ccm via3] 0] bx1 by1 bx2 by2
set ccmx [lindex $at(XCCM) 1]
hwire m4 $y3 $xcmctrl [expr {$ccmx + $cx1 + 1.0}] 1.0
via via3 $xcmctrl $y3
hwire m4 $y3 [expr {$ccmx + $bx1}] [lindex $xvddsw 2] 1.0
via via3 [lindex $xvddsw 2] $y3

# DEGENERATION STRIPS
# P N N P along the row, sources on two tracks over the top ends, TAIL below
set k 0
foreach strip [ends XRS] {
    lassign $strip x ytop ybottom
    set source [expr {($k % 4 == 0 || $k % 4 == 3) ? 0.5 : -0.5}]
    via via1 $x [expr {$ytop + $source}]
    via via1 $x $ybottom
    incr k
}
lassign [lindex [ends XRS] 0] sx1 rstop rsbottom
set sx2 [lindex [ends XRS] end 0]
track [expr {$rstop + 0.5}] $sx1 $sx2
track [expr {$rstop - 0.5}] $sx1 $sx2
track $rsbottom $sx1 $sx2 1.0
drop $xsourcep [expr {$rstop + 0.5}]
drop $xsourcen [expr {$rstop - 0.5}]
drop $xtail $rsbottom
foreach x $xvss ring [list [lindex [ring XRS] 0] [lindex [ring XRS] 2]] {
    via via1 $ring $yrs
    track $yrs $ring $x
    drop $x $yrs
}

# STAGE 2 PAIR
# second row mirrors the first, and its source and drain tracks swap
set source_a 9.0
set source_b 6.0
set tail_ring 3.0
set drain_a -1.5
set drain_b -5.0
foreach yrow [list $y4 $y5] names [list $row4 $row5] swap {0 1} {
    foreach name $names {ringtap $name [expr {$yrow + $tail_ring}]}
    dummy [lindex $names 0]
    dummy [lindex $names end]
    set sp [expr {$yrow + ($swap ? $source_b : $source_a)}]
    set sn [expr {$yrow + ($swap ? $source_a : $source_b)}]
    set dn [expr {$yrow + ($swap ? $drain_b : $drain_a)}]
    set dp [expr {$yrow + ($swap ? $drain_a : $drain_b)}]
    foreach name [lrange $names 1 end-1] {
        if {[string match PAIR2_P* $name]} {
            tap $name [evens $name] $sp
            tap $name [odds $name] $dn
            gatebar $name top
        } else {
            tap $name [evens $name] $sn
            tap $name [odds $name] $dp
            gatebar $name bottom
        }
    }
    lassign [ring [lindex $names 0]] px1
    lassign [ring [lindex $names end]] - - px2
    foreach {y x w} [list $sp $xsourcep $power $sn $xsourcen $power $dn $xoutn $power $dp $xoutp $power \
            [expr {$yrow + $tail_ring}] $xtail 0.6 [expr {$yrow + $padtop}] $xmidp 0.4 \
            [expr {$yrow - $padtop}] $xmidn 0.4] {
        track $y $px1 $px2 $w
        drop $x $y
    }
}
trunk $xtail [expr {$y1 + $tail_a}] [expr {$y5 + $tail_ring}] 2.0
trunk $xsourcep [expr {$rstop + 0.5}] [expr {$y5 + $source_b}] 1.0
trunk $xsourcen [expr {$rstop - 0.5}] [expr {$y5 + $source_b}] 1.0

# OUTPUT LOADS, FEEDBACK AND SENSE
set k 0
foreach strip [ends XRL] {
    lassign $strip x ytop ybottom
    set out [expr {($k % 4 == 0 || $k % 4 == 3) ? 0.5 : -0.5}]
    via via1 $x [expr {$ytop + $out}]
    via via1 $x $ybottom
    incr k
}
lassign [lindex [ends XRL] 0] - rltop rlbottom
lassign [ring XRL] lx1 ly1 lx2 ly2
track [expr {$rltop + 0.5}] $lx1 $lx2
track [expr {$rltop - 0.5}] $lx1 $lx2
drop $xoutp [expr {$rltop + 0.5}]
drop $xoutn [expr {$rltop - 0.5}]
set vss_r2 $rlbottom
track $vss_r2 [lindex $xvss 0] [lindex $xvss 1] 1.0
foreach x $xvss {drop $x $vss_r2}

lassign [ends XRF] fp fn
lassign $fp fpx fptop fpbottom
lassign $fn fnx fntop fnbottom
via via1 $fpx [expr {$fptop + 0.5}]
via via1 $fnx [expr {$fntop - 0.5}]
via via1 $fpx [expr {$fpbottom - 0.5}]
via via1 $fnx [expr {$fnbottom + 0.5}]
# The P track runs on past its trunk to the N trunk, so both sides carry the
# same length of wire. The sense and bleed tracks below do the same.
track [expr {$fptop + 0.5}] $fpx $xmidn
track [expr {$fntop - 0.5}] $fnx $xmidn
drop $xmidp [expr {$fptop + 0.5}]
drop $xmidn [expr {$fntop - 0.5}]
track [expr {$fpbottom - 0.5}] $fpx $xfbp
track [expr {$fnbottom + 0.5}] $fnx $xfbn
drop $xfbp [expr {$fpbottom - 0.5}]
drop $xfbn [expr {$fnbottom + 0.5}]

lassign [ends XRCM] cp cn
lassign $cp cpx cptop cpbottom
lassign $cn cnx cntop cnbottom
via via1 $cpx [expr {$cptop + 0.5}]
via via1 $cnx [expr {$cntop - 0.5}]
via via1 $cpx $cpbottom
via via1 $cnx $cnbottom
track [expr {$cptop + 0.5}] $cpx $xoutn
track [expr {$cntop - 0.5}] $cnx $xoutn
drop $xoutp [expr {$cptop + 0.5}]
drop $xoutn [expr {$cntop - 0.5}]
track $cpbottom $cpx $xcms
drop $xcms $cpbottom

# resistor rings to VSS
foreach name {XRF XRL} {ringtap $name $vss_r2}
lassign [ring XRCM] cx1 cy1 cx2 cy2
foreach x [list $cx1 $cx2] {
    via via1 $x [expr {$cy1 + 1.0}]
    vwire m2 $x [expr {$cy1 + 1.0}] $vss_r2 0.4
}

# ERROR AMPLIFIER AND BIAS NFETS
set errtail [expr {$yerr + 5.0}]
set errmir [expr {$yerr + 3.0}]
set cmctrl [expr {$yerr + 1.0}]
set nbias_n [expr {$yerr - 1.0}]
set vss_err [expr {$yerr - 5.0}]
foreach name {XMERRIN XMERRT XMNBIAS} {ringtap $name $vss_err}
set d [stripes XMERRIN]
tap XMERRIN [evens XMERRIN] $errtail
foreach k [odds XMERRIN] {
    # A B B A on the drains: XMERRS on ERRMIR, XMERRR on CMCTRL
    if {(($k - 1) / 2) % 4 == 0 || (($k - 1) / 2) % 4 == 3} {
        via via1 [lindex $d $k] $errmir
    } else {
        via via1 [lindex $d $k] $cmctrl
    }
}
tap XMERRT [odds XMERRT] $errtail
tap XMERRT [evens XMERRT] $vss_err
tap XMNBIAS [evens XMNBIAS] $vss_err
tap XMNBIAS [odds XMNBIAS] $nbias_n
lassign [ring XMERRIN] ex1
lassign [ring XMNBIAS] - - ex2
track $errtail $ex1 [lindex [ring XMERRT] 2] 0.6
track $errmir $ex1 $xerrmir
track $cmctrl $xcmctrl [lindex [ring XMERRIN] 2]
track $nbias_n [lindex [ring XMNBIAS] 0] $ex2
track $vss_err $ex1 $ex2 1.0
drop $xerrmir $errmir
drop $xcmctrl $cmctrl
drop $xnbias $nbias_n
drop [lindex $xvss 1] $vss_err
set y [gatebar XMNBIAS top]
track $y [lindex [ring XMNBIAS] 0] $ex2
drop $xnbias $y
set y [gatebar XMERRT top]
track $y [lindex [ring XMERRT] 0] $xnbias
drop $xnbias $y
trunk $xnbias $nbias_d $nbias_n
trunk $xerrmir [lindex [pads XMERRL top] 0 2] $errmir
trunk $xcmctrl $cmctrl_d $cmctrl

# input pair gates: XMERRS on CMI (top), XMERRR on VIFB (bottom)
set top_pads [pads XMERRIN top]
set bottom_pads [pads XMERRIN bottom]
set cmi [lindex $top_pads 0 2]
set vifb [lindex $bottom_pads 0 2]
set k 0
foreach p $top_pads q $bottom_pads {
    # fingers 2j and 2j + 1 share drain j, so the gates follow the drain pattern
    set j [expr {($k / 2) % 4}]
    if {$j == 0 || $j == 3} {
        via via1 [expr {([lindex $p 0] + [lindex $p 1]) / 2.0}] $cmi
    } else {
        via via1 [expr {([lindex $q 0] + [lindex $q 1]) / 2.0}] $vifb
    }
    incr k
}
track $cmi $xcmi [lindex [ring XMERRIN] 2]
track $vifb $xvifb [lindex [ring XMERRIN] 2]
drop $xcmi $cmi
drop $xvifb $vifb

# STAGE 1 PAIR, DC PATHS AND REPLICA
set vss_n1 [expr {[lindex [ends XRDC] 0 2]}]
set midp_n1 [expr {$yn1 - 6.0}]
set midn_n1 [expr {$yn1 - 8.0}]
set cgbias [expr {[lindex [pads PAIR1_P1 top] 0 2]}]
foreach name $row1 {ringtap $name $vss_n1}
dummy PAIR1_DL
dummy PAIR1_DR
foreach name [lrange $row1 1 end-1] {
    gatebar $name top
    if {[string match PAIR1_P* $name]} {
        tap $name [evens $name] $ifp
        tap $name [odds $name] $midp_n1
    } else {
        tap $name [evens $name] $ifn
        tap $name [odds $name] $midn_n1
    }
}
set k 0
foreach strip [ends XRDC] {
    lassign $strip x ytop ybottom
    via via1 $x [expr {($k % 4 == 0 || $k % 4 == 3) ? $ifp : $ifn}]
    via via1 $x $ybottom
    incr k
}
ringtap XRDC $vss_n1
lassign [ends XRTAP] tp tn
via via1 [lindex $tp 0] $ifp
via via1 [lindex $tn 0] $ifn
via via1 [lindex $tp 0] [lindex $tp 2]
via via1 [lindex $tn 0] [lindex $tn 2]
set ifcm [lindex $tp 2]
lassign [ring XRTAP] tx1 ty1 tx2 ty2
foreach x [list $tx1 $tx2] {
    via via1 $x [expr {$ty1 + 0.6}]
    vwire m2 $x [expr {$ty1 + 0.6}] $vss_n1 0.4
}
lassign [ring XRDC] dx1
lassign [ring PAIR1_DR] - - dx2
track $ifp $dx1 [lindex $tp 0] 0.4
track $ifn $dx1 [lindex $tn 0] 0.4
track $vss_n1 $dx1 [lindex $xvss 1] 1.0
track $midp_n1 [lindex [ring PAIR1_DL] 0] $dx2 0.6
track $midn_n1 [lindex [ring PAIR1_DL] 0] $dx2 0.6
track $cgbias [lindex [ring PAIR1_DL] 0] $xcgbias
foreach {x y} [list $xifp $ifp $xifn $ifn $xmidp $midp_n1 $xmidn $midn_n1 $xcgbias $cgbias] {drop $x $y}
foreach x $xvss {drop $x $vss_n1}

# replica between two dummies: sources on IFCM, drains and gates on CGBIAS
set r [stripes XMREPCG]
set repcg_d [expr {$yn1 + 2.5}]
foreach name {REPCG_DL XMREPCG REPCG_DR} {ringtap $name $vss_n1}
dummy REPCG_DL
dummy REPCG_DR
tap XMREPCG [evens XMREPCG] $ifcm
tap XMREPCG [odds XMREPCG] $repcg_d
track $ifcm [lindex $tp 0] [lindex $r end]
track $repcg_d [lindex $r 1] [lindex $r end-1]
set p [pads XMREPCG top]
set gy [gatebar XMREPCG top]
track $gy [expr {([lindex $p 0 0] + [lindex $p 0 1]) / 2.0}] [expr {([lindex $p end 0] + [lindex $p end 1]) / 2.0}]
vwire m2 [lindex $r 3] $repcg_d $cgbias 0.4
trunk $xcgbias $cgbias_d $cgbias

# LONG TRUNKS
trunk $xmidp [expr {$y1 + $midp_bleed}] $midp_n1
trunk $xmidn [expr {$y1 + $midn_bleed}] $midn_n1
trunk $xoutn [expr {$y4 + $drain_a}] $bottom_edge 1.0
trunk $xoutp [expr {$y4 + $drain_a}] $bottom_edge 1.0
trunk $xfbp [expr {$fpbottom - 0.5}] $bottom_edge
trunk $xfbn [expr {$fnbottom + 0.5}] $bottom_edge
trunk $xcms $cpbottom $bottom_edge
trunk $xcmi $cmi $bottom_edge
trunk $xvifb $vifb $bottom_edge
trunk $xifp $ifp $bottom_edge
trunk $xifn $ifn $bottom_edge
foreach x $xvss {trunk $x $yrs $bottom_edge 2.0}

# PORTS
proc bottom_pin {name x} {
    set y $::bottom_edge
    pin $name m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
proc top_pin {name x} {
    set y $::top_edge
    pin $name m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
top_pin VDD $xvdd
bottom_pin VSS [lindex $xvss 0]
bottom_pin IFP $xifp
bottom_pin IFN $xifn
bottom_pin OUTP $xoutp
bottom_pin OUTN $xoutn
bottom_pin FBP $xfbp
bottom_pin FBN $xfbn
bottom_pin CMS $xcms
bottom_pin CMI $xcmi
bottom_pin VIFB $xvifb
top_pin IREF $xiref
top_pin PDH $xpdh

# OUTPUT
select top cell
save $top
gds write $top.gds
quit -noprompt

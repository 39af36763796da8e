set top aldex_core
set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build layout $top]
file delete -force $build
file mkdir $build
cd $build

# SCHEMATIC SIZES
set lower_w 64              ;# XMAL..XMDL, nfet_01v8_lvt
set lower_l 0.5
set lower_nf 8
set upper_w 40              ;# XMAU..XMDU, nfet_01v8
set upper_l 0.15
set upper_nf 8
set lo_cap_w 22             ;# XCLP, XCLN
set lo_cap_l 22
set tune_cap_w 8.5        ;# XCTA, XCTB, each half of the tuning MIM
set tune_cap_l 19.2
set bias_res_l 41           ;# XRLP, XRLN
set bias_res_strips 3       ;# odd, so the two ends lie on opposite sides
set deq_res_l 1.75          ;# XRQ

# FLOORPLAN (um)
set upper_y 9.0             ;# centre line of the two upper groups
set deq_y 14.6              ;# XRQ lies across the centre line
set cap_bottom 16.2         ;# lower edge of the MIM row
set cap_gap 1.4             ;# between MIM bottom plates
set bottom -7.0
set vlob_y -6.3

# Lower-row tracks, top to bottom. Exchanging A with D and B with C turns the
# order end for end, so each middle node has the mirror image of its partner's
# neighbours and opposite LO phases couple equally on both outputs. A VSS track
# lies between the middle nodes and each IF gate track.
set lower_track {MB 2.8 MA 2.1 MD 1.4 MC 0.7}
set vss_track {3.5 0.0 -1.4 -2.8}
set if_gate_y 4.3
set shield_y 4.835          ;# VSS shields outside the IF gate tracks
set riser_x {MA -7.0 MB -2.8 MC 2.8 MD 7.0}

# Upper-group tracks about upper_y. The right group is the mirror image of the
# left one, with D in place of A and C in place of B, so the pairs share heights.
set drain_track 1.6
set source_track {MA -0.2 MD -0.2 MB -1.6 MC -1.6}
set gate_inner 3.0
set gate_outer 3.65
set riser_clear 3.0         ;# LO risers to the upper groups' outer ring sides

# NETS BY CELL
set lower_gate {A IFP B IFN C IFP D IFN}
set upper_gate {A LGP B LGN C LGN D LGP}

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.36}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.36}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}
proc via {kind x y} {
    set h [expr {[dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18} $kind] / 2.0}]
    box values [expr {$x - $h}]um [expr {$y - $h}]um [expr {$x + $h}]um [expr {$y + $h}]um
    sky130::${kind}_draw
}
proc pin {name layer x y {hx 0.18} {hy 0.18}} {
    box values [expr {$x - $hx}]um [expr {$y - $hy}]um [expr {$x + $hx}]um [expr {$y + $hy}]um
    label $name c $layer
    port make
}

# generate a device cell and save it beside the top cell
proc make {kind args} {
    set cell [magic::gencell_makecell sky130::$kind {*}$args]
    load $cell
    save $cell
    load $::top
    return $cell
}

# place a cell with its origin at (x, y); orient is {}, h (mirrored in x), 90 or 270 (clockwise)
proc place {name cell x y {orient {}}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent ${x}um ${y}um
    identify $name
    set ::placed($name) [list $cell $x $y $orient]
}

# a point of a placed cell, from its own coordinates to the top cell's
proc at {name lx ly} {
    lassign $::placed($name) cell x y orient
    switch -- $orient {
        h {return [list [expr {$x - $lx}] [expr {$y + $ly}]]}
        90 {return [list [expr {$x + $ly}] [expr {$y - $lx}]]}
        270 {return [list [expr {$x - $ly}] [expr {$y + $lx}]]}
        default {return [list [expr {$x + $lx}] [expr {$y + $ly}]]}
    }
}
proc local_rect {name layer x1 y1 x2 y2} {
    lassign [at $name $x1 $y1] ax1 ay1
    lassign [at $name $x2 $y2] ax2 ay2
    rect $layer $ax1 $ay1 $ax2 $ay2
}

# rectangles of one layer in a saved cell, in its own um, sorted by x
proc shapes {cell layer} {
    set file [open $cell.mag]
    set found {}
    set inside 0
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend found [lmap v [list $a $b $c $d] {expr {$v * 0.005}}]
        }
    }
    close $file
    return [lsort -real -index 0 $found]
}
proc centres {cell layer} {
    lmap r [shapes $cell $layer] {
        lassign $r x1 y1 x2 y2
        list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    }
}
proc extent {cell layer} {
    set r [shapes $cell $layer]
    list [tcl::mathfunc::min {*}[lmap s $r {lindex $s 0}]] [tcl::mathfunc::min {*}[lmap s $r {lindex $s 1}]] \
        [tcl::mathfunc::max {*}[lmap s $r {lindex $s 2}]] [tcl::mathfunc::max {*}[lmap s $r {lindex $s 3}]]
}
proc ring {cell} {
    set file [open $cell.mag]
    regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} [read $file] -> a b c d
    close $file
    lmap v [list $a $b $c $d] {expr {$v * 0.005}}
}
proc on_grid {value} {
    expr {round($value / 0.005) * 0.005}
}

# DEVICE CELLS
load $top
set lower [make sky130_fd_pr__nfet_01v8_lvt w [expr {double($lower_w) / $lower_nf}] l $lower_l \
    nf [expr {4 * $lower_nf + 2}] guard 1 viagl 80 viagr 80 viagt 80 viagb 80]
set upper [make sky130_fd_pr__nfet_01v8 w [expr {double($upper_w) / $upper_nf}] l $upper_l \
    nf [expr {2 * $upper_nf + 2}] guard 1 viagl 80 viagr 80]
set lo_cap [make sky130_fd_pr__cap_mim_m3_1 w $lo_cap_w l $lo_cap_l]
set tune_cap [make sky130_fd_pr__cap_mim_m3_1 w $tune_cap_w l $tune_cap_l]

# Straight strips joined in series, so that LVS merges them into one L
set bias_res [make sky130_fd_pr__res_high_po_0p69 l [on_grid [expr {double($bias_res_l) / $bias_res_strips}]] \
    nx $bias_res_strips guard 1 viagr 100]
set deq_res [make sky130_fd_pr__res_high_po_1p41 l $deq_res_l guard 1 viagr 100]

# PLACEMENT
# lower row on the origin, upper groups side by side above it, sharing the
# ring side on the centre line; the right-hand group is the mirror image
place LOWER $lower 0 0
lassign [ring $upper] ux1 uy1 ux2 uy2
place UPPERP $upper $ux1 $upper_y
place UPPERN $upper $ux2 $upper_y h

place XRQ $deq_res 0 $deq_y 90

# MIM row: the two halves of the tuning MIM stacked on the centre line, their
# strips on the outer edges, and the LO caps beside them centred on the gap
# with their strips facing it. Each LO cap then faces one edge of each half
# and so both outputs alike.
lassign [extent $tune_cap metal3] tx1 ty1 tx2 ty2
lassign [extent $lo_cap metal3] cx1 cy1 cx2 cy2
set tune_a_y [expr {$cap_bottom + $tx2}]
set tune_b_y [expr {$tune_a_y - 2 * $tx1 + $cap_gap}]
place XCTA $tune_cap 0 $tune_a_y 90
place XCTB $tune_cap 0 $tune_b_y 270
set lo_cap_x [expr {-$ty1 + $cap_gap + $cx2}]
set lo_cap_y [expr {$tune_a_y - $tx1 + $cap_gap / 2.0 - ($cy1 + $cy2) / 2.0}]
place XCLP $lo_cap -$lo_cap_x $lo_cap_y
place XCLN $lo_cap $lo_cap_x $lo_cap_y h
set top_y [expr {max($tune_b_y + $tx2, $lo_cap_y + $cy2)}]

# bias resistors beside the lower row, top ends level with the top inner gate track
set bias_ends [lsort -real -index 1 [centres $bias_res xpolycontact]]
set bias_end_y [lindex $bias_ends end 1]
lassign [ring $bias_res] rx1 ry1 rx2 ry2
lassign [ring $lower] lx1 ly1 lx2 ly2
set bias_x [expr {$lx2 + 1.0 + $rx2}]
set bias_y [expr {$upper_y + $gate_inner - $bias_end_y}]
place XRLP $bias_res -$bias_x $bias_y
place XRLN $bias_res $bias_x $bias_y h

# LOWER ROW
# Fingers in drain-sharing pairs (S g D g S) with a dummy finger at each end.
# Stripe 2 + 2j is the drain of pair j, the odd stripes are sources.
set stripes [lmap c [centres $lower ndiffc] {lindex $c 0}]
set last [expr {[llength $stripes] - 1}]
set top_pads {}
set bottom_pads {}
foreach c [centres $lower polycont] {
    lassign $c x y
    if {$y > 0} {lappend top_pads $x} else {lappend bottom_pads $x; set pad_y $y}
}
set pattern [concat {*}[lrepeat [expr {$lower_nf / 4}] A B C D D C B A]]

# sources and dummy stripes to the ring on two tracks
foreach y $vss_track {
    foreach k [list 0 $last] {via via1 [lindex $stripes $k] $y}
    for {set k 1} {$k < $last} {incr k 2} {via via1 [lindex $stripes $k] $y}
    via via1 $lx1 $y
    via via1 $lx2 $y
    hwire m2 $y $lx1 $lx2
}

# drains on their middle-node tracks, gates on the IF buses
set if_pads {IFP {} IFN {}}
set j 0
foreach letter $pattern {
    via via1 [lindex $stripes [expr {2 + 2 * $j}]] [dict get $lower_track M$letter]
    set net [dict get $lower_gate $letter]
    foreach f [list [expr {1 + 2 * $j}] [expr {2 + 2 * $j}]] {
        if {$net eq "IFP"} {
            set x [lindex $top_pads $f]
            via via1 $x $if_gate_y
        } else {
            set x [lindex $bottom_pads $f]
            via via1 $x -$if_gate_y
        }
        dict lappend if_pads $net $x
    }
    incr j
}
dict for {net y} $lower_track {
    hwire m2 $y [lindex $stripes 2] [lindex $stripes end-2]
}

# The benches probe the middle nodes, so they keep their names when the layout
# does not match (labelled, no port)
dict for {net y} $lower_track {
    set x [lindex $stripes 2]
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    label $net c m2
}

# IFP on the top pads, IFN on the bottom ones, each leaving at its own end
set if_exit [expr {[lindex $stripes 0] - 0.17}]
set ifn_exit [expr {-$if_exit}]
hwire m2 $if_gate_y $if_exit [tcl::mathfunc::max {*}[dict get $if_pads IFP]]
hwire m2 -$if_gate_y [tcl::mathfunc::min {*}[dict get $if_pads IFN]] $ifn_exit
via via2 $if_exit $if_gate_y
vwire m3 $if_exit $if_gate_y $bottom
via via2 $ifn_exit -$if_gate_y
vwire m3 $ifn_exit -$if_gate_y $bottom

# Dummy gates join the outer stripe, so drain, gate and source are all VSS
set stripe_end [expr {double($lower_w) / $lower_nf / 2.0 - 0.2}]
rect m1 [expr {[lindex $stripes 0] - 0.115}] [expr {$pad_y - 0.115}] [lindex $bottom_pads 0] -$stripe_end
rect m1 [expr {[lindex $stripes end] + 0.115}] [expr {$pad_y - 0.115}] [lindex $bottom_pads end] -$stripe_end

# UPPER GROUPS
# Fingers in source-sharing pairs (D g S g D), so neighbouring pairs share a
# drain stripe. At L = 0.15 the generator puts the gate contacts of successive
# fingers on alternate sides, so every pair has one pad on each side and each
# LO net gets a track on both sides. LGP takes the inner top and outer bottom
# tracks, LGN the other two, so both nets have the same length.
set upper_stripes [lmap c [centres $upper ndiffc] {lindex $c 0}]
set upper_pads [centres $upper polycont]
set upper_last [expr {[llength $upper_stripes] - 1}]
set upper_stripe_end [expr {double($upper_w) / $upper_nf / 2.0}]
set gate_vias {}

foreach group {UPPERP UPPERN} letters {{A B B A} {D C C D}} {
    set pattern [concat {*}[lrepeat [expr {$upper_nf / 4}] {*}$letters]]
    set sources [lsort -unique [lmap letter $letters {set letter M$letter}]]

    # drain stripes
    for {set k 1} {$k < $upper_last} {incr k 2} {
        via via1 {*}[at $group [lindex $upper_stripes $k] $drain_track]
    }
    lassign [at $group [lindex $upper_stripes 1] $drain_track] x1 y
    lassign [at $group [lindex $upper_stripes end-1] $drain_track] x2 y
    hwire m2 $y $x1 $x2

    # sources, one track a net over the full width of the group
    foreach net $sources {
        set y [expr {$upper_y + [dict get $source_track $net]}]
        lassign [at $group [lindex $upper_stripes 2] 0] x1
        lassign [at $group [lindex $upper_stripes end-2] 0] x2
        hwire m2 $y $x1 $x2
    }
    set j 0
    foreach letter $pattern {
        set y [expr {$upper_y + [dict get $source_track M$letter]}]
        lassign [at $group [lindex $upper_stripes [expr {2 + 2 * $j}]] 0] x
        via via1 $x $y

        # each pad up or down to its net's track
        set net [dict get $upper_gate $letter]
        foreach f [list [expr {1 + 2 * $j}] [expr {2 + 2 * $j}]] {
            lassign [lindex $upper_pads $f] px py
            set side [expr {$py > 0 ? 1 : -1}]
            set inner [expr {($side > 0) == ($net eq "LGP")}]
            set reach [expr {$inner ? $gate_inner : $gate_outer}]
            local_rect $group m1 [expr {$px - 0.145}] [expr {$py - $side * 0.115}] [expr {$px + 0.145}] [expr {$side * ($reach + 0.13)}]
            lassign [at $group $px [expr {$side * $reach}]] x y
            via via1 $x $y
            dict lappend gate_vias "$net $side" $x
        }
        incr j
    }

    # dummies: gate and outer stripe tied to the neighbouring drain stripe
    foreach k [list 0 [expr {$upper_last - 1}]] {
        lassign [lindex $upper_pads $k] px py
        set side [expr {$py > 0 ? 1 : -1}]
        local_rect $group m1 [expr {[lindex $upper_stripes $k] - 0.115}] [expr {$py + $side * 0.115}] \
            [expr {[lindex $upper_stripes [expr {$k + 1}]] + 0.115}] [expr {$side * ($upper_stripe_end - 0.2)}]
    }
}

# MIDDLE NODES
# Each riser crosses the lower tracks above its own, so every pair of middle
# nodes crosses once. Every track spans the full row or group.
dict for {net x} $riser_x {
    set y1 [dict get $lower_track $net]
    set y2 [expr {$upper_y + [dict get $source_track $net]}]
    via via2 $x $y1
    via via2 $x $y2
    vwire m3 $x $y1 $y2
}

# LO GATES
# LGP rises to the XCLP bottom plate, LGN to the XCLN one. The risers keep
# clear of the upper groups, because each lies beside one group only.
set joint [dict create LGP [expr {2 * $ux1 - $riser_clear}] LGN [expr {2 * $ux2 + $riser_clear}]]
set strip_bottom [expr {$lo_cap_y + $cy1 + 0.14}]

set top_inner [expr {$upper_y + $gate_inner}]
set top_outer [expr {$upper_y + $gate_outer}]
set bottom_inner [expr {$upper_y - $gate_inner}]
set bottom_outer [expr {$upper_y - $gate_outer}]

# Every gate track runs on past the far group to just short of the other
# net's joint, so both nets have the same track ends over the groups.
set far_end [expr {[dict get $joint LGN] - 0.56}]
foreach {net side y} [list LGP 1 $top_inner LGP -1 $bottom_outer LGN 1 $top_outer LGN -1 $bottom_inner] {
    set x [dict get $joint $net]
    hwire m2 $y $x [expr {$x < 0 ? $far_end : -$far_end}]
    via via2 $x $y
}
foreach net {LGP LGN} low [list $bottom_outer $bottom_inner] {
    vwire m3 [dict get $joint $net] $low $strip_bottom
}

# bias strips in series, far ends to VLOB, near ends to the LO gate nets
set ends [centres $bias_res xpolycontact]
set tops [lsort -real -index 0 [lmap e $ends {if {[lindex $e 1] > 0} {set e} else continue}]]
set bottoms [lsort -real -index 0 [lmap e $ends {if {[lindex $e 1] < 0} {set e} else continue}]]
foreach name {XRLP XRLN} net {LGP LGN} {
    for {set k 0} {$k < $bias_res_strips - 1} {incr k} {
        set row [expr {$k % 2 ? $bottoms : $tops}]
        lassign [lindex $row $k] ax ay
        lassign [lindex $row [expr {$k + 1}]] bx
        local_rect $name m1 $ax [expr {$ay - 0.25}] $bx [expr {$ay + 0.25}]
    }
    lassign [at $name {*}[lindex $tops end]] x y
    via via1 $x $y
    hwire m2 $y $x [dict get $joint $net]
    via via2 [dict get $joint $net] $y
    lassign [at $name {*}[lindex $bottoms 0]] x y
    vwire m1 $x $y $vlob_y 0.4
    via via1 $x $vlob_y
    lappend vlob_ends $x
}
hwire m2 $vlob_y {*}$vlob_ends

# OUTPUTS
# Drain tracks up to the XRQ ends, then metal5 over the MIM row, so that no
# output wire runs beside an LO capacitor. The halves are anti-parallel: OUTP
# drops onto the XCTA strip and the XCTB top plate, OUTN onto the XCTA top
# plate and the XCTB strip, so each net carries one bottom plate.
set deq_ends [lsort -real -index 0 [lmap e [centres $deq_res xpolycontact] {at XRQ {*}$e}]]
set port_y [expr {$deq_y - 1.2}]
lassign [lindex [centres $tune_cap via3] 0] strip
lassign [lindex [centres $tune_cap mimcapcontact] 0] plate
set drops [dict create \
    OUTP [list [expr {$tune_a_y - $strip}] [expr {$tune_b_y + $plate}]] \
    OUTN [list [expr {$tune_a_y - $plate}] [expr {$tune_b_y + $strip}]]]
foreach net {OUTP OUTN} end $deq_ends side {-1 1} {
    lassign $end x y
    via via2 $x [expr {$upper_y + $drain_track}]
    vwire m3 $x [expr {$upper_y + $drain_track}] $y
    via via2 $x $y
    via via1 [expr {$x - $side * 0.6}] $y
    hwire m2 $y $x [expr {$x - $side * 0.6}]
    via via3 $x $port_y
    via via4 $x $port_y
    vwire m5 $x $port_y $top_y 1.6
    foreach drop_y [dict get $drops $net] {via via4 $x $drop_y}
    pin $net m5 $x [expr {$top_y - 0.8}] 0.8 0.8
}

# SHIELDS
# VSS tracks outside both IF gate tracks, and a third at the mirror image of
# the upper one about the upper groups. The IF gate tracks then see no LO
# track, and each outer gate track has the same ground beside it.
set shields [list -$shield_y $shield_y [expr {2 * $upper_y - $shield_y}]]
foreach y $shields {
    hwire m2 $y $lx1 $lx2 0.28
}
foreach x [list [expr {2 * $ux1}] 0 [expr {2 * $ux2}]] {
    via via1 $x -$shield_y
    via via1 $x $shield_y
}
via via1 0 [lindex $shields end]

# SUBSTRATE
# upper rings and the XRQ ring down to the lower ring, bias resistor rings across
foreach x [list [expr {2 * $ux1}] 0 [expr {2 * $ux2}]] {
    vwire m1 $x $ly2 [expr {$upper_y + $uy1 + 1.0}] 0.3
}
vwire m1 0 [expr {$upper_y + $uy2 - 1.0}] [expr {$deq_y - [lindex [ring $deq_res] 2]}] 0.3
foreach side {-1 1} {
    hwire m1 0 [expr {$side * ($bias_x - $rx2)}] [expr {$side * $lx2}] 0.5
}

# PORTS
pin IFP m3 $if_exit [expr {$bottom + 0.3}]
pin IFN m3 $ifn_exit [expr {$bottom + 0.3}]
pin VLOB m2 0 $vlob_y
pin VSS m1 0 $ly1 0.5 0.1

# The benches probe LGP and LGN, and only nets labelled in the top cell keep
# their names when the layout does not match, so both are labelled (no port)
foreach net {LGP LGN} {
    set x [dict get $joint $net]
    box values [expr {$x - 0.18}]um [expr {$upper_y - 0.18}]um [expr {$x + 0.18}]um [expr {$upper_y + 0.18}]um
    label $net c m3
}
foreach name {XCLP XCLN} net {LOP LON} {
    lassign [at $name {*}[lindex [centres $lo_cap mimcapcontact] 0]] x y
    rect m4 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    pin $net m4 $x $y 1.0 1.0
}

# SAVE
select top cell
save $top
gds write $top.gds
quit -noprompt

# preamplifier core, drawn from the kit's device generators
# run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/preamp.tcl

# device sizes, w per finger in um; the feedback and sink rows add one unit finger
# of the same size (Mf and Msink) to their nf boost fingers
#          cell          model                         w     l     nf
set sizes {
           input         sky130_fd_pr__nfet_01v8_lvt   10    0.35  30
           cascode       sky130_fd_pr__nfet_01v8_lvt   10    0.5   6
           load          sky130_fd_pr__pfet_01v8       10    1.5   8
           bleed         sky130_fd_pr__pfet_01v8_lvt   10    2     4
           feedback      sky130_fd_pr__pfet_01v8       1.5   1     30
           sink          sky130_fd_pr__nfet_01v8       1.5   20    30
           feed_filter   sky130_fd_pr__nfet_01v8       0.5   20    4
           boost_switch  sky130_fd_pr__nfet_01v8       1     0.15  1
           sink_switch   sky130_fd_pr__nfet_01v8       1     0.15  1
           bypass_n      sky130_fd_pr__nfet_01v8       0.42  0.15  1
           bypass_p      sky130_fd_pr__pfet_01v8       0.42  0.15  1
           hold          sky130_fd_pr__pfet_01v8       6     0.15  1
           hold_inv_p    sky130_fd_pr__pfet_01v8       0.84  0.15  1
           hold_inv_n    sky130_fd_pr__nfet_01v8       0.42  0.15  1
}
# mim capacitors, w and l in um
set caps {
           cf            7     7
           cfeed         20    20
}

# the sink and its boost fingers fold into rows of equal length, but for the row that
# holds the sink's own finger
set sink_rows 4
set sink_unit_row 1

set gap 5.0
set row_gap 3.0
set sink_gap 2.5
set track_pitch 0.9
set lane_pitch 0.85

foreach {cell model w l nf} $sizes {
    set device($cell) [list $model $w $l $nf]
}

# the feedback row starts with a dummy on its source side, the input row holds a dummy finger
# at each end; no dummy stands beside Mf's drain, because its gate over the well on out
# would load fb with several fF in parallel with Cf
set ends(feedback) 1
set nf_rows(feedback) [expr {[lindex $device(feedback) 3] + 1 + $ends(feedback)}]
set nf_rows(input) [expr {[lindex $device(input) 3] + 2}]

# the row with the sink's own finger takes the fingers left over, in two diffusions
set sink_units [expr {[lindex $device(sink) 3] + 1}]
set nf_rows(sink) [expr {($sink_units + $sink_rows - 1) / $sink_rows}]
set sink_rest [expr {$sink_units - ($sink_rows - 1) * $nf_rows(sink)}]
set sink_left_boost [expr {$sink_rest / 2}]
set sink_right_boost [expr {$sink_rest - 1 - $sink_left_boost}]

snap internal
proc nm {um} {expr {round($um * 200)}}

file mkdir build/layout
cd build/layout

# column and gate nets

proc alternate {nf source drain} {
    set nets {}
    for {set c 0} {$c <= $nf} {incr c} {
        lappend nets [expr {$c % 2 ? $drain : $source}]
    }
    return $nets
}

proc repeat {n net} {lrepeat $n $net}

proc plain {cell source gate drain bulk} {
    set nf [lindex $::device($cell) 3]
    list [alternate $nf $source $drain] [repeat $nf $gate] $bulk
}

# the boost fingers share their sources with the unit finger, whose drain column is
# its own and ends the diffusion; the end dummy has every terminal on the source net,
# so the comparison drops it
proc unit_row {cell source boost_gate boost_drain unit_gate unit_drain bulk} {
    set units [lindex $::device($cell) 3]
    set dummy $::ends($cell)
    if {$units % 2} {error "$cell: the unit finger needs an even number of boost fingers"}
    set columns [lrepeat $dummy $source]
    for {set c 0} {$c <= $units} {incr c} {
        lappend columns [expr {$c % 2 ? $boost_drain : $source}]
    }
    lappend columns $unit_drain
    set gates [concat [lrepeat $dummy $source] [repeat $units $boost_gate] $unit_gate]
    list $columns $gates $bulk
}

# the sink's own finger ends the left diffusion of its row, because a boost finger or a
# dummy beside it would share or load its fb column; the right diffusion holds the
# other boost fingers of that row
proc sink_row {part} {
    global nf_rows sink_left_boost sink_right_boost
    switch $part {
        left {
            set columns [concat [lreverse [alternate $sink_left_boost vss boost_sink_drain]] fb]
            set gates [concat [repeat $sink_left_boost vsinkb] vsink]
        }
        right {
            set columns [alternate $sink_right_boost vss boost_sink_drain]
            set gates [repeat $sink_right_boost vsinkb]
        }
        default {
            set columns [alternate $nf_rows(sink) vss boost_sink_drain]
            set gates [repeat $nf_rows(sink) vsinkb]
        }
    }
    list $columns $gates vss
}

set nf_in $nf_rows(input)
set in_columns {}
for {set c 0} {$c <= $nf_in} {incr c} {
    lappend in_columns [expr {$c % 2 || $c == 0 || $c == $nf_in ? "vss" : "cascode_source"}]
}
set in_gates [concat vss [repeat [expr {$nf_in - 2}] in] vss]

set nets(input)        [list $in_columns $in_gates vss]
set nets(cascode)      [plain cascode cascode_source vcasn out vss]
set nets(load)         [plain load vdda vbp out vdda]
set nets(bleed)        [plain bleed vdda vbl cascode_source vdda]
# the feedback row's well sits on out, its source, so that no body effect lifts Mf's threshold
set nets(feedback)     [unit_row feedback out vfeedb boost_drain feed_gate fb out]
if {$sink_left_boost < 2 || $sink_right_boost < 1} {error "sink: $sink_rest fingers are too few for the unit row"}
set sink_array {}
for {set row 0} {$row < $sink_rows} {incr row} {
    if {$row == $sink_unit_row} {
        lappend sink_array {sink_left sink_right}
        set nets(sink_left) [sink_row left]
        set nets(sink_right) [sink_row right]
    } else {
        lappend sink_array sink_$row
        set nets(sink_$row) [sink_row full]
    }
}
set nets(feed_filter)  [list {vfeed - - - feed_gate} {vdda vdda vdda vdda} vss]
set nets(boost_switch) [list {boost_drain fb} {boost} vss]
set nets(sink_switch)  [list {boost_sink_drain fb} {boost} vss]
set nets(bypass_n)     [list {feed_gate vfeed} {hold} vss]
set nets(bypass_p)     [list {vfeed feed_gate} {hold_b} vdda]
set nets(hold)         [list {out rep_pre} {hold_b} vdda]
set nets(hold_inv_p)   [list {vdda hold_b} {hold} vdda]
set nets(hold_inv_n)   [list {vss hold_b} {hold} vss]
set cap_nets(cf)       {fb out}
set cap_nets(cfeed)    {feed_gate vss}

set ports {vdda vss in fb out vfeed vfeedb vbp vbl vcasn vsink vsinkb boost hold rep_pre}

# metal groups of a saved cell

proc read_rects {file} {
    set rects {}
    set layer ""
    set f [open $file]
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $layer $x1 $y1 $x2 $y2]
        }
    }
    close $f
    return $rects
}

proc merge_groups {boxes} {
    set n [llength $boxes]
    for {set i 0} {$i < $n} {incr i} {set parent($i) $i}
    proc find_root {parentName i} {
        upvar $parentName p
        while {$p($i) != $i} {set i $p($i)}
        return $i
    }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $boxes $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $boxes $j] bx1 by1 bx2 by2
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                set ri [find_root parent $i]
                set rj [find_root parent $j]
                if {$ri != $rj} {set parent($ri) $rj}
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $n} {incr i} {
        set r [find_root parent $i]
        lassign [lindex $boxes $i] x1 y1 x2 y2
        if {[info exists g($r)]} {
            lassign $g($r) gx1 gy1 gx2 gy2
            set g($r) [list [expr {min($gx1,$x1)}] [expr {min($gy1,$y1)}] \
                           [expr {max($gx2,$x2)}] [expr {max($gy2,$y2)}]]
        } else {
            set g($r) [list $x1 $y1 $x2 $y2]
        }
    }
    foreach r [array names g] {lappend groups $g($r)}
    return $groups
}

proc layer_boxes {rects layer} {
    set boxes {}
    foreach r $rects {
        if {[lindex $r 0] eq $layer} {lappend boxes [lrange $r 1 end]}
    }
    return $boxes
}

proc outline {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        if {[lindex $r 0] eq "checkpaint"} continue
        lassign $r - a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc by_x {a b} {expr {[lindex $a 0] - [lindex $b 0]}}

# device generation

proc make_mos {cell model w l nf ring} {
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p $ring 100
    set generated [magic::gencell_makecell sky130::$model {*}$p]
    cellname rename $generated preamp_$cell
    load preamp_$cell
    save preamp_$cell
    set rects [read_rects preamp_$cell.mag]
    set columns {}
    set others {}
    foreach g [merge_groups [layer_boxes $rects metal1]] {
        lassign $g x1 y1 x2 y2
        if {$y1 < 0 && $y2 > 0} {lappend columns $g} else {lappend others $g}
    }
    set others [lsort -integer -index 1 $others]
    if {$ring eq "viagb"} {
        set ring_box [lindex $others 0]
        set others [lrange $others 1 end]
    } else {
        set ring_box [lindex $others end]
        set others [lrange $others 0 end-1]
    }
    set top {}
    set bottom {}
    foreach g $others {
        if {[lindex $g 1] > 0} {lappend top $g} else {lappend bottom $g}
    }
    # the pad row away from the guard ring contact carries the lanes
    if {$ring eq "viagb"} {
        set pads $top
        set spare $bottom
        set away 1
    } else {
        set pads $bottom
        set spare $top
        set away -1
    }
    return [list outline [outline $rects] columns [lsort -command by_x $columns] \
                pads [lsort -command by_x $pads] spare [lsort -command by_x $spare] \
                away $away ring $ring_box]
}

proc make_mim {cell w l} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    set generated [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$p]
    cellname rename $generated preamp_$cell
    load preamp_$cell
    save preamp_$cell
    set rects [read_rects preamp_$cell.mag]
    set plates [lsort -integer -index 0 [merge_groups [layer_boxes $rects metal4]]]
    # the wider metal4 group is the top plate, the strip at the side reaches the bottom plate
    set widths {}
    foreach g $plates {lappend widths [expr {[lindex $g 2] - [lindex $g 0]}]}
    if {[lindex $widths 0] > [lindex $widths 1]} {
        lassign $plates top bottom
    } else {
        lassign $plates bottom top
    }
    return [list outline [outline $rects] top $top bottom $bottom]
}

cellname create preamp

foreach cell [array names device] {
    lassign $device($cell) model w l nf
    if {[info exists nf_rows($cell)]} {set nf $nf_rows($cell)}
    set ring [expr {$cell eq "sink" ? "viagt" : "viagb"}]
    set shape($cell) [make_mos $cell $model $w $l $nf $ring]
}
lassign $device(sink) model w l
set shape(sink_left) [make_mos sink_left $model $w $l [expr {$sink_left_boost + 1}] viagt]
set shape(sink_right) [make_mos sink_right $model $w $l $sink_right_boost viagt]
foreach {cell w l} $caps {
    set shape($cell) [make_mim $cell $w $l]
}

# floorplan: the signal row above the channel ends in the feedback devices, which lie
# above the sink's own finger; the feed filter row lies above the signal row, its
# capacitor beside both, and the sink array below the channel

set signal_row {input bleed cascode load hold cf feedback boost_switch sink_switch}
set filter_row {hold_inv_n hold_inv_p bypass_n bypass_p feed_filter}
set upper [concat cfeed $signal_row $filter_row]
set lower [concat {*}$sink_array]
foreach cell $lower {
    if {![info exists shape($cell)]} {
        set shape($cell) $shape(sink)
        set master($cell) sink
    }
}

# feed_gate holds its level on Cfeed alone after release 1, so its track lies between the
# supplies, away from hold and hold_b, whose unequal coupling would step it by millivolts
set all_nets {boost boost_drain boost_sink_drain hold hold_b rep_pre out in cascode_source vcasn vbl vbp vsinkb vsink fb vfeedb vfeed vss feed_gate vdda}
if {[lsort $all_nets] ne [lsort -unique [concat $ports cascode_source boost_drain boost_sink_drain feed_gate hold_b]]} {
    error "the track list and the preamplifier's nets differ"
}
set channel [nm [expr {2.0 + [llength $all_nets] * $track_pitch}]]

load preamp

proc place {cell x y} {
    global origin master shape
    set origin($cell) [list $x $y]
    box values 0 0 0 0
    if {[info exists master($cell)]} {
        getcell preamp_$master($cell) child 0 0 parent $x $y
    } else {
        getcell preamp_$cell child 0 0 parent $x $y
    }
    identify $cell
    lassign [dict get $shape($cell) outline] x1 y1 x2 y2
    puts [format "%-13s at %7.2f %6.2f um, %6.2f x %5.2f um" $cell [expr {$x / 200.0}] \
              [expr {$y / 200.0}] [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}

# rows stand on their lower edge, ending at the right edge or starting at the left one
proc place_row {cells edge bottom {align right}} {
    global shape gap
    set width [expr {-[nm $gap]}]
    set height 0
    foreach cell $cells {
        lassign [dict get $shape($cell) outline] x1 y1 x2 y2
        set width [expr {$width + ($x2 - $x1) + [nm $gap]}]
        set height [expr {max($height, $y2 - $y1)}]
    }
    set x [expr {$align eq "right" ? $edge - $width : $edge}]
    foreach cell $cells {
        lassign [dict get $shape($cell) outline] x1 y1 x2 y2
        place $cell [expr {$x - $x1}] [expr {$bottom - $y1}]
        set x [expr {$x + ($x2 - $x1) + [nm $gap]}]
    }
    list $height [expr {$align eq "right" ? $edge - $width : $edge}]
}

lassign [dict get $shape(sink) outline] x1 y1 x2 y2
set right [expr {$x2 - $x1}]
lassign [place_row $signal_row $right $channel] height left
place_row $filter_row $left [expr {$channel + $height + [nm $row_gap]}] left
lassign [dict get $shape(cfeed) outline] c1 d1 c2 d2
place cfeed [expr {$left - [nm $gap] - $c2}] [expr {$channel - $d1}]

# the sink's own finger ends just left of the array's centre
set top 0
foreach cells $sink_array {
    if {[llength $cells] == 1} {
        place $cells [expr {-$x1}] [expr {$top - $y2}]
    } else {
        lassign $cells left_part right_part
        lassign [dict get $shape($left_part) outline] a1 b1 a2 b2
        place $left_part [expr {($right - [nm $gap]) / 2 - $a2}] [expr {$top - $b2}]
        lassign [dict get $shape($right_part) outline] a1 b1 a2 b2
        place $right_part [expr {($right + [nm $gap]) / 2 - $a1}] [expr {$top - $b2}]
    }
    set top [expr {$top - ($y2 - $y1) - [nm $sink_gap]}]
}

# painting helpers

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# via1 pads: long side along the metal that they land on
proc via1 {x y {along x}} {
    if {$along eq "x"} {set dx 32; set dy 26} else {set dx 26; set dy 32}
    rect metal1 [expr {$x-$dx}] [expr {$y-$dy}] [expr {$x+$dx}] [expr {$y+$dy}]
    rect metal2 [expr {$x-$dx}] [expr {$y-$dy}] [expr {$x+$dx}] [expr {$y+$dy}]
    rect via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}

proc via2 {x y} {
    rect metal2 [expr {$x-50}] [expr {$y-40}] [expr {$x+50}] [expr {$y+40}]
    rect metal3 [expr {$x-50}] [expr {$y-50}] [expr {$x+50}] [expr {$y+50}]
    rect via2 [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
}

proc via3 {x y} {
    rect metal3 [expr {$x-50}] [expr {$y-50}] [expr {$x+50}] [expr {$y+50}]
    rect metal4 [expr {$x-46}] [expr {$y-46}] [expr {$x+46}] [expr {$y+46}]
    rect via3 [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
}

# every terminal asks for a lane: a metal3 vertical from its own metal down or up to its net's track
set requests {}
proc request {net layer y xlo xhi {anchor ""}} {
    global requests
    lappend requests [list $net $layer $y $xlo $xhi $anchor]
}

proc shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1+$dx}] [expr {$y1+$dy}] [expr {$x2+$dx}] [expr {$y2+$dy}]
}

# transistor straps

foreach cell [concat $upper $lower] {
    if {![info exists nets($cell)]} continue
    lassign $origin($cell) ox oy
    lassign $nets($cell) column_nets gate_nets bulk
    set columns [dict get $shape($cell) columns]
    set pads [dict get $shape($cell) pads]
    if {[llength $columns] != [llength $column_nets]} {
        error "$cell: [llength $columns] columns against [llength $column_nets] nets"
    }
    if {[llength $pads] != [llength $gate_nets]} {
        error "$cell: [llength $pads] gate pads against [llength $gate_nets] nets"
    }

    # source straps low in the diffusion, drain straps high
    array unset strap
    set half [expr {([lindex $columns 0 3] - [lindex $columns 0 1]) / 2}]
    set reach [expr {$half - 32}]
    set last [expr {[llength $columns] - 1}]
    set strap_nets {}
    foreach net $column_nets {
        if {$net ne "-" && [lsearch $strap_nets $net] < 0} {lappend strap_nets $net}
    }
    # nets on several columns take the two levels in turn, a lone column keeps its parity
    set level 0
    foreach net $strap_nets {
        if {[llength [lsearch -all $column_nets $net]] > 1} {
            set side [expr {$level % 2}]
            incr level
        } else {
            set side [expr {[lsearch $column_nets $net] % 2}]
        }
        set y [expr {$oy + ($side ? $reach : -$reach)}]
        set xs {}
        set outer ""
        for {set c 0} {$c <= $last} {incr c} {
            if {[lindex $column_nets $c] ne $net} continue
            lassign [shift [lindex $columns $c] $ox $oy] x1 y1 x2 y2
            set xc [expr {($x1 + $x2) / 2}]
            lappend xs $xc
            via1 $xc $y y
            if {$c == 0} {set outer left}
            if {$c == $last} {set outer right}
        }
        set xlo [lindex $xs 0]
        set xhi [lindex $xs end]
        set strap($net) [list $y $xlo $xhi]
        if {[llength $xs] > 1} {
            rect metal2 [expr {$xlo-26}] [expr {$y-32}] [expr {$xhi+26}] [expr {$y+32}]
            request $net metal2 $y [expr {$xlo+60}] [expr {$xhi-60}]
        } elseif {$outer eq "left"} {
            request $net metal2 $y [expr {$xlo-[nm 2.5]}] [expr {$xlo-[nm 0.65]}] $xlo
        } elseif {$outer eq "right"} {
            request $net metal2 $y [expr {$xhi+[nm 0.65]}] [expr {$xhi+[nm 2.5]}] $xhi
        } else {
            error "$cell: inner column of $net alone"
        }
    }

    # gate pads of one net joined in metal1 on both rows, a lone pad widened to the minimum area
    set away [dict get $shape($cell) away]
    set start 0
    set count [llength $gate_nets]
    while {$start < $count} {
        set net [lindex $gate_nets $start]
        set end $start
        while {$end + 1 < $count && [lindex $gate_nets [expr {$end+1}]] eq $net} {incr end}
        foreach row {spare pads} {
            set row_pads [dict get $shape($cell) $row]
            lassign [shift [lindex $row_pads $start] $ox $oy] x1 y1 x2 y2
            lassign [shift [lindex $row_pads $end] $ox $oy] - - x2 -
            set xc [expr {($x1 + $x2) / 2}]
            if {$x2 - $x1 < 80} {
                rect metal1 [expr {$xc-40}] $y1 [expr {$xc+40}] $y2
            } else {
                rect metal1 $x1 $y1 $x2 $y2
            }
        }
        set y [expr {($y1 + $y2) / 2}]
        if {$net eq $bulk} {
            # dummy gates reach the guard ring straight from the pad row beside it
            lassign [shift [lindex [dict get $shape($cell) spare] $start] $ox $oy] p1 q1 p2 q2
            lassign [shift [lindex [dict get $shape($cell) spare] $end] $ox $oy] - - p2 -
            lassign [shift [dict get $shape($cell) ring] $ox $oy] - r1 - r2
            if {$away > 0} {
                rect metal1 $p1 $r2 $p2 $q1
            } else {
                rect metal1 $p1 $q2 $p2 $r1
            }
        } elseif {[info exists strap($net)]} {
            # a dummy with its gate on the columns beside it: the spare pad drops onto their strap
            lassign [shift [lindex [dict get $shape($cell) spare] $start] $ox $oy] p1 q1 p2 q2
            lassign $strap($net) sy sx1 sx2
            set px [expr {($p1 + $p2) / 2}]
            set py [expr {($q1 + $q2) / 2}]
            if {$px < $sx1 || $px > $sx2 || ($sy - $oy) * $away > 0} {
                error "$cell: the gate on $net is not beside its strap"
            }
            lassign [shift [lindex $columns $start] $ox $oy] c1 - - -
            lassign [shift [lindex $columns [expr {$start + 1}]] $ox $oy] - - c2 -
            via1 $px $py x
            rect metal2 [expr {$c1-3}] $py [expr {$c2+3}] $sy
        } elseif {$count == 1} {
            request $net gate $y [expr {$xc-[nm 1.0]}] [expr {$xc+[nm 1.0]}] [list $away $x1 $x2]
        } elseif {$start == $end && $x2 - $x1 < 160} {
            request $net gate $y $xc $xc [list $away $x1 $x2]
        } else {
            request $net gate $y [expr {$x1+40}] [expr {$x2-40}] [list $away $x1 $x2]
        }
        set start [expr {$end + 1}]
    }

    # guard ring
    lassign [shift [dict get $shape($cell) ring] $ox $oy] x1 y1 x2 y2
    request $bulk metal1 [expr {($y1 + $y2) / 2}] [expr {$x1-[nm 1.5]}] [expr {$x2+[nm 1.5]}] [list $x1 $x2]
}

# capacitor plates: the top plate leaves to the left, the bottom plate contact to the right
foreach {cell w l} $caps {
    lassign $origin($cell) ox oy
    lassign $cap_nets($cell) top_net bottom_net
    lassign [shift [dict get $shape($cell) outline] $ox $oy] cx1 cy1 cx2 cy2
    set blocked($cell) [list [expr {$cx1 - [nm 1.5]}] [expr {$cx2 + [nm 1.5]}] \
                            [expr {$cy1 - [nm 1.5]}] [expr {$cy2 + [nm 1.5]}]]
    lassign [shift [dict get $shape($cell) top] $ox $oy] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    request $top_net metal4 $y [expr {$cx1-[nm 2.6]}] [expr {$cx1-[nm 1.8]}] $x1
    lassign [shift [dict get $shape($cell) bottom] $ox $oy] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    request $bottom_net metal4 $y [expr {$cx2+[nm 1.8]}] [expr {$cx2+[nm 2.6]}] $x2
}

# tracks in the channel, one per net

set index 0
foreach net $all_nets {
    set track($net) [expr {[nm 1.0] + $index * [nm $track_pitch]}]
    incr index
}

# lanes: the narrowest choices first, each lane at least lane_pitch from any other that it runs beside
set lanes {}
proc lane_free {x low high} {
    global lanes blocked lane_pitch
    foreach other $lanes {
        lassign $other ox olow ohigh
        if {abs($ox - $x) < [nm $lane_pitch] && $low < $ohigh + 120 && $olow < $high + 120} {return 0}
    }
    foreach cell [array names blocked] {
        lassign $blocked($cell) b1 b2 c1 c2
        if {$x > $b1 - 50 && $x < $b2 + 50 && $low < $c2 && $c1 < $high} {return 0}
    }
    return 1
}

proc pick_lane {xlo xhi low high} {
    set middle [expr {($xlo + $xhi) / 2}]
    set span [expr {($xhi - $xlo) / 2}]
    for {set d 0} {$d <= $span} {incr d 5} {
        foreach x [list [expr {$middle - $d}] [expr {$middle + $d}]] {
            if {$x >= $xlo && $x <= $xhi && [lane_free $x $low $high]} {return $x}
        }
    }
    return ""
}

proc by_span {a b} {
    expr {([lindex $a 4] - [lindex $a 3]) - ([lindex $b 4] - [lindex $b 3])}
}

foreach req [lsort -command by_span $requests] {
    lassign $req net layer y xlo xhi anchor
    set yt $track($net)
    set reach_y [expr {$layer eq "gate" ? $y + [lindex $anchor 0] * 70 : $y}]
    set low [expr {min($reach_y, $yt)}]
    set high [expr {max($reach_y, $yt)}]
    set x [pick_lane $xlo $xhi $low $high]
    if {$x eq ""} {error "no lane for $net at $y between $xlo and $xhi"}
    lappend lanes [list $x $low $high]
    switch $layer {
        gate {
            # via2 stands off the pad, clear of the drain strap's via2 pads
            lassign $anchor away a1 a2
            if {$x < $a1 + 40} {rect metal1 [expr {$x-32}] [expr {$y-23}] $a1 [expr {$y+23}]}
            if {$x > $a2 - 40} {rect metal1 $a2 [expr {$y-23}] [expr {$x+32}] [expr {$y+23}]}
            set y2 [expr {$y + $away * 70}]
            via1 $x $y x
            rect metal2 [expr {$x-32}] $y [expr {$x+32}] $y2
            via2 $x $y2
            set y $y2
        }
        metal1 {
            if {$anchor ne ""} {
                lassign $anchor a1 a2
                if {$x < $a1 + 40} {rect metal1 [expr {$x-32}] [expr {$y-23}] $a1 [expr {$y+23}]}
                if {$x > $a2 - 40} {rect metal1 $a2 [expr {$y-23}] [expr {$x+32}] [expr {$y+23}]}
            }
            via1 $x $y x
            via2 $x $y
        }
        metal2 {
            if {$anchor ne ""} {rect metal2 $anchor [expr {$y-26}] $x [expr {$y+26}]}
            via2 $x $y
        }
        metal4 {
            rect metal4 $anchor [expr {$y-46}] $x [expr {$y+46}]
            via3 $x $y
        }
    }
    rect metal3 [expr {$x-30}] $y [expr {$x+30}] $yt
    via3 $x $yt
    lappend net_lanes($net) $x
}

# tracks and port labels

foreach net $all_nets {
    if {![info exists net_lanes($net)]} {
        puts "warning: $net reaches no terminal, so it gets no track or label"
        continue
    }
    set xs [lsort -integer $net_lanes($net)]
    set yt $track($net)
    set x1 [expr {[lindex $xs 0] - [nm 1.0]}]
    set x2 [expr {[lindex $xs end] + 60}]
    rect metal4 $x1 [expr {$yt-46}] $x2 [expr {$yt+46}]
    if {[lsearch $ports $net] >= 0} {
        box values [expr {$x1+60}] $yt [expr {$x1+60}] $yt
        label $net c metal4
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

select top cell
save preamp
gds write preamp.gds
puts "preamp: [llength $requests] lanes, [llength $all_nets] tracks"
quit -noprompt

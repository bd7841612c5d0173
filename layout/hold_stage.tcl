# hold_stage layout

set out [file normalize [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]]
file mkdir $out
cd $out
drc off
load hold_stage -force

proc um {value} { return [format %.3fum $value] }
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# place one device centred at x y
# bands maps a net to the Metal3 bands that its stripes and the left side of its guard ring
# drop a Via2 onto. The stripes of any net in diodes are joined to the top gate pad in Metal2.
set count 0
proc place {model wf l nf x y nets bands {diodes {}}} {
    lassign $nets d g s b
    set pitch [expr {$l + 0.38}]
    set fx [expr {$nf * $pitch / 2 + 0.51}]
    set fy [expr {$wf / 2.0 + 0.59}]
    set cover [expr {$l < 0.5 ? 100 : 90}]
    box [um [expr {$x - $fx}]] [um [expr {$y - $fy}]] [um [expr {$x - $fx}]] [um [expr {$y - $fy}]]
    magic::gencell sg13g2::$model d[incr ::count] w $wf l $l nf $nf guard 1 topc 1 botc 1 conn_gates 1 viagl 100 viasrc $cover viadrn $cover
    select clear

    # fill the notches of the gate straps
    set gx [expr {$x + (0.5 - $nf / 2.0) * $pitch}]
    set gy [expr {$wf / 2.0 + 0.22}]
    set half [expr {max(0.1, $l / 2)}]
    foreach side {1 -1} {
        rect m2 [expr {$gx - $half}] [expr {$y + $side * ($gy - 0.145)}] [expr {2 * $x - $gx + $half}] [expr {$y + $side * ($gy + 0.645)}]
    }

    # stripes and guard ring to their bands
    set reach [expr {$wf * $cover / 200.0 - 0.14}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $s : $d}]
        set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        if {[dict exists $bands $net]} {
            foreach band [dict get $bands $net] { tap $sx $band $y $reach }
        }
        if {$net in $diodes} { rect m2 [expr {$sx - 0.1}] [expr {$y + $reach - 0.5}] [expr {$sx + 0.1}] [expr {$y + $gy}] }
    }
    foreach band [dict get $bands $b] { tap [expr {$x - $fx}] $band $y [expr {$fy - 0.15}] }
    return [list [expr {$x + $pitch / 2}] [expr {$y + $gy + 0.25}]]
}
# The via stays on the stripe, so that its Metal2 never reaches the gate pads.
proc tap {x band y reach} {
    lassign $band y1 y2
    rect via2 [expr {$x - 0.1}] [expr {max($y1 + 0.05, $y - $reach)}] [expr {$x + 0.1}] [expr {min($y2 - 0.05, $y + $reach)}]
}
proc shift {band dy} { lassign $band y1 y2; return [list [expr {$y1 + $dy}] [expr {$y2 + $dy}]] }
proc shifted {bands dy} {
    set moved [dict create]
    dict for {net list} $bands { foreach b $list { dict lappend moved $net [shift $b $dy] } }
    return $moved
}
proc band {layer band x1 x2} { lassign $band y1 y2; rect $layer $x1 $y1 $x2 $y2 }

# tie a dummy's gate to the band next to its bottom (or top) gate pad
proc dummy_gate {x y wf band {dir -1}} {
    set pad [expr {$y + $dir * ($wf / 2.0 + 0.47)}]
    rect via2 [expr {$x - 0.1}] [expr {$pad - 0.3}] [expr {$x + 0.1}] [expr {$pad + 0.3}]
    rect m3 [expr {$x - 0.15}] [expr {$pad + $dir * 0.35}] [expr {$x + 0.15}] [lindex $band [expr {$dir < 0 ? 1 : 0}]]
}

# step along a row, leaving a gap where the well changes
proc advance {width net gap} {
    global x well
    if {$well ne "" && $well ne $net} { set x [expr {$x + $gap}] }
    set well $net
    set x [expr {$x + $width}]
    return [expr {$x - $width / 2}]
}

# end dummies: a follower row's in a vss well of its own, tied at both gate pads, and a
# source row's in the vdd well
proc follower_dummy {y bands} {
    set cx [advance 2.57 vss 2.0]
    place sg13_lv_pmos 11.25 0.25 1 $cx $y {vss vss vss vss} $bands
    dummy_gate $cx $y 11.25 [lindex [dict get $bands vss] end]
    dummy_gate $cx $y 11.25 [lindex [dict get $bands vss] 0] 1
}
proc source_dummy {y bands} {
    set cx [advance 2.82 vdd 0]
    place sg13_lv_pmos 15 0.5 1 $cx $y {vdd vdd vdd vdd} $bands
    dummy_gate $cx $y 15 [lindex [dict get $bands vdd] end]
}

# Metal4 joiner down a column of bands
proc joiner {x bands} {
    set ys {}
    foreach b $bands {
        rect via3 [expr {$x - 0.4}] [expr {[lindex $b 0] + 0.05}] [expr {$x + 0.4}] [expr {[lindex $b 1] - 0.05}]
        lappend ys {*}$b
    }
    rect m4 [expr {$x - 0.5}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.5}] [tcl::mathfunc::max {*}$ys]
}

set sides {ap an bp bn}
set pitch_y 19.0

# rows, bottom to top
# The followers fill the left column and the sources the right, four rows each. Channel A's
# followers take the outer rows and its sources the inner ones, and channel B the reverse, so
# every side has two rows of each kind and joiners of the same length.
set follower_rows {{ap an 0} {bp bn 0} {bp bn 1} {ap an 1}}
set source_rows {{bp bn 0} {ap an 0} {ap an 1} {bp bn 1}}

# bands within a row
# Each row carries the outputs of one channel only, with a supply band above, between and below.
set follower_bands {vss {{3.9 5.3} {-1.1 1.1} {-5.3 -3.9}} upper {{1.6 3.4}} lower {{-3.4 -1.6}}}
set source_bands {vdd {{5.0 6.5} {-1.4 1.4} {-6.5 -5.0}} upper {{1.9 3.4}} lower {{-3.4 -1.9}}}
set source_gate {7.55 8.35}

# input tracks above and below each follower row, with a vss shield halfway between rows
set track_offset 7.0
set shield_width 0.8

# The source rows sit half a row above the follower rows, so that where their output bands cross
# the gap to the joiners they pass between the follower rows' bands.
set source_offset [expr {$pitch_y / 2}]

proc row_bands {bands upper lower dy} {
    set named [dict create]
    dict for {net list} $bands {
        switch $net { upper { set net out$upper } lower { set net out$lower } }
        dict set named $net $list
    }
    return [shifted $named $dy]
}

# follower rows
# Pairs of units share a well on their own output. One row of a channel puts its P side at the
# ends and the other row puts it in the middle, so both sides have the same centroid and spread.
# The upper side's gates go up to the track above the row and the lower side's down to the track
# below, which makes the two tracks of a row mirror images of each other.
set follower_left 14.0
set unit_x [dict create]
set band_x [dict create]
foreach row $follower_rows {
    lassign $row upper lower flip
    set r [lsearch -exact $follower_rows $row]
    set y [expr {$r * $pitch_y}]
    set bands [row_bands $follower_bands $upper $lower $y]
    set order [expr {$flip ? [list $lower $lower $upper $upper $upper $upper $lower $lower] : [list $upper $upper $lower $lower $lower $lower $upper $upper]}]
    set x $follower_left
    set well ""

    follower_dummy $y $bands
    foreach side $order {
        set cx [advance 4.46 out$side 2.0]
        lassign [place sg13_lv_pmos 11.25 0.25 4 $cx $y [list vss s$side out$side out$side] $bands] sx gy
        dict lappend unit_x $r.$side $cx

        # gate strap to the side's input track
        set dir [expr {$side eq $upper ? 1 : -1}]
        set pad [expr {$y + $dir * ($gy - $y)}]
        set ty [expr {$y + $dir * $track_offset}]
        rect via2 [expr {$sx - 0.1}] [expr {$pad - 0.3}] [expr {$sx + 0.1}] [expr {$pad + 0.3}]
        rect m3 [expr {$sx - 0.15}] [expr {$pad - $dir * 0.35}] [expr {$sx + 0.15}] [expr {$ty + $dir * 0.3}]
        rect via3 [expr {$sx - 0.15}] [expr {$ty - 0.15}] [expr {$sx + 0.15}] [expr {$ty + 0.15}]
        dict lappend gate_x $r.$side $sx
        dict set track_y $r.$side $ty
    }
    follower_dummy $y $bands
    set follower_right $x
    dict set row_bands f$r $bands
}

# gap between the columns
# The joiners run up the gap in the order ap, an, vss, bp, bn, so the vss joiner shields the
# channels from each other. Each side's follower and source bands reach its joiner from opposite
# sides, and their lengths add up to the same for every side.
set gap_left [expr {$follower_right + 1.0}]
foreach net {outap outan vss outbp outbn} k {0 1 2 3 4} { dict set gap_x $net [expr {$gap_left + 1.0 + 2.0 * $k}] }
set source_left [expr {$gap_left + 11.0}]

# source rows
# Units alternate between the two sides of the row's channel around a gate diode in the middle,
# and the channel's second row mirrors the first. Each source's output is on its two inner stripes.
set source_order {upper lower upper lower upper diode lower upper lower upper lower}
foreach row $source_rows {
    lassign $row upper lower flip
    set r [lsearch -exact $source_rows $row]
    set y [expr {$r * $pitch_y + $source_offset}]
    set bands [row_bands $source_bands $upper $lower $y]
    set order $source_order
    if {$flip} { set order [lreverse $order] }
    set x $source_left
    set well ""
    source_dummy $y $bands
    set gate_left $x
    foreach slot $order {
        set cx [advance 5.46 vdd 0]
        if {$slot eq "diode"} {
            place sg13_lv_pmos 15 0.5 4 $cx $y {vdd vbp vbp vdd} $bands vbp
        } else {
            set side [expr {$slot eq "upper" ? $upper : $lower}]
            place sg13_lv_pmos 15 0.5 4 $cx $y [list vdd vbp out$side vdd] $bands
            dict lappend unit_x s$r.$side $cx
        }
        rect via2 [expr {$cx - 1.4}] [expr {$y + [lindex $source_gate 0] + 0.1}] [expr {$cx + 1.4}] [expr {$y + [lindex $source_gate 1] - 0.06}]
    }
    set gate_right $x
    source_dummy $y $bands
    set source_right $x
    dict set row_bands s$r $bands
    dict set row_bands g$r [shift $source_gate $y]
    band m3 [shift $source_gate $y] $gate_left [expr {$gate_right - 0.3}]
}

# vbp joiner up the middle column of diodes
set xvbp [expr {($source_left + $source_right) / 2}]
set xvdd [expr {$source_right + 3.5}]

# output bands out to the gap and up its joiners
foreach side $sides {
    set xj [dict get $gap_x out$side]
    set joined {}
    foreach r {0 1 2 3} {
        foreach kind {f s} {
            set bands [dict get $row_bands $kind$r]
            if {![dict exists $bands out$side]} { continue }
            set b [lindex [dict get $bands out$side] 0]
            if {$kind eq "f"} {
                band m3 $b [expr {[tcl::mathfunc::min {*}[dict get $unit_x $r.$side]] - 1.8}] [expr {$xj + 0.5}]
            } else {
                band m3 $b [expr {$xj - 0.5}] [expr {[tcl::mathfunc::max {*}[dict get $unit_x s$r.$side]] + 2.3}]
            }
            lappend joined $b
        }
    }
    joiner $xj $joined
}

# input spines down the left edge
# The four Metal3 spines alternate with five vss spines and all run the full height of the column,
# and every input track crosses all of them to the edge. Each input then has the same neighbours
# and crossings, although channel A's rows are the outer ones and channel B's the inner. Channel B
# takes the outer spines, because the spine next to the array picks up about 0.07 fF more to vss.
set spine_pitch 1.5
set spine_order {bp ap an bn}
set spine_bottom [expr {-$pitch_y / 2.0}]
set spine_top [expr {3.5 * $pitch_y}]
set edge_x [expr {$follower_left - 1.5 - 8 * $spine_pitch - 0.5}]
set vss_spines {}
set input_pin [dict create]
for {set k 0} {$k <= 8} {incr k} {
    set xs [expr {$follower_left - 1.5 - $k * $spine_pitch}]
    if {$k % 2} {
        dict set spine_x [lindex $spine_order [expr {$k / 2}]] $xs
        rect m3 [expr {$xs - 0.3}] [expr {$spine_bottom + $shield_width / 2}] [expr {$xs + 0.3}] [expr {$spine_top - $shield_width / 2}]
    } else {
        lappend vss_spines $xs
        rect m3 [expr {$xs - 0.2}] [expr {$spine_bottom - $shield_width / 2}] [expr {$xs + 0.2}] [expr {$spine_top + $shield_width / 2}]
    }
}

# input tracks from the edge to the last gate of their row
foreach r {0 1 2 3} {
    lassign [lindex $follower_rows $r] upper lower
    set right [expr {max([tcl::mathfunc::max {*}[dict get $gate_x $r.$upper]], [tcl::mathfunc::max {*}[dict get $gate_x $r.$lower]]) + 0.5}]
    foreach side [list $upper $lower] {
        set ty [dict get $track_y $r.$side]
        set xs [dict get $spine_x $side]
        rect m4 $edge_x [expr {$ty - 0.3}] $right [expr {$ty + 0.3}]
        rect via3 [expr {$xs - 0.15}] [expr {$ty - 0.15}] [expr {$xs + 0.15}] [expr {$ty + 0.15}]
        if {![dict exists $input_pin $side]} { dict set input_pin $side [list $xs $ty] }
    }
}

# vss shields between the rows and beyond the end rows
# The shield is a stack from Metal1 to Metal4. Without the lower layers the gate pads of
# neighbouring rows still see each other across the gap, which couples channel B's rows to each
# other and leaves channel A's end rows facing only the substrate.
for {set k 0} {$k <= 4} {incr k} {
    set ys [expr {$spine_bottom + $k * $pitch_y}]
    set y1 [expr {$ys - $shield_width / 2}]
    set y2 [expr {$ys + $shield_width / 2}]
    foreach layer {m1 m2 m4} { rect $layer $edge_x $y1 $follower_right $y2 }
    rect m3 [expr {[lindex $vss_spines 0] - 0.2}] $y1 $follower_right $y2
    foreach via {via1 via2 via3} { rect $via $follower_left [expr {$y1 + 0.05}] [expr {$follower_right - 0.5}] [expr {$y2 - 0.05}] }
    foreach xs $vss_spines {
        rect via3 [expr {$xs - 0.15}] [expr {$ys - 0.25}] [expr {$xs + 0.15}] [expr {$ys + 0.25}]
    }
}

# supplies of the arrays
# The follower vss bands run on under all four output joiners rather than stopping at the vss
# joiner, so that every output crosses the same vss.
set xvss [dict get $gap_x vss]
set vss_bands {}
set vdd_bands {}
set gate_bands {}
foreach r {0 1 2 3} {
    foreach b [dict get $row_bands f$r vss] { band m3 $b [expr {[lindex $vss_spines 0] - 0.2}] [expr {[dict get $gap_x outbn] + 1.0}]; lappend vss_bands $b }
    foreach b [dict get $row_bands s$r vdd] { band m3 $b $source_left [expr {$xvdd + 0.5}]; lappend vdd_bands $b }
    lappend gate_bands [dict get $row_bands g$r]
}

# bias row above the arrays
# The reference diode, its copy and the fifth gate diode sit above the sources, and the NMOS
# mirror above the followers. The mirror's gate band runs right at the height of the copy's
# drain band, over the reference diode, to join nd.
set bias_y [expr {4 * $pitch_y + $source_offset}]
set mirror_y [expr {$bias_y - 2.45}]
set bias_bands [dict create vdd [list [shift {5.0 6.5} $bias_y] [shift {-6.5 -4.0} $bias_y]] nd [list [shift {-0.4 0.4} $bias_y]]]
set x [expr {$xvbp - 2.82 - 2.5 * 5.46}]
set bias_left $x
set well ""
source_dummy $bias_y $bias_bands
set gate_left $x
foreach nets {{vdd iref iref vdd} {vdd iref nd vdd} {vdd vbp vbp vdd}} diode {iref {} vbp} {
    set cx [advance 5.46 vdd 0]
    place sg13_lv_pmos 15 0.5 4 $cx $bias_y $nets $bias_bands $diode
    rect via2 [expr {$cx - 1.4}] [expr {$bias_y + [lindex $source_gate 0] + 0.1}] [expr {$cx + 1.4}] [expr {$bias_y + [lindex $source_gate 1] - 0.06}]
    lappend bias_x $cx
}
source_dummy $bias_y $bias_bands
lassign [shift $source_gate $bias_y] g1 g2
rect m3 [expr {$gate_left + 0.2}] $g1 [expr {[lindex $bias_x 1] + 2.73}] $g2
rect m3 [expr {[lindex $bias_x 2] - 2.43}] $g1 [expr {[lindex $bias_x 2] + 2.43}] $g2
lappend gate_bands [list $g1 $g2]
foreach b [dict get $bias_bands vdd] { band m3 $b $bias_left [expr {$xvdd + 0.5}]; lappend vdd_bands $b }

# NMOS mirror, one diode between two halves of the copy
set mirror_bands [dict create vss [list [shift {-1.6 -0.2} $mirror_y]] vbp [list [shift {0.2 1.6} $mirror_y]]]
set nd_band [shift {2.05 2.85} $mirror_y]
set x [expr {$follower_left + 4.0}]
set well ""
foreach nets {{vbp nd vss vss} {vss nd nd vss} {vbp nd vss vss}} nf {5 2 5} {
    set cx [advance [expr {$nf * 2.38 + 1.94}] vss 0]
    place sg13_lv_nmos 4 2 $nf $cx $mirror_y $nets $mirror_bands nd
    set gx [expr {$cx + (0.5 - $nf / 2.0) * 2.38}]
    rect via2 [expr {$gx - 0.6}] [expr {[lindex $nd_band 0] + 0.1}] [expr {2 * $cx - $gx + 0.6}] [expr {[lindex $nd_band 1] - 0.06}]
}
set mirror_right $x
band m3 $nd_band [expr {$follower_left + 4.0}] [expr {[lindex $bias_x 1] + 1.0}]
band m3 [lindex [dict get $mirror_bands vss] 0] [expr {$follower_left + 4.0}] [expr {$xvss + 0.5}]
lappend vss_bands [lindex [dict get $mirror_bands vss] 0]

# vbp from the mirror over the top of the bias row to its joiner
set vbp_top [shift {9.2 10.0} $bias_y]
band m3 [lindex [dict get $mirror_bands vbp] 0] [expr {$follower_left + 4.0}] [expr {$mirror_right + 1.0}]
joiner [expr {$mirror_right + 0.5}] [list [lindex [dict get $mirror_bands vbp] 0] $vbp_top]
band m3 $vbp_top [expr {$mirror_right}] [expr {$xvbp + 0.5}]
lappend gate_bands $vbp_top

# supply and vbp joiners
joiner $xvss $vss_bands
joiner $xvbp $gate_bands
joiner $xvdd $vdd_bands

# ports on the top cell's metal
proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    paint $layer
    label $name c $layer
    port make
}
foreach side $sides {
    pin s$side m4 {*}[dict get $input_pin $side]
    pin out$side m4 [dict get $gap_x out$side] [expr {1.5 * $pitch_y}]
}
pin iref m3 [expr {[lindex $bias_x 0]}] [expr {($g1 + $g2) / 2}]
pin vdd m4 $xvdd [expr {1.5 * $pitch_y}]
pin vss m4 $xvss [expr {1.5 * $pitch_y}]

save hold_stage
gds write hold_stage.gds
set width [expr {$xvdd + 0.5 - $edge_x}]
set height [expr {$bias_y + 10.0 - $spine_bottom + $shield_width / 2}]
puts "hold_stage: [format %.1f $width] um by [format %.1f $height] um, written to $out/hold_stage.gds"
quit -noprompt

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
# Every source and drain stripe and the left side of the guard ring drop a Via2 onto the Metal3
# band of their net, where the row has one. The place for a gate strap on the top pad is returned.
set count 0
proc place {model wf l nf x y nets bands} {
    lassign $nets d g s b
    set pitch [expr {$l + 0.38}]
    set fx [expr {$nf * $pitch / 2 + 0.51}]
    set fy [expr {$wf / 2 + 0.59}]
    set cover [expr {$l < 0.5 ? 100 : 90}]
    box [um [expr {$x - $fx}]] [um [expr {$y - $fy}]] [um [expr {$x - $fx}]] [um [expr {$y - $fy}]]
    magic::gencell sg13g2::$model d[incr ::count] w $wf l $l nf $nf guard 1 topc 1 botc 1 conn_gates 1 viagl 100 viasrc $cover viadrn $cover
    select clear

    # fill the notches of the gate straps
    set gx [expr {$x + (0.5 - $nf / 2.0) * $pitch}]
    set gy [expr {$wf / 2 + 0.22}]
    set half [expr {max(0.1, $l / 2)}]
    foreach side {1 -1} {
        rect m2 [expr {$gx - $half}] [expr {$y + $side * ($gy - 0.145)}] [expr {2 * $x - $gx + $half}] [expr {$y + $side * ($gy + 0.645)}]
    }

    # stripes and guard ring to their bands
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $s : $d}]
        if {[dict exists $bands $net]} { tap [expr {$x + ($k - $nf / 2.0) * $pitch}] [dict get $bands $net] $y [expr {$wf * $cover / 200.0 - 0.14}] }
    }
    tap [expr {$x - $fx}] [dict get $bands $b] $y [expr {$fy - 0.15}]
    return [list [expr {$x + $pitch / 2}] [expr {$y + $gy + 0.25}]]
}
# The via stays on the stripe, so that its Metal2 never reaches the gate pads.
proc tap {x band y reach} {
    lassign $band y1 y2
    rect via2 [expr {$x - 0.1}] [expr {max($y1 + 0.05, $y - $reach)}] [expr {$x + 0.1}] [expr {min($y2 - 0.05, $y + $reach)}]
}
proc band {layer band x1 x2} { lassign $band y1 y2; rect $layer $x1 $y1 $x2 $y2 }
proc shift {band dy} { lassign $band y1 y2; return [list [expr {$y1 + $dy}] [expr {$y2 + $dy}]] }

# tie a dummy's gate to the band below its bottom gate pad
proc dummy_gate {x y wf band} {
    set pad [expr {$y - $wf / 2 - 0.47}]
    rect via2 [expr {$x - 0.1}] [expr {$pad - 0.3}] [expr {$x + 0.1}] [expr {$pad + 0.3}]
    rect m3 [expr {$x - 0.15}] [expr {$pad - 0.35}] [expr {$x + 0.15}] [lindex $band 1]
}

set sides {ap an bp bn}

# follower row, centred on y 0
# Pairs of units share a well on their own output. The places of each side sum to zero about the
# middle of the row, and the P and N sides of a channel mirror each other.
set follower_order {bp ap an bn bn an ap bp bn an ap bp bp ap an bn}
set follower_bands [dict create vss {-5.3 -2.3} vbp {-1.9 -0.4} nd {0.1 0.85}]
foreach side $sides y1 {-1.9 -0.1 1.7 3.5} { dict set follower_bands out$side [list $y1 [expr {$y1 + 1.4}]] }
set channel [dict create]
foreach side $sides y {7.4 8.4 9.4 10.4} { dict set channel s$side $y }
set strap_top 10.8

# source row above, centred on y 27.5
# The five sources of each side and the five gate diodes share one vdd well. Each side's units
# take places that sum to zero about the middle, with equal sums of squares.
set source_order {an d bn bp ap bn ap bp an bp ap d d d an bn ap bn an bp an bn bp d ap}
set source_y 27.5
set source_bands [dict create vdd {-13.4 -8.4} vbp {2.1 4.1} nd {6.5 7.5} iref {9.0 10.0} gate {15.05 15.85}]
foreach side $sides y1 {-7.9 -5.4 -2.9 -0.4} { dict set source_bands out$side [list $y1 [expr {$y1 + 2.0}]] }
dict for {net b} $source_bands { dict set source_bands $net [shift $b $source_y] }

# lay out the follower row
set x 0
set well ""
set gates {}
proc advance {width net gap} {
    global x well
    if {$well ne "" && $well ne $net} { set x [expr {$x + $gap}] }
    set well $net
    set x [expr {$x + $width}]
    return [expr {$x - $width / 2}]
}
# The end dummies sit in wells of their own on vss, so that no output carries more well than another.
set cx [advance 2.57 vss 2.0]
place sg13_lv_pmos 11.25 0.25 1 $cx 0 {vss vss vss vss} $follower_bands
dummy_gate $cx 0 11.25 [dict get $follower_bands vss]
set array_left $x
foreach side $follower_order {
    foreach unit {1 2} {
        set cx [advance 4.46 out$side 2.0]
        lappend gates $side [place sg13_lv_pmos 11.25 0.25 4 $cx 0 [list vss s$side out$side out$side] $follower_bands]
    }
}
set array_middle [expr {($array_left + $x + 2.0) / 2}]
set cx [advance 2.57 vss 2.0]
place sg13_lv_pmos 11.25 0.25 1 $cx 0 {vss vss vss vss} $follower_bands
dummy_gate $cx 0 11.25 [dict get $follower_bands vss]
set follower_right $x

# gate straps up to the input tracks
foreach {side pad} $gates {
    lassign $pad sx gy
    rect via2 [expr {$sx - 0.1}] [expr {$gy - 0.3}] [expr {$sx + 0.1}] [expr {$gy + 0.3}]
    rect m3 [expr {$sx - 0.15}] [expr {$gy - 0.35}] [expr {$sx + 0.15}] $strap_top
    set ty [dict get $channel s$side]
    rect via3 [expr {$sx - 0.15}] [expr {$ty - 0.15}] [expr {$sx + 0.15}] [expr {$ty + 0.15}]
    dict lappend input_x $side $sx
}
foreach side $sides {
    set ty [dict get $channel s$side]
    rect m4 [expr {[tcl::mathfunc::min {*}[dict get $input_x $side]] - 0.5}] [expr {$ty - 0.3}] \
        [expr {[tcl::mathfunc::max {*}[dict get $input_x $side]] + 0.5}] [expr {$ty + 0.3}]
}

# lay out the source row, its array centred over the followers'
set source_width [expr {2 * 2.82 + 25 * 5.46}]
set x [expr {$array_middle - $source_width / 2}]
set source_left $x
set well ""
set cx [advance 2.82 vdd 0]
place sg13_lv_pmos 30 0.5 1 $cx $source_y {vdd vdd vdd vdd} $source_bands
dummy_gate $cx $source_y 30 [dict get $source_bands vdd]
set gate_left $x
lassign [dict get $source_bands gate] g1 g2
foreach side $source_order {
    set cx [advance 5.46 vdd 0]
    if {$side eq "d"} {
        place sg13_lv_pmos 30 0.5 4 $cx $source_y {vbp vbp vdd vdd} $source_bands
        rect m3 [expr {$cx - 0.5}] [lindex [dict get $source_bands vbp] 1] [expr {$cx + 0.5}] $g1
    } else {
        place sg13_lv_pmos 30 0.5 4 $cx $source_y [list out$side vbp vdd vdd] $source_bands
    }
    rect via2 [expr {$cx - 1.4}] [expr {$g1 + 0.1}] [expr {$cx + 1.4}] [expr {$g2 - 0.06}]
}
band m3 [dict get $source_bands gate] $gate_left $x
set cx [advance 2.82 vdd 0]
place sg13_lv_pmos 30 0.5 1 $cx $source_y {vdd vdd vdd vdd} $source_bands
dummy_gate $cx $source_y 30 [dict get $source_bands vdd]

# reference diode and its copy, gates up to iref
set bias_left $x
foreach drain {iref nd} {
    set cx [advance 3.7 vdd 0]
    place sg13_lv_pmos 30 0.5 2 $cx $source_y [list $drain iref vdd vdd] $source_bands
    rect via2 [expr {$cx - 0.6}] [expr {$g1 + 0.1}] [expr {$cx + 0.6}] [expr {$g2 - 0.06}]
    rect m3 [expr {$cx - 0.6}] [lindex [dict get $source_bands iref] 0] [expr {$cx + 0.6}] $g2
}
set source_right $x
band m3 [dict get $source_bands iref] $bias_left $source_right
band m3 [dict get $source_bands vdd] $source_left $source_right

# joiners between the rows
# Each output has a Metal4 joiner at either end of the rows, at the same distance from the
# arrays, so the four sides are wired alike. vbp and nd cross to the NMOS mirror on the right.
set left [expr {min(0, $source_left) - 1.5}]
set right [expr {max($follower_right, $source_right) + 1.5}]
proc joiner {net x lower upper} {
    rect m4 [expr {$x - 0.5}] [lindex $lower 0] [expr {$x + 0.5}] [lindex $upper 1]
    foreach b [list $lower $upper] { rect via3 [expr {$x - 0.4}] [expr {[lindex $b 0] + 0.05}] [expr {$x + 0.4}] [expr {[lindex $b 1] - 0.05}] }
}
set k 0
foreach side $sides {
    set xl [expr {$left - 1.5 * $k}]
    set xr [expr {$right + 1.5 * $k}]
    foreach b [list [dict get $follower_bands out$side] [dict get $source_bands out$side]] { band m3 $b [expr {$xl - 0.5}] [expr {$xr + 0.5}] }
    joiner out$side $xl [dict get $follower_bands out$side] [dict get $source_bands out$side]
    joiner out$side $xr [dict get $follower_bands out$side] [dict get $source_bands out$side]
    dict set out_x $side $xl
    incr k
}
set xvbp [expr {$right + 6.0}]
set xnd [expr {$right + 7.5}]
joiner vbp $xvbp [dict get $follower_bands vbp] [dict get $source_bands vbp]
joiner nd $xnd [dict get $follower_bands nd] [dict get $source_bands nd]
band m3 [dict get $source_bands vbp] $gate_left [expr {$xvbp + 0.5}]
band m3 [dict get $source_bands nd] [expr {$bias_left + 0.5}] [expr {$xnd + 0.5}]

# NMOS mirror right of the joiners
set mirror_y -2.0
set cx [expr {$xnd + 3.0 + 24.46}]
place sg13_lv_nmos 4 2 20 $cx $mirror_y {vbp nd vss vss} $follower_bands
set mirror_left [expr {$cx - 24.46}]
set cx [expr {$cx + 24.46 + 1.0 + 3.04}]
place sg13_lv_nmos 4 2 2 $cx $mirror_y {nd nd vss vss} [dict remove $follower_bands nd]

# diode drains up to nd
foreach sx [list [expr {$cx - 2.38}] [expr {$cx + 2.38}]] {
    rect via2 [expr {$sx - 0.1}] -1.85 [expr {$sx + 0.1}] -0.45
    rect m3 [expr {$sx - 0.15}] -1.9 [expr {$sx + 0.15}] 0.85
}
set right_edge [expr {$cx + 3.07}]

# mirror gates, bands and links
lassign [dict get $follower_bands nd] n1 n2
foreach {gx half} [list [expr {$mirror_left + 24.46}] 23.4 $cx 2.0] {
    rect via2 [expr {$gx - $half}] [expr {$n1 + 0.05}] [expr {$gx + $half}] [expr {$n2 - 0.05}]
}
band m3 [dict get $follower_bands nd] [expr {$xnd - 0.5}] [expr {$right_edge - 0.3}]
band m3 [dict get $follower_bands vbp] [expr {$xvbp - 0.5}] [expr {$mirror_left + 48.5}]
band m3 [dict get $follower_bands vss] 0 $right_edge

# ports on the top cell's metal
proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    paint $layer
    label $name c $layer
    port make
}
foreach side $sides {
    pin s$side m4 [tcl::mathfunc::min {*}[dict get $input_x $side]] [dict get $channel s$side]
    pin out$side m4 [dict get $out_x $side] 9.0
}
pin iref m3 [expr {$bias_left + 1.0}] [expr {$source_y + 9.5}]
pin vdd m3 [expr {$source_left + 1.0}] [expr {$source_y - 11.0}]
pin vss m3 1.0 -3.8

save hold_stage
gds write hold_stage.gds
set width [expr {$right_edge - $left + 5.0}]
set height [expr {$source_y + 16.05 + 6.675}]
puts "hold_stage: [format %.1f $width] um by [format %.1f $height] um, written to $out/hold_stage.gds"
quit -noprompt

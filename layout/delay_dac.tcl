# delay_dac layout

set out [file normalize [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]]
file mkdir $out
cd $out
load delay_dac -force

proc um {value} { return [format %.3fum $value] }
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
proc via {layers x y {size 0.4}} {
    set h [expr {$size / 2}]
    foreach layer $layers { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
}
proc vline {layer x y1 y2 {width 0.3}} { set h [expr {$width / 2}]; rect $layer [expr {$x-$h}] $y1 [expr {$x+$h}] $y2 }
proc hline {layer y x1 x2 {width 0.2}} { set h [expr {$width / 2}]; rect $layer $x1 [expr {$y-$h}] $x2 [expr {$y+$h}] }
# the generators put a device's lower left corner at the box
proc device {x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell {*}$args
    select clear
}
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# draw the string, 64 units with a shorted dummy at each end
# Each unit's guard ring lies on its neighbours', so the string is one continuous ptap ladder.
set pitch 3.39
set count 0
for {set slot 0} {$slot < 66} {incr slot} {
    set y [expr {$slot * $pitch}]
    device 0 $y sg13g2::rppd unit[incr count] w 4 l 1.41 bar 0
    if {$slot < 65} { rect m2 0.63 [expr {$y + 2.455}] 4.49 [expr {$y + $pitch + 0.935}] }
    if {$slot == 0 || $slot == 65} { rect m2 0.63 [expr {$y + 0.565}] 4.49 [expr {$y + 2.825}] }
}
set top [expr {66 * $pitch}]

# add the padding resistors, rings joined to the string's
set gap 1.0
set bottom [expr {-$gap - 16.58}]
device 0 $bottom sg13g2::rppd rbot w 1 l 14.6 bar 0
rect m2 0.63 [expr {-$gap - 0.935}] 1.49 0.935
rect m1 0 -$gap 2.12 0
device 0 [expr {$top + $gap}] sg13g2::rppd rtop w 1 l 40.8 bar 0
rect m2 0.63 [expr {$top - 0.935}] 1.49 [expr {$top + $gap + 0.935}]
rect m1 0 $top 2.12 [expr {$top + $gap}]

# set the inverter rows under the tree
set rail_vdd -1.5
set y0 [expr {$rail_vdd - 3.4}]
set rail_vss [expr {$y0 - 0.6}]

# draw the pass-gate tree, one column for each code bit
# Column k holds 64 >> k switches, each centred between the two it selects from. The gate lines
# run on Metal3 to the left of a column, code_b at x - 0.8 and code at x - 1.4.
set column 5.0
set x0 7.5
for {set tap 0} {$tap < 64} {incr tap} { lappend centres [expr {($tap + 1) * $pitch}] }
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$x0 + $k * $column}]
    set join [expr {$x + 2.3}]
    set next [expr {$x + $column}]
    set lines [list [expr {$x - 0.8}] [expr {$x - 1.4}]]
    set reach [list [expr {$y0 + 1.1}] [expr {$y0 + 3.0}]]
    set tops {0 0}
    set below {}
    foreach yc $centres {
        device $x [expr {$yc - 1.09}] sg13g2::sg13_lv_nmos pass[incr count] w 1 l 0.13 nf 1 guard 1 topc 1 botc 1
        if {$k == 0} { hline m2 $yc 4.49 [expr {$x + 0.61}] }
        # strap the gate from both poly contacts
        set side [expr {[llength $below] % 2}]
        set line [lindex $lines $side]
        foreach dy {0.72 -0.72} {
            rect m2 [expr {$line - 0.2}] [expr {$yc + $dy - 0.145}] [expr {$x + 0.865}] [expr {$yc + $dy + 0.145}]
            via {via2} $line [expr {$yc + $dy}]
        }
        lset tops $side [expr {$yc + 0.92}]
        # take the drain to the column's join line
        hline m2 $yc [expr {$x + 0.92}] $join
        via {via2} $join $yc
        lappend below $yc
    }
    foreach line $lines from $reach to $tops { vline m3 $line $from $to }
    vline m1 $x 0 [expr {[lindex $centres end] + 1.24}] 0.2
    set centres {}
    foreach {a b} $below {
        set mid [expr {($a + $b) / 2}]
        vline m3 $join $a $b
        lappend centres $mid
        if {$k < 5} {
            via {via2} $join $mid
            hline m2 $mid [expr {$join - 0.15}] [expr {$next + 0.61}]
        }
    }
}
set vctrl_x $join
set right [expr {$x + $column}]

# draw the code inverters
# NMOS below, PMOS above in one nwell band. Both devices are drawn without guard rings
# because the generator's rings crowd the 0.15 and 0.3 um devices' pads. The tree's rings and
# the band's ntaps tie their bulks.
set first [expr {$x0 - 1.85}]
rect nwell [expr {$first - 0.6}] [expr {$y0 + 1.6}] [expr {$right - 3.0}] -0.9
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$x0 + $k * $column}]
    set xi [expr {$x - 1.85}]
    device $xi $y0 sg13g2::sg13_lv_nmos invn$k w 0.15 l 0.13 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 100
    device [expr {$xi - 0.25}] [expr {$y0 + 1.6}] sg13g2::sg13_lv_pmos invp$k w 0.3 l 0.13 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 100
    # join the gates and take them up to the code line
    rect m2 [expr {$xi + 0.335}] [expr {$y0 + 0.48}] [expr {$xi + 0.565}] [expr {$y0 + 3.0}]
    via {via2} [expr {$x - 1.4}] [expr {$y0 + 3.0}]
    # join the drains on Metal1 and take them to the code_b line
    rect m1 [expr {$xi + 0.59}] [expr {$y0 + 0.175}] [expr {$xi + 1.26}] [expr {$y0 + 0.335}]
    rect m1 [expr {$xi + 0.59}] [expr {$y0 + 1.98}] [expr {$xi + 1.26}] [expr {$y0 + 2.14}]
    rect m1 [expr {$xi + 0.95}] [expr {$y0 + 0.175}] [expr {$xi + 1.26}] [expr {$y0 + 2.14}]
    via {via1 via2} [expr {$x - 0.8}] [expr {$y0 + 1.1}]
    # tie the sources to the rails
    rect m1 [expr {$xi + 0.02}] $rail_vss [expr {$xi + 0.28}] [expr {$y0 + 0.335}]
    rect m1 [expr {$xi - 0.4}] [expr {$y0 + 1.98}] [expr {$xi + 0.34}] [expr {$y0 + 2.14}]
    rect m1 [expr {$xi - 0.4}] [expr {$y0 + 1.98}] [expr {$xi - 0.14}] $rail_vdd
    rect ntap [expr {$xi + 0.25}] [expr {$rail_vdd - 0.25}] [expr {$xi + 1.05}] [expr {$rail_vdd + 0.25}]
    rect ntapc [expr {$xi + 0.35}] [expr {$rail_vdd - 0.15}] [expr {$xi + 0.95}] [expr {$rail_vdd + 0.15}]
    pin code$k m3 [expr {$x - 1.4}] [expr {$y0 + 3.0}]
}
hline m1 $rail_vdd [expr {$first - 0.5}] [expr {$right - 3.3}] 0.3
hline m1 $rail_vss 3.3 [expr {$right - 3.3}] 0.3

# join ground: the tree's ring strips, the string's ring and the bottom resistor
hline m1 0 0 [expr {$x0 + 5 * $column + 0.1}] 0.3
rect m2 0.63 [expr {$bottom + 0.565}] 3.65 [expr {$bottom + 0.935}]
vline m2 3.5 [expr {$bottom + 0.565}] 0
via {via1} 3.5 0
via {via1} 3.5 $rail_vss
pin vss m2 3.5 [expr {$bottom + 0.75}]

# bring the supply from the top resistor down the left side to the inverters' rail
set ytop [expr {$top + $gap + 42.03}]
rect m2 -1.4 [expr {$ytop - 0.185}] 1.49 [expr {$ytop + 0.185}]
via {via2} -1.2 $ytop
vline m3 -1.2 $rail_vdd $ytop
hline m3 $rail_vdd -1.35 [expr {$first - 0.4}] 0.3
via {via1 via2} [expr {$first - 0.6}] $rail_vdd
pin vdd m3 -1.2 [expr {$rail_vdd + 1.0}]

# place the decoupling capacitor as four plates in a square
# The bottom plates share one Metal5 sheet, and the top plates are bridged on TopMetal1.
set cx 6.0
set cy [expr {$top + 4.3}]
set cpitch 18.0
foreach {i j} {0 0 1 0 0 1 1 1} {
    device [expr {$cx + $i * $cpitch}] [expr {$cy + $j * $cpitch}] sg13g2::cap_cmim cdec$i$j w 16 l 16
}
rect m5 $cx $cy [expr {$cx + $cpitch + 17.2}] [expr {$cy + $cpitch + 17.2}]
foreach offset {0 1} {
    set along [expr {$offset * $cpitch + 8.6}]
    rect m6 [expr {$cx + 15.0}] [expr {$cy + $along - 1.5}] [expr {$cx + $cpitch + 2.2}] [expr {$cy + $along + 1.5}]
    rect m6 [expr {$cx + $along - 1.5}] [expr {$cy + 15.0}] [expr {$cx + $along + 1.5}] [expr {$cy + $cpitch + 2.2}]
}
# take the top plate down to vctrl beside the sheet
set base [expr {$cy + 0.6}]
rect m6 [expr {$vctrl_x - 0.9}] [expr {$base + 1.0}] [expr {$vctrl_x + 0.9}] [expr {$base - 3.6}]
rect m5 [expr {$vctrl_x - 0.8}] [expr {$base - 1.9}] [expr {$vctrl_x + 0.8}] [expr {$base - 3.5}]
via {via5} $vctrl_x [expr {$base - 2.7}] 1.0
via {via4 via3} $vctrl_x [expr {$base - 2.7}]
vline m3 $vctrl_x [lindex $centres 0] [expr {$base - 2.7}]
pin vctrl m3 $vctrl_x [expr {$base - 6.0}]
# tie the bottom plate to the string's top ring
rect m5 3.2 [expr {$top - 0.3}] [expr {$cx + 1.0}] [expr {$cy + 1.0}]
via {via1 via2 via3 via4} 3.5 $top

gds write delay_dac.gds
puts "delay_dac: written to $out/delay_dac.gds"
quit -noprompt

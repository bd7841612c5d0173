# Clock receivers layout

set out [file normalize [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]]
file mkdir $out
cd $out

# geometry helpers
proc um {value} { return [format %.3fum $value] }
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
proc via {layer x y {w 0.29} {h 0.29}} { rect $layer [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}] }
proc hline {layer y x1 x2 {width 0.4}} { rect $layer $x1 [expr {$y - $width/2}] $x2 [expr {$y + $width/2}] }
proc vline {layer x y1 y2 {width 0.4}} { rect $layer [expr {$x - $width/2}] $y1 [expr {$x + $width/2}] $y2 }

# place a kit transistor centred at x y
proc transistor {model name x y w l nf} {
    box 0 0 0 0
    magic::gencell sg13g2::$model $name w $w l $l nf $nf guard 1 topc 1 botc 1 conn_gates [expr {$nf > 1}] viagl 100
    select cell $name
    lassign [box values] left lower
    move to [um [expr {$left + $x - $nf * ($l + 0.38) / 2.0 - 0.51}]] [um [expr {$lower + $y - $w / 2.0 - 0.59}]]
    select clear
}

set pitch 1.8
set axis 16.0
set xn 7.66
set yn -8.4
set xclk [expr {$xn - 0.29}]
set xout [expr {$xn + 0.87}]
set top 5.3
set bottom [expr {$yn - 3.5}]

# one receiver, left of the axis
load clock_receiver -force

# eight PMOS in a row
# Neighbours overlap their guard rings exactly, so the row shares one well and one tie to vdd
# while every transistor stays a device of its own. The generator's gate pads are under
# Metal2's minimum area and are grown.
for {set k 0} {$k < 8} {incr k} {
    set x [expr {1.36 + $k * $pitch}]
    transistor sg13_lv_pmos p$k $x 0 7 0.4 1
    foreach side {1 -1} { rect m2 [expr {$x - 0.2}] [expr {$side * 3.575}] [expr {$x + 0.2}] [expr {$side * 4.365}] }
    via via2 $x 3.72 0.2
    via via2 [expr {$x - 0.39}] 1.5 0.2
    via via2 [expr {$x - 0.9}] 1.5 0.2
    via via2 [expr {$x + 0.39}] -1.5 0.2
}

# gate, vdd and drain straps
set last [expr {1.36 + 7 * $pitch}]
hline m3 3.72 1.06 [expr {$last + 0.3}]
hline m3 1.5 0.36 $axis 0.6
hline m3 -1.5 0.76 [expr {$last + 0.6}]

# NMOS below the row
transistor sg13_lv_nmos n0 $xn $yn 4 0.2 4

# fill the notches of the gate straps
foreach side {1 -1} {
    rect m2 [expr {$xn - 0.97}] [expr {$yn + $side * 2.075}] [expr {$xn + 0.97}] [expr {$yn + $side * 2.865}]
}

# drain and vss straps
foreach dx {-1.16 0 1.16} { via via2 [expr {$xn + $dx}] [expr {$yn + 0.8}] 0.2 }
foreach dx {-1.67 -0.58 0.58} { via via2 [expr {$xn + $dx}] [expr {$yn - 0.8}] 0.2 }
hline m3 [expr {$yn + 0.8}] [expr {$xn - 1.5}] [expr {$xn + 1.5}]
hline m3 [expr {$yn - 0.8}] [expr {$xn - 2.0}] $axis 0.6

# join gates and drains on Metal4
via via2 $xclk [expr {$yn + 2.47}] 0.2
rect m3 [expr {$xclk - 0.2}] [expr {$yn + 2.22}] [expr {$xclk + 0.2}] [expr {$yn + 2.72}]
foreach y [list 3.72 [expr {$yn + 2.47}]] { via via3 $xclk $y }
vline m4 $xclk [expr {$yn + 2.27}] $top
foreach y [list -1.5 [expr {$yn + 0.8}]] { via via3 $xout $y }
vline m4 $xout $bottom -1.3

save clock_receiver

# receiver A, and receiver B mirrored about the axis
# The vdd and vss straps end on the axis, so the two receivers share them.
load clock_receivers -force
box 0 0 0 0
getcell clock_receiver child 0 0 parent 0 0
select clear
box 1000um 0 1000um 0
getcell clock_receiver h child 0 0 parent [um [expr {2 * $axis}]] 0
select clear

# ports
proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    paint $layer
    label $name c $layer
    port make
}
set mirror [expr {2 * $axis}]
pin clkp m4 $xclk [expr {$top - 0.3}]
pin clkn m4 [expr {$mirror - $xclk}] [expr {$top - 0.3}]
pin dina m4 $xout [expr {$bottom + 0.3}]
pin dinb m4 [expr {$mirror - $xout}] [expr {$bottom + 0.3}]
pin vdd m3 $axis 1.5
pin vss m3 $axis [expr {$yn - 0.8}]

save clock_receivers
gds write clock_receivers.gds
puts "clock_receivers: [format %.1f $mirror] um by [format %.1f [expr {$top - $bottom}]] um, written to $out/clock_receivers.gds"
quit -noprompt

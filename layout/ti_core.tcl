# ti_core layout
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ti_core.tcl
# Every device comes from the kit's generators, with the sizes read from circuit/*.spice. The
# devices of channel A sit in rows, each row over a channel of Metal4 tracks, one for every net
# that the row's sources, drains and bulks or the next row's gates use. Metal3 straps drop from the
# terminals to their tracks, and a Metal5 spine on the axis side joins the tracks of a net. Channel
# B is channel A mirrored about the axis.

set root [pwd]
set out [file normalize [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]]
file mkdir $out
cd $out

# read the schematic
proc read_subckts {path} {
    global ports parts
    set text [regsub -all {\n\+} [read [set f [open $path]]][close $f] " "]
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt { set name [lindex $words 1]; set ports($name) [lrange $words 2 end]; set parts($name) {} }
            .ends   {}
            x*      {
                set params {}; set nets {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^(\w+)=(.*)$} $word -> key value]} { dict set params $key $value } else { lappend nets $word }
                }
                lappend parts($name) [list [lindex $words 0] [lrange $nets 0 end-1] [lindex $nets end] $params]
            }
        }
    }
}
foreach block {ti_core bootstrap_switch delay_cell switch_driver} { read_subckts $root/circuit/$block.spice }

proc um {value} { return [expr {[regsub {u$} $value ""] + 0.0}] }

# find a device of the core by instance path (XSAP:XMS1 or XCAP) with its nets named at the core
proc device {path} {
    global ports parts
    lassign [split $path :] inst name
    foreach dev $parts(ti_core) { if {[lindex $dev 0] eq $inst} { set top $dev } }
    if {$name eq ""} { return $top }
    lassign $top - nets model
    set map [dict create]
    foreach port $ports($model) net $nets { dict set map $port $net }
    foreach dev $parts($model) {
        lassign $dev devname devnets devmodel params
        if {$devname ne $name} continue
        set mapped {}
        foreach net $devnets { lappend mapped [expr {[dict exists $map $net] ? [dict get $map $net] : "$inst/$net"}] }
        return [list $path $mapped $devmodel $params]
    }
    error "no device $path"
}

# geometry helpers
set drawing 1
proc rect {layer x1 y1 x2 y2} {
    if {!$::drawing} return
    box [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
        [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
    paint $layer
}
proc via {layer x y {size 0.3}} { set h [expr {$size / 2}]; rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc vline {layer x y1 y2 {width 0.2}} { set h [expr {$width / 2}]; rect $layer [expr {$x-$h}] $y1 [expr {$x+$h}] $y2 }
proc hline {layer y x1 x2 {width 0.2}} { set h [expr {$width / 2}]; rect $layer $x1 [expr {$y-$h}] $x2 [expr {$y+$h}] }

# place one device with its upper left corner at x y, and return its terminals
# Each terminal is {net x y dir}: dir up for gates and a resistor's upper end, which rise to
# the channel above the row, and down for the rest.
set count 0
proc place {dev x top} {
    global count
    lassign $dev path nets model params
    set dummy [string match dummy* $path]
    if {$::drawing} { set name d[incr count] } else { set name "" }
    box 0 0 0 0
    switch $model {
        sg13_lv_nmos - sg13_lv_pmos {
            set nf [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
            set l [um [dict get $params l]]
            set wf [expr {[um [dict get $params w]] / $nf}]
            # long gates: shorter drain and source vias keep Metal2 clear of the gate straps
            set cover [expr {$l < 0.5 ? 100 : 90}]
            if {$name ne ""} { magic::gencell sg13g2::$model $name w $wf l $l nf $nf guard 1 topc 1 botc 1 conn_gates 1 viagl 100 viasrc $cover viadrn $cover }
            set pitch [expr {$l + 0.38}]
            set fx [expr {$nf * $pitch / 2 + 0.51}]
            set fy [expr {$wf / 2 + 0.59}]
        }
        rppd {
            set l [um [dict get $params l]]
            if {$name ne ""} { magic::gencell sg13g2::rppd $name w [um [dict get $params w]] l $l bar 0 viagl 100 }
            set fx 0.81
            set fy [expr {$l / 2 + 0.99}]
        }
        cap_cmim {
            set side [um [dict get $params w]]
            if {$name ne ""} { magic::gencell sg13g2::cap_cmim $name w $side l [um [dict get $params l]] }
            set fx [expr {$side / 2 + 0.6}]
            set fy [expr {$side / 2 + 0.6}]
        }
    }
    set cx [expr {$x + $fx}]
    set y [expr {$top - $fy}]
    set extra 0
    if {$model eq "cap_cmim"} {
        # room for the plates' pads above the capacitor
        set extra 3.2
        set y [expr {$y - $extra}]
    }
    # the generator put the origin at fx fy; the box is the drawn extent, a little larger
    if {$name ne ""} {
        select cell $name
        lassign [box values] left lower
        move to [format %.3fum [expr {$left + $cx - $fx}]] [format %.3fum [expr {$lower + $y - $fy}]]
        select clear
    }
    set terms {}
    switch $model {
        sg13_lv_nmos - sg13_lv_pmos {
            lassign $nets d g s b
            if {$dummy} { lassign [list $b $b $b] d g s }
            for {set k 0} {$k <= $nf} {incr k} {
                lappend terms [list [expr {$k % 2 ? $s : $d}] [expr {$cx + ($k - $nf / 2.0) * $pitch}] $y down]
            }
            # fill the notches of the generator's gate straps and give a single pad its minimum area
            set gx [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
            set gy [expr {$wf / 2 + 0.22}]
            foreach side {1 -1} {
                set half [expr {max(0.1, $l / 2)}]
                rect m2 [expr {$gx - $half}] [expr {$y + $side * ($gy - 0.145)}] [expr {2 * $cx - $gx + $half}] [expr {$y + $side * ($gy + 0.645)}]
            }
            set k [expr {$nf / 2}]
            lappend terms [list $g [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}] [expr {$y + $gy}] up]
            lappend terms [list $b [expr {$cx - $fx}] [expr {$y - $wf / 2 - 0.29}] down]
        }
        rppd {
            lassign $nets a c b
            foreach side {1 -1} { rect m2 [expr {$cx - 0.18}] [expr {$y + $side * ($l / 2 + 0.06)}] [expr {$cx + 0.18}] [expr {$y + $side * ($l / 2 + 0.6)}] }
            lappend terms [list $c $cx [expr {$y + $l / 2 + 0.24}] up] [list $a $cx [expr {$y - $l / 2 - 0.24}] down]
            lappend terms [list $b [expr {$cx - 0.81}] [expr {$y - $l / 2 - 0.69}] down]
        }
        cap_cmim {
            # top plate out on TopMetal1, down to a Metal4 pad beyond the bottom plate
            lassign $nets top bottom
            set t [expr {$y + $side / 2}]
            rect m6 [expr {$cx - 0.9}] [expr {$t - 1.0}] [expr {$cx + 0.9}] [expr {$t + 3.6}]
            rect m5 [expr {$cx - 0.8}] [expr {$t + 1.9}] [expr {$cx + 0.8}] [expr {$t + 3.5}]
            via via5 $cx [expr {$t + 2.7}] 1.0
            via via4 $cx [expr {$t + 2.7}] 0.4
            via via3 $cx [expr {$t + 2.7}] 0.4
            lappend terms [list $top $cx [expr {$t + 2.7}] up]
            # bottom plate through a Metal5 tab at its corner
            set left [expr {$cx - $side / 2}]
            rect m5 [expr {$left - 0.6}] $t [expr {$left + 0.4}] [expr {$t + 2.2}]
            via via4 [expr {$left - 0.1}] [expr {$t + 1.7}] 0.4
            via via3 [expr {$left - 0.1}] [expr {$t + 1.7}] 0.4
            lappend terms [list $bottom [expr {$left - 0.1}] [expr {$t + 1.7}] up]
        }
    }
    return [list [expr {2 * $fx}] [expr {2 * $fy + $extra}] $terms]
}

# nets that a device takes up to the channel above its row
proc up_nets {dev} {
    lassign $dev path nets model
    if {[string match dummy* $path]} { return [list [lindex $nets 3]] }
    switch $model { cap_cmim { return $nets } rppd { return [lrange $nets 1 1] } default { return [list [lindex $nets 1]] } }
}
proc lookup {item} {
    if {![regexp {^dummy:(.*)$} $item -> path]} { return [device $item] }
    # a dummy is one finger of the device it stands beside
    lassign [device $path] - nets model params
    set nf [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
    dict set params w [expr {[um [dict get $params w]] / $nf}]u
    dict set params ng 1
    return [list dummy:$path $nets $model $params]
}

# channel A, top row first
# Arrays of matched devices end in dummies, tied to their bulk.
proc array {path} { return [list dummy:$path $path dummy:$path] }
proc switch_row {inst} {
    return [concat [list $inst:XRD $inst:XMH $inst:XMN $inst:XMB1 $inst:XMB2] [array $inst:XMD2] \
        [list $inst:XMC $inst:XMI $inst:XMA $inst:XMT $inst:XMD1] [array $inst:XMS]]
}
# The sampling switches sit next to the spine and the input, with the devices on their gate
# beside them. Each switch's capacitors lie in the row below it, on the tracks of its drains.
set rows [list \
    [concat XDA:XMP [array XDA:XMN] XDA:XMS XDA:XMW XDA:XCL [array XDRA:XMQP] XDRA:XMQN XDRA:XMRP XDRA:XMRN] \
    [concat [array XDRA:XMPA] XDRA:XMNA XDRA:XMP4 XDRA:XMN4 \
        XDRA:XMP3A XDRA:XMP3B XDRA:XMN3A XDRA:XMN3B] \
    [switch_row XSAP] \
    [list XSAP:XCB XCAP] \
    [switch_row XSAN] \
    [list XSAN:XCB XCAN]]

# lay out one row from x 0 with its top at y, and return its width, height and terminals
set pitch 0.8
set gap 1.0
proc layout_row {row top} {
    global gap
    set x 0
    set height 0
    set terms {}
    set well ""
    foreach item $row {
        set dev [lookup $item]
        lassign $dev - nets model
        # wells of one net merge, wells of two nets keep apart
        if {$model eq "sg13_lv_pmos"} {
            if {$well ne "" && $well ne [lindex $nets 3]} { set x [expr {$x + 1.4}] }
            if {$well eq [lindex $nets 3]} { set x [expr {$x - 0.35}] }
            set well [lindex $nets 3]
        } else {
            set well ""
        }
        lassign [place $dev $x $top] width h devterms
        set x [expr {$x + $width + $gap}]
        set height [expr {max($height, $h)}]
        foreach term $devterms { lappend terms [concat $term [expr {$model eq "cap_cmim"}]] }
    }
    return [list $x $height $terms]
}

# order each channel's tracks
# Tracks of the row above lie over those of the row below, so no strap from above meets one from
# below. A net on both sides takes one track between the two groups where no strap from below
# to a track over it passes within 0.45 um of its straps from above, the sampling path first.
proc terminals {terms dir} {
    set found [dict create]
    foreach term $terms { lassign $term net x - d; if {$d eq $dir} { dict lappend found $net $x } }
    return $found
}
proc clash {xs1 xs2} {
    foreach a $xs1 { foreach b $xs2 { if {abs($a - $b) < 0.45} { return 1 } } }
    return 0
}
set drawing 0
set rowterms {}
foreach row $rows { lappend rowterms [lindex [layout_row $row 0] 2] }
set drawing 1
set priority {trkba trka douta XSAP/gate XSAN/gate XSAP/top XSAN/top XSAP/bottom XSAN/bottom sap san}
set order {}
for {set channel 0} {$channel <= [llength $rows]} {incr channel} {
    set down [expr {$channel ? [terminals [lindex $rowterms $channel-1] down] : {}}]
    set up [expr {$channel < [llength $rows] ? [terminals [lindex $rowterms $channel] up] : {}}]
    set both {}
    foreach net [concat $priority [lsort [dict keys $down]]] {
        if {![dict exists $up $net] || ![dict exists $down $net] || $net in $both} continue
        set fits 1
        foreach other $both { if {[clash [dict get $up $other] [dict get $down $net]]} { set fits 0 } }
        if {$fits} { lappend both $net }
    }
    set tracks_here {}
    foreach net [dict keys $down] { if {$net ni $both} { lappend tracks_here [list $net down] } }
    foreach net $both { lappend tracks_here [list $net {down up}] }
    foreach net [dict keys $up] { if {$net ni $both} { lappend tracks_here [list $net up] } }
    lappend order $tracks_here
}

# place the rows, each under its channel
load ti_channel -force
set y 0
set tracks {}
set terms {}
set right 0
for {set channel 0} {$channel <= [llength $rows]} {incr channel} {
    set y [expr {$y - 0.8}]
    foreach track [lindex $order $channel] {
        lassign $track net sides
        foreach side $sides { dict set tracks $channel,$side,$net $y }
        set y [expr {$y - $pitch}]
    }
    set y [expr {$y - 0.6}]
    if {$channel == [llength $rows]} break
    lassign [layout_row [lindex $rows $channel] $y] width height devterms
    foreach term $devterms {
        lassign $term net tx ty dir cap
        set key [expr {$dir eq "up" ? "$channel,up,$net" : "[expr {$channel + 1}],down,$net"}]
        lappend terms [list $key $tx $ty $cap]
    }
    set right [expr {max($right, $width)}]
    set y [expr {$y - $height - 0.5}]
}
set height [expr {-$y}]

# the spine: a Metal5 column for every net on two tracks or more, and for the shared ports
set seen [dict create]
dict for {key ty} $tracks { dict set seen [lindex [split $key ,] 2] $ty 1 }
set shared {vss vdd inn inp}
set spined {}
dict for {net ys} $seen { if {[dict size $ys] > 1 && $net ni $shared} { lappend spined $net } }
set spined [concat [lsort $spined] $shared]
set column [dict create]
set x [expr {$right + 1.0}]
foreach net $spined { dict set column $net $x; set x [expr {$x + 1.0}] }
set axis [expr {$x + 1.0}]

# straps from the terminals to their tracks
# Every terminal rises or drops on Metal3 from a via on its own pad, so the straps pass over the
# gate straps and the guard rings. Tracks are Metal4, the spine Metal5.
set reach [dict create]
foreach term $terms {
    lassign $term key tx ty cap
    set ty2 [dict get $tracks $key]
    if {!$cap} { rect via2 [expr {$tx - 0.1}] [expr {$ty - 0.145}] [expr {$tx + 0.1}] [expr {$ty + 0.145}] }
    vline m3 $tx $ty $ty2
    dict lappend reach "[lindex [split $key ,] 2] $ty2" $tx
}

# tracks, joined at the spine
# Vias closer than 0.6 um on one track share their pads, and a strap closer than 0.51 um to the
# last via lands on that via's pad alone, to keep Via3 0.22 um apart.
set span [dict create]
dict for {track xs} $reach {
    lassign $track net ty
    set xs [lsort -real -unique $xs]
    set previous ""
    set last ""
    foreach tx $xs {
        if {$last eq "" || $tx - $last >= 0.51} {
            via via3 $tx $ty 0.29
            set last $tx
        }
        if {$previous ne "" && $tx - $previous < 0.6} {
            foreach layer {m3 m4} { rect $layer [expr {$previous - 0.145}] [expr {$ty - 0.145}] [expr {$tx + 0.145}] [expr {$ty + 0.145}] }
        }
        set previous $tx
    }
    if {[dict exists $column $net]} {
        set cx [dict get $column $net]
        lappend xs $cx
        via via4 $cx $ty 0.29
        dict lappend span $net $ty
    }
    hline m4 $ty [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    dict set ends $net [list [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $ty]
}

# inp and inn meet the top level at equal lengths from their switches
set mid [expr {([dict get $tracks {*}[dict keys $tracks *,down,inp]] + [dict get $tracks {*}[dict keys $tracks *,down,inn]]) / 2}]
dict lappend span inp [expr {$mid + 0.4}]
dict lappend span inn [expr {$mid - 0.4}]
dict lappend span vdd 2.0
dict lappend span vss 1.0
dict for {net ys} $span {
    vline m5 [dict get $column $net] [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
}
save ti_channel

# the core: channel A, and channel B mirrored about the axis
load ti_core -force
box 0 0 0 0
getcell ti_channel child 0 0 parent 0 0
select clear
box 1000um 0 1000um 0
getcell ti_channel h child 0 0 parent [format %.3fum [expr {2 * $axis}]] 0
select clear

# shared nets across the axis on Metal4, ports labelled on the top cell's metal
proc pin {name layer x y} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    paint $layer
    label $name c $layer
    port make
}
foreach {net y} [list inp [expr {$mid + 0.4}] inn [expr {$mid - 0.4}] vdd 2.0 vss 1.0] {
    set xa [dict get $column $net]
    set xb [expr {2 * $axis - $xa}]
    via via4 $xa $y 0.29
    via via4 $xb $y 0.29
    hline m4 $y [expr {$xa - 0.3}] [expr {$xb + 0.3}] 0.3
    pin $net m4 $axis $y
}

# ports of one channel, on the top of a spine column or at the end of a track
proc channel_pins {names mirror} {
    global column span axis ends
    foreach {from to} $names {
        if {[dict exists $column $from]} {
            lassign [list [dict get $column $from] [tcl::mathfunc::max {*}[dict get $span $from]] m5] x y layer
        } else {
            lassign [concat [dict get $ends $from] m4] x y layer
        }
        if {$mirror} { set x [expr {2 * $axis - $x}] }
        pin $to $layer $x $y
    }
}
channel_pins {dina dina douta douta vctrl_a vctrl_a hold_a hold_a sap sap san san} 0
channel_pins {dina dinb douta doutb vctrl_a vctrl_b hold_a hold_b sap sbp san sbn} 1

save ti_core
gds write ti_core.gds
puts "ti_core: [format %.1f [expr {2 * $axis}]] um by [format %.1f $height] um, written to $out/ti_core.gds"
quit -noprompt

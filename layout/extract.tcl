# Extraction of a drawn block with a coupling threshold
# Run from the project root with CELL set: magic -dnull -noconsole -rcfile $MAGICRC layout/extract.tcl
# Capacitances under 1 fF are left out. In the delay DAC they lie across the string's 109 ohm
# units, and their femtosecond time constants nearly doubled the run time of every whole-circuit
# transient while they move no node by a measurable amount.

set root [pwd]
set cell $env(CELL)
set out [file normalize build/layout/$cell.extract]
file delete -force $out
file mkdir $out
cd $out

# extract the flat layout
gds read $root/build/layout/$cell.gds
load $cell
select top cell
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 1
ext2spice -o $cell.flat.spice

# give the ports the schematic's order
set text [regsub -all {\n\+} [read [set f [open $root/circuit/$cell.spice]]][close $f] " "]
regexp -line "^\\.subckt $cell (\[^\n\]*)" $text -> ports
set ports [regexp -all -inline {\S+} [regsub {params:.*$} $ports ""]]
set netlist [regsub -all {\n\+} [read [set f [open $cell.flat.spice]]][close $f] " "]
regsub -line "^\\.subckt $cell .*$" $netlist ".subckt $cell $ports" netlist

# drop the capacitors of nodes that no device touches
# Magic leaves the bodies of the two padding resistors as nodes of their own, which ngspice
# cannot solve at DC.
set touched [dict create]
foreach port $ports { dict set touched $port 1 }
foreach line [split $netlist "\n"] {
    if {[string match X* $line]} { foreach word [lrange $line 1 end] { dict set touched $word 1 } }
}
set kept {}
foreach line [split $netlist "\n"] {
    if {[string match C* $line] && !([dict exists $touched [lindex $line 1]] && [dict exists $touched [lindex $line 2]])} {
        puts "$cell: left out [lindex $line 0] on a node that no device touches"
        continue
    }
    lappend kept $line
}
set netlist [join $kept "\n"]
set f [open $root/build/layout/$cell.spice w]
puts -nonewline $f $netlist
close $f
puts "$cell: extracted with a 1 fF threshold to build/layout/$cell.spice"
quit -noprompt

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
set f [open $root/build/layout/$cell.spice w]
puts -nonewline $f $netlist
close $f
puts "$cell: extracted with a 1 fF threshold to build/layout/$cell.spice"
quit -noprompt

# Routing tracks on the cell grid

# Count the tracks from the rows' origin, so that every placed cell has its pins on them
lassign [[lindex [[ord::get_db_block] getRows] 0] getOrigin] x_origin y_origin
set x_pitch [ord::microns_to_dbu 0.48]
set y_pitch [ord::microns_to_dbu 0.42]
set x_offset [ord::dbu_to_microns [expr {$x_origin % $x_pitch}]]
set y_offset [ord::dbu_to_microns [expr {$y_origin % $y_pitch}]]

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $x_offset -x_pitch 0.48 -y_offset $y_offset -y_pitch 0.42
}

# Keep the platform's top metal tracks
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

# ----------------------------------------------------------------------------
# make_tracks.tcl    routing tracks on the cells' grid
# ----------------------------------------------------------------------------
# The platform's own tracks give the horizontal layers 0.48 um rows and the
# vertical ones 0.42 um columns, the technology LEF's pitches the wrong way
# round, so they miss the cells' pins. Use 0.48 um columns, the site width,
# and 0.42 um rows, a ninth of the row height, on every routing layer.

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}

# Supply layers
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 2.28 -y_offset 1.64 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0

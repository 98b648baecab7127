# ----------------------------------------------------------------------------
# make_tracks.tcl    routing tracks from the row template
# ----------------------------------------------------------------------------

source $::env(CLADOMO_TEMPLATE_TCL)

# Metal1 and Metal2 follow the template, the layers above the kit's LEF.
make_tracks Metal1 -x_offset $cladomo_m2_offset -x_pitch $cladomo_m2_pitch \
                   -y_offset $cladomo_m1_offset -y_pitch $cladomo_m1_pitch
make_tracks Metal2 -x_offset $cladomo_m2_offset -x_pitch $cladomo_m2_pitch \
                   -y_offset $cladomo_m1_offset -y_pitch $cladomo_m1_pitch

foreach layer {Metal3 Metal4 Metal5 TopMetal1 TopMetal2} {
  make_tracks $layer
}

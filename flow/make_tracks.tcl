# Routing tracks for ti_correct (MAKE_TRACKS, run by the floorplan step in place of the platform's).
# The platform's make_tracks.tcl swaps the pitches on some layers (Metal1 0.48/0.48, Metal2 0.42/0.42), so
# tracks miss the cells' grid (CoreSite 0.48 x 3.78 um; pins on 0.48 in x, 0.42 in y as the tech LEF's
# PITCH says: Metal1/3/5 horizontal 0.42, Metal2/4 vertical 0.48). Both directions on every layer use
# those two pitches (signoff help closing, 'ihp-sg13g2': routing then took a third of the time).
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
# the top metals carry only the power grid; kept as the platform has them
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

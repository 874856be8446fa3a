# Routing tracks on the cells' grid (MAKE_TRACKS of flow/config.mk): the site is 0.48 um wide and a row
# 3.78 um (9 x 0.42 um) high, so Metal1 to Metal5 get 0.48 um in x and 0.42 um in y; the two top
# metals keep the platform's pitches.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

# FURL template tracks (tech/sg13g2.toml, README "The template"): Metal1,
# Metal3, Metal5 horizontal at 0.42 (8 tracks per 3.36 row, gate contacts on
# track 4 at y = 1.68); Metal2, Metal4 vertical at 0.48 on the site edges.
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42

# PIN TRACKS OF THE TEMPLATE
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34

# ROUTING LAYERS AT THE TECHNOLOGY LEF'S PITCHES
foreach layer {met1 met2 met3 met4 met5} {
  make_tracks $layer
}

# Routing tracks of the kit tech LEF

# Make every layer's tracks from its pitch and offset in the tech LEF
make_tracks

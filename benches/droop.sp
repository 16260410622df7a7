dark droop of one pixel over a three-check exposure
.include benches/frame_timing.spice
.include benches/droop_pixel.spice
.end

dark droop of one pixel over a five-check exposure
.include benches/frame_timing_five.spice
.include benches/droop_pixel.spice
.end

* tidal-snap recon_five_to_three_pwl: a five-check frame, then a three-check frame, PWL timing

.param checks5_frame1=1 checks5_frame2=0
.param light_top=28

.include benches/frame_timing_mode_change.spice
.include benches/recon_column.spice

.end

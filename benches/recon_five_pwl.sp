* tidal-snap recon_five_pwl: the recon column driven by the PWL frame timing, five checks

.param checks5_frame1=1 checks5_frame2=1
.param light_top=28

.include benches/frame_timing_five.spice
.include benches/recon_column.spice

.end

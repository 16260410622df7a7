* tidal-snap recon_pwl: the recon column driven by the PWL frame timing, three checks

.param checks5_frame1=0 checks5_frame2=0
.param light_top=7

.include benches/frame_timing.spice
.include benches/recon_column.spice

.end

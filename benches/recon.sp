* tidal-snap recon: whole column for two frames, eight photocurrents

.include benches/frame_timing.spice
.include benches/recon_column.spice

.end

* tidal-snap recon_five_to_three: a five-check frame, checks5 dropped inside it, then a three-check frame

.param checks5_frame1=1 checks5_frame2=0
.param light_top=28

.include benches/sequencer_cosim.spice

* ngspice holds trtol at 1 for XSPICE devices. We keep it there, because with xtrtol at 7
* the slow run stopped with 'timestep too small' just after a conditional reset.

.include benches/recon_column.spice
.include benches/recon_lines.spice

.end

* tidal-snap recon_five_to_three: a five-check frame, checks5 dropped inside it, then a three-check frame

.param checks5_frame1=1 checks5_frame2=0
.param light_top=28

* largest time step, which sets d_cosim's output delay
* 500 ns moved error_pct at slow, seed 2 by 0.16 points against 50 ns, more than the 0.1
* that the step comparison allows, so the reconstruction decks stay at 50 ns.
.param cosim_max_step=50n

.include benches/sequencer_cosim.spice

* ngspice holds trtol at 1 for XSPICE devices. We keep it there, because with xtrtol at 7
* the slow run stopped with 'timestep too small' just after a conditional reset.

.include benches/recon_column.spice
.include benches/recon_lines.spice

.end

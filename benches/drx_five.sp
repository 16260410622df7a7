* tidal-snap drx: dynamic-range extension of the pixel read last, five-check mode

* Five checks in both frames. The checked pixel's last release is the fifth
* conditional reset's fall, and its signal sample is pixel 4's (timing table).
.param checks5_frame1=1 checks5_frame2=1
.param frame_release=0.1u last_release=62.9u signal_sample=64.9u

* largest time step, which sets d_cosim's output delay
* At 500 ns drx_five at slow stalled at the co-simulation's first output, 0.51 us into the
* run, so the drx decks keep 50 ns like the reconstruction decks (step comparison record).
.param cosim_max_step=50n
.control
set last_bit = e5_checked
.endc

* currents of frame 1 and frame 2, around the limits at tt, slow and fast
.param checked_low=3.4n checked_high=4.6n
.param plain_low=100p plain_high=135p

.include benches/sequencer_cosim.spice

.include benches/drx_column.spice

.end

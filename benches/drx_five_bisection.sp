* tidal-snap drx by bisection over PWL-driven runs, five-check mode, outside CI

.include benches/frame_timing_five.spice
.param frame_release=0.1u last_release=62.9u
.control
set last_bit = e5_checked
.endc

* the bracket of the co-simulated bench's two frames
.param checked_low=3.4n checked_high=4.6n
.param plain_low=100p plain_high=135p
.csparam bisection_runs=11

.include benches/drx_bisection.spice

.end

* tidal-snap drx by bisection over PWL-driven runs, three-check mode, outside CI

.include benches/frame_timing.spice
.param frame_release=0.1u last_release=57.0u
.control
set last_bit = e3_checked
.endc

* the bracket of the co-simulated bench's two frames
.param checked_low=820p checked_high=1.12n
.param plain_low=100p plain_high=135p
.csparam bisection_runs=11

.include benches/drx_bisection.spice

.end

tidal-snap read memory: pixel 2's output difference after a dark and after a full-scale slot
* Three frames sample the same levels, except pixel 1, which is dark in the first two and
* at full scale in the third. The first frame only sets the outputs as a frame leaves
* them, and pixel 2 is read in the second and the third. Full scale is 300 mV at the
* sense node, held as 260 mV through the follower's gain of about 0.86.

.param dark=0.55 full_scale=0.26
.param signal_a1={dark} reset_a1={dark} signal_b1={dark-full_scale} reset_b1={dark}
.param signal_a2={dark-full_scale/2} reset_a2={dark} signal_b2={dark-full_scale/2} reset_b2={dark}
.param signal_a3={dark-full_scale/4} reset_a3={dark} signal_b3={dark-full_scale/4} reset_b3={dark}
.param signal_a4={dark-full_scale} reset_a4={dark} signal_b4={dark-full_scale} reset_b4={dark}

.include benches/hold_readout.spice

.save v(vsig) v(vrst_out)

.param read2_end={read_on1+slot+read_width-10n}
.csparam after_dark={frame+read2_end}
.csparam after_full_scale={2*frame+read2_end}
.csparam stop={2*frame+read_on1+2*slot}

.control
tran 1n $&stop 0 10n
rusage time
meas tran vsig_after_dark find v(vsig) at=$&after_dark
meas tran vrst_after_dark find v(vrst_out) at=$&after_dark
meas tran vsig_after_full_scale find v(vsig) at=$&after_full_scale
meas tran vrst_after_full_scale find v(vrst_out) at=$&after_full_scale
let difference_after_dark = vrst_after_dark - vsig_after_dark
let difference_after_full_scale = vrst_after_full_scale - vsig_after_full_scale
let read_memory_mv = 1000*abs(difference_after_full_scale - difference_after_dark)
let output_difference_mv = 1000*difference_after_dark
print read_memory_mv output_difference_mv
.endc
.end

tidal-snap hold droop: each hold from the end of its own sample to the start of its own read
* Pixels 1 and 3 hold their signal below their reset level and pixels 2 and 4 the other
* way round, so that leakage towards either level shows in the difference of a pair.

.param dark=0.55 full_scale=0.26
.param signal_a1={dark-full_scale} reset_a1={dark} signal_a2={dark} reset_a2={dark-full_scale}
.param signal_a3={dark-full_scale/2} reset_a3={dark} signal_a4={dark} reset_a4={dark-full_scale/2}
* the same levels for the readout's later frames, which this bench does not reach
.param signal_b1={signal_a1} reset_b1={reset_a1} signal_b2={signal_a2} reset_b2={reset_a2}
.param signal_b3={signal_a3} reset_b3={reset_a3} signal_b4={signal_a4} reset_b4={reset_a4}

.include benches/hold_readout.spice

.save v(xhold.signal1) v(xhold.signal2) v(xhold.signal3) v(xhold.signal4)
+ v(xhold.reset1) v(xhold.reset2) v(xhold.reset3) v(xhold.reset4)

* Each hold is taken 20 ns after its sample switch's gate falls, once the switch is off,
* and again as its read gate starts to rise.
.param settled=20n
.csparam signal_end1={signal_on1+signal_width+settled}
.csparam signal_end2={signal_on2+signal_width+settled}
.csparam signal_end3={signal_on3+signal_width+settled}
.csparam signal_end4={signal_on4+signal_width+settled}
.csparam reset_end1={reset_on1+reset_width+settled}
.csparam reset_end2={reset_on2+reset_width+settled}
.csparam reset_end3={reset_on3+reset_width+settled}
.csparam reset_end4={reset_on4+reset_width+settled}
.csparam read_start1={read_on1}
.csparam read_start2={read_on1+slot}
.csparam read_start3={read_on1+2*slot}
.csparam read_start4={read_on1+3*slot}
.csparam stop={read_on1+3*slot+10n}

.control
tran 1n $&stop 0 10n
rusage time
meas tran signal_start1 find v(xhold.signal1) at=$&signal_end1
meas tran signal_stop1 find v(xhold.signal1) at=$&read_start1
meas tran reset_start1 find v(xhold.reset1) at=$&reset_end1
meas tran reset_stop1 find v(xhold.reset1) at=$&read_start1
let pair1_mv = 1000*abs((signal_stop1 - signal_start1) - (reset_stop1 - reset_start1))
meas tran signal_start2 find v(xhold.signal2) at=$&signal_end2
meas tran signal_stop2 find v(xhold.signal2) at=$&read_start2
meas tran reset_start2 find v(xhold.reset2) at=$&reset_end2
meas tran reset_stop2 find v(xhold.reset2) at=$&read_start2
let pair2_mv = 1000*abs((signal_stop2 - signal_start2) - (reset_stop2 - reset_start2))
meas tran signal_start3 find v(xhold.signal3) at=$&signal_end3
meas tran signal_stop3 find v(xhold.signal3) at=$&read_start3
meas tran reset_start3 find v(xhold.reset3) at=$&reset_end3
meas tran reset_stop3 find v(xhold.reset3) at=$&read_start3
let pair3_mv = 1000*abs((signal_stop3 - signal_start3) - (reset_stop3 - reset_start3))
meas tran signal_start4 find v(xhold.signal4) at=$&signal_end4
meas tran signal_stop4 find v(xhold.signal4) at=$&read_start4
meas tran reset_start4 find v(xhold.reset4) at=$&reset_end4
meas tran reset_stop4 find v(xhold.reset4) at=$&read_start4
let pair4_mv = 1000*abs((signal_stop4 - signal_start4) - (reset_stop4 - reset_start4))
let hold_droop_mv = pair1_mv
if pair2_mv > hold_droop_mv
  let hold_droop_mv = pair2_mv
end
if pair3_mv > hold_droop_mv
  let hold_droop_mv = pair3_mv
end
if pair4_mv > hold_droop_mv
  let hold_droop_mv = pair4_mv
end
echo pairs in mV:
print pair1_mv pair2_mv pair3_mv pair4_mv
print hold_droop_mv
.endc
.end

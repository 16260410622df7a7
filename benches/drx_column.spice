* tidal-snap drx: pixel 4 with and without its checks, each on its own column path

.include benches/photodiode.spice

* The sense node moves by fC. With the default chgtol the trim runs stalled the time
* step at a sense junction at slow, as the offset bench did.
.option chgtol=1e-15

* ngspice sets trtol to xtrtol, 1 by default, once XSPICE devices are present. We allow 3,
* which took about a fifth off the co-simulated run at tt and moved extension_db by 0.001 dB.
* The PWL-driven runs keep the default trtol of 7.
.option xtrtol=3

.param vrst_level=1.0
.param vth_level=0.875

* frame 1 below each limit, frame 2 above it
.param light_step={frame2_start-1.5u}

.param checked_current1={checked_low} checked_current2={checked_high}
.param plain_current1={plain_low} plain_current2={plain_high}

.include benches/drx_pixels.spice

.csparam first_frame={frame1_start} second_frame={frame2_start}
.csparam checked_release={last_release+80n} plain_release={frame_release+80n}
.csparam signal_delay={signal_sample} bit_delay={signal_sample+0.1u}
.csparam checked_first={checked_low} checked_second={checked_high}
.csparam plain_first={plain_low} plain_second={plain_high}
.save v(vdd) v(sense_checked) v(sense_plain) v(xchecked.below) v(xchecked.above)
+ v(xplain.below) v(xplain.above) v(e1_checked) v(e2_checked) v(e3_checked)
+ v(e4_checked) v(e5_checked) v(e1_plain)
* Start from rest: the frame reset sets both pixels long before the checks, and
* the operating point of two undecided latches is hard to find at gmin 1e-15.
.tran 5n {frame2_start+signal_sample+0.2u} 0 {cosim_max_step} uic

.control
run
rusage time
let failed = 0
let run_end = time[length(time)-1]
if run_end lt second_frame + bit_delay
  echo "drx: the run stopped at $&run_end s"
  let failed = 1
end

* drop at the signal sample in each frame
* Each result is cleared first, because a failed measure keeps its old value.
let frame_starts = vector(2)
let frame_starts[0] = first_frame
let frame_starts[1] = second_frame
let drops_checked = vector(2)
let drops_plain = vector(2)
let index = 0
while index lt 2
  let base = frame_starts[index]
  let at_checked = base + checked_release
  let at_plain = base + plain_release
  let at_signal = base + signal_delay
  let at_bit = base + bit_delay
  let post_checked = -1
  let post_plain = -1
  let signal_checked = -1
  let signal_plain = -1
  let bit = -1
  let supply = -1
  meas tran post_checked find v(sense_checked) at=$&at_checked
  meas tran post_plain find v(sense_plain) at=$&at_plain
  meas tran signal_checked find v(sense_checked) at=$&at_signal
  meas tran signal_plain find v(sense_plain) at=$&at_signal
  meas tran bit find v($last_bit) at=$&at_bit
  meas tran supply find v(vdd) at=$&at_bit
  let frame = index + 1
  if post_checked lt 0 or post_plain lt 0 or signal_checked lt 0 or signal_plain lt 0 or bit lt 0 or supply lt 0
    echo "drx: a measure failed in frame $&frame"
    let failed = 1
  end
  let drops_checked[index] = post_checked - signal_checked
  let drops_plain[index] = post_plain - signal_plain
  let drop_checked_mv = 1000*drops_checked[index]
  let drop_plain_mv = 1000*drops_plain[index]
  echo "drx frame $&frame: checked drop $&drop_checked_mv mV, $last_bit $&bit V, plain drop $&drop_plain_mv mV"
  if bit lt supply/2
    echo "drx: the checked pixel was not reset at its last check in frame $&frame"
    let failed = 1
  end
  let index = index + 1
end

* Each limit is the current whose drop interpolates to 300 mV between the frames. The
* bound takes the change of drop over current between the frames as a square term and
* gives the error that it would leave in the interpolated limit.
let drops_checked_mv = 1000*drops_checked
let drops_plain_mv = 1000*drops_plain
foreach pixel checked plain
  let current_low = {$pixel}_first
  let current_high = {$pixel}_second
  let drop_low = drops_{$pixel}[0]
  let drop_high = drops_{$pixel}[1]
  let low_mv = 1000*drop_low
  let high_mv = 1000*drop_high
  if drop_low ge 0.3 or drop_high le 0.3
    echo "drx: the $pixel pixel's frames do not bracket 300 mV, $&low_mv mV and $&high_mv mV"
    let failed = 1
    let limit_{$pixel} = current_low
    let bound_{$pixel} = 0
  else
    let limit = current_low + (0.3 - drop_low)*(current_high - current_low)/(drop_high - drop_low)
    let square = (drop_high/current_high - drop_low/current_low)/(current_high - current_low)
    let slope = (drop_high - drop_low)/(current_high - current_low)
    let limit_{$pixel} = limit
    let bound_{$pixel} = 100*abs(square*(limit - current_low)*(current_high - limit)/slope)/limit
  end
end
let limit_checked_pa = limit_checked*1e12
let limit_plain_pa = limit_plain*1e12
let interpolation_bound_pct = bound_checked
if bound_plain gt bound_checked
  let interpolation_bound_pct = bound_plain
end
if interpolation_bound_pct gt 1
  echo "drx: a bracket is too wide to hold the interpolated limit to 1%"
  let failed = 1
end
if failed eq 0
  let extension_db = 20*log10(limit_checked/limit_plain)
  echo "limit_checked_pa = $&limit_checked_pa"
  echo "limit_plain_pa = $&limit_plain_pa"
  echo "interpolation_bound_pct = $&interpolation_bound_pct"
  echo "extension_db = $&extension_db"
else
  echo "drx: no extension figure"
end
.endc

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

* supply and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vreset_ref vrst_source 0 {vrst_level}
rreset_ref vrst_source vrst 1k
vthreshold vth_source 0 {vth_level}
rthreshold vth_source vth 1k
xvth_decoupling vth 0 cap_cmim w=18u l=18u

* pixel 4 with its checks, on its own column path
xchecked vdd 0 vrst vth sense_checked column_checked row_reset4_line cond_reset sleep_line strobe_line update
+ write1 write2 write3 write4 write5 select4 e1_checked e2_checked e3_checked e4_checked e5_checked pixel
xbias_checked vdd 0 bias_on column_checked column_bias
xhold_checked vdd 0 column_checked sample_signal1 sample_signal2 sample_signal3 sample_signal4
+ sample_reset1 sample_reset2 sample_reset3 sample_reset4 read1 read2 read3 read4 clear
+ vsig_checked vrst_out_checked sample_hold
xdiode_checked sense_checked 0 photodiode iph1={(1-trim_mode)*checked_low}
+ iph2={(1-trim_mode)*checked_high} tstep={light_step}
cwire_checked column_checked 0 40f

* the same with its conditional reset held off
rno_checks no_checks 0 2k
xplain vdd 0 vrst vth sense_plain column_plain row_reset4_line no_checks sleep_line strobe_line update
+ write1 write2 write3 write4 write5 select4 e1_plain e2_plain e3_plain e4_plain e5_plain pixel
xbias_plain vdd 0 bias_on column_plain column_bias
xhold_plain vdd 0 column_plain sample_signal1 sample_signal2 sample_signal3 sample_signal4
+ sample_reset1 sample_reset2 sample_reset3 sample_reset4 read1 read2 read3 read4 clear
+ vsig_plain vrst_out_plain sample_hold
xdiode_plain sense_plain 0 photodiode iph1={(1-trim_mode)*plain_low}
+ iph2={(1-trim_mode)*plain_high} tstep={light_step}
cwire_plain column_plain 0 40f

* trim light
* Both comparators share vth, so both are trimmed.
itrim1 sense_checked 0 pwl(0 0 {trim_light_on} 0 {trim_light_on+1n} {trim_current1} {trim_light_off} {trim_current1} {trim_light_off+1n} 0)
itrim2 sense_plain 0 pwl(0 0 {trim_light_on} 0 {trim_light_on+1n} {trim_current2} {trim_light_off} {trim_current2} {trim_light_off+1n} 0)

* converter inputs
cload1 vsig_checked 0 50f
cload2 vrst_out_checked 0 50f
cload3 vsig_plain 0 50f
cload4 vrst_out_plain 0 50f

.control
set trim_pixels = ( xchecked xplain )
set trim_senses = ( sense_checked sense_plain )
.endc

.include benches/trim.spice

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
.tran 5n {frame2_start+signal_sample+0.2u} 0 50n uic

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

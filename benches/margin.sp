* tidal-snap margin: trip-point drop at the corner after trim, and the end drop it gives

.include cells/column.spice
.include benches/photodiode.spice
.include benches/frame_timing.spice

* both modes' tables as references for the check ratios, tied to nothing
.subckt timing_table_three
.include benches/frame_timing.spice
.ends timing_table_three
.subckt timing_table_five
.include benches/frame_timing_five.spice
.ends timing_table_five
xtable_three timing_table_three
xtable_five timing_table_five

* default chgtol
* chgtol was set to 1e-15 against a time-step stall of the trim runs at slow. The deck has
* since started its sense nodes at 1.0 V (below), and without the option its nine seed runs
* at tt, slow and fast finished with end_drop_mv within 0.14 mV, in 40% fewer time points.

.param vrst_level=1.0
.param vth_level=0.875
.param kick_mode=0
.param shift_bound=5m
.param edge_run=0
.param edge_current=0

* supply and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vreset_ref vrst_source 0 {vrst_level}
rreset_ref vrst_source vrst 1k
vthreshold vth_source 0 {vth_level}
rthreshold vth_source vth 1k

xcolumn vdd 0 vrst vth sense1 sense2 sense3 sense4
+ cond_reset sleep_line strobe_line update write1 write2 write3 write4 write5
+ row_reset1_line row_reset2_line row_reset3_line row_reset4_line select1 select2 select3 select4_line
+ bias_on_line sample_signal1 sample_signal2 sample_signal3 sample_signal4
+ sample_reset1 sample_reset2 sample_reset3 sample_reset4
+ read1 read2 read3 read4 clear vsig vrst_out
+ e1_p1 e2_p1 e3_p1 e4_p1 e5_p1 e1_p2 e2_p2 e3_p2 e4_p2 e5_p2
+ e1_p3 e2_p3 e3_p3 e4_p3 e5_p3 e1_p4 e2_p4 e3_p4 e4_p4 e5_p4 column

* dark photodiodes, pixel 4 lit in the edge run
xdiode1 sense1 0 photodiode iph1=0 iph2=0 tstep=1
xdiode2 sense2 0 photodiode iph1=0 iph2=0 tstep=1
xdiode3 sense3 0 photodiode iph1=0 iph2=0 tstep=1
xdiode4 sense4 0 photodiode iph1={edge_current} iph2={edge_current} tstep=1

* trim light
itrim1 sense1 0 pwl(0 0 {trim_light_on} 0 {trim_light_on+1n} {trim_current1} {trim_light_off} {trim_current1} {trim_light_off+1n} 0)
itrim2 sense2 0 pwl(0 0 {trim_light_on} 0 {trim_light_on+1n} {trim_current2} {trim_light_off} {trim_current2} {trim_light_off+1n} 0)
itrim3 sense3 0 pwl(0 0 {trim_light_on} 0 {trim_light_on+1n} {trim_current3} {trim_light_off} {trim_current3} {trim_light_off+1n} 0)
itrim4 sense4 0 pwl(0 0 {trim_light_on} 0 {trim_light_on+1n} {trim_current4} {trim_light_off} {trim_current4} {trim_light_off+1n} 0)

* The search at slow stalled the time step at a sense junction a few ns after the
* start from rest, so the sense nodes start at the reset reference.
.ic v(sense1)=1.0 v(sense2)=1.0 v(sense3)=1.0 v(sense4)=1.0

* converter input and exponent readers
cload_signal vsig 0 50f
cload_reset vrst_out 0 50f
cexponent1 e1_p4 0 5f
cexponent2 e2_p4 0 5f
cexponent3 e3_p4 0 5f
cexponent4 e4_p4 0 5f
cexponent5 e5_p4 0 5f

.control
set trim_pixels = ( xcolumn.xpixel1 xcolumn.xpixel2 xcolumn.xpixel3 xcolumn.xpixel4 )
set trim_senses = ( sense1 sense2 sense3 sense4 )
.endc

.include benches/trim.spice

* select-on of pixel 4 after its decision in the last search run, for the select kick
.param kick_on={kick_mode*search_last*vdd}
vkick_bias_on bias_on_line bias_on pwl(0 0 {trim_strobe-0.5u} 0 {trim_strobe-0.5u+1n} {kick_on})
vkick_select4 select4_line select4 pwl(0 0 {trim_strobe+100n} 0 {trim_strobe+100n+1n} {kick_on})
.csparam kick_before={trim_strobe+99n}
.csparam kick_after={trim_strobe+150n}
.csparam kick_stop={trim_strobe+155n}
.csparam ramp_before={trim_strobe-52n}
.csparam edge_mode={edge_run}
.csparam shift_limit={shift_bound}
.csparam edge_check3={frame1_check3}
.csparam edge_signal={frame1_ts4}
.csparam edge_stop={frame1_ts4+0.1u}
.csparam check3_sense={frame1_check3-1n}
.csparam trim_capacitance_value={trim_capacitance}

.save v(vdd) v(sense1) v(sense2) v(sense3) v(sense4)
+ v(xcolumn.xpixel1.below) v(xcolumn.xpixel1.above) v(xcolumn.xpixel2.below) v(xcolumn.xpixel2.above)
+ v(xcolumn.xpixel3.below) v(xcolumn.xpixel3.above) v(xcolumn.xpixel4.below) v(xcolumn.xpixel4.above)
+ v(xcolumn.xpixel4.reset_enable_n) v(e1_p4) v(e2_p4) v(e3_p4)
.tran 5n {trim_strobe+155n} 0 1u uic

.control
* trip points at the corner's own supply and temperature
setplot const
let vth_at_corner = vth_trim
let trim_failed = search_failed
* Each pixel's bracket is centred on its own trim-point bracket less the vth step, because
* the four pixels sit up to some 40 mV apart.
let expected_drops = (low + high)/2 - (vth_trim - vth_start)
let search_low = expected_drops - 0.024
let search_high = expected_drops + 0.024
let search_steps = 4
let search_last_stop = kick_stop
alterparam trim_mode = 1
alterparam kick_mode = 1
.endc

.include benches/trim_search.spice

.control
setplot const
let corner_drops = trip_drops
let corner_failed = search_failed

* check ratios of both modes from the timing tables' own sources
* A check is a strobe followed by a conditional reset before the next strobe, so the
* three-check frame's clearing cycle, which resets nothing, is not one. A pixel reset at
* every check before k whose drop at check k lies just under its own trip point ends
* with that drop times (ts(4) - tr(k-1)) / (tk - tr(k-1)), with tr(0) the frame reset's
* release. The worst check of each mode sets its end drop.
let supply_level = supply_at_corner
foreach mode three five
  let points = @v.xtable_{$mode}.vrow_reset4[pwl]
  let level = vecmax(points)/2
  let release0 = 0
  let index = 1
  while index < length(points)/2
    if release0 = 0 and points[2*index-1] > level and points[2*index+1] < level
      let release0 = (points[2*index-2] + points[2*index])/2
    end
    let index = index + 1
  end
  let points = @v.xtable_{$mode}.vsample_signal4[pwl]
  let level = vecmax(points)/2
  let signal = 0
  let index = 1
  while index < length(points)/2
    if signal = 0 and points[2*index-1] > level and points[2*index+1] < level
      let signal = (points[2*index-2] + points[2*index])/2
    end
    let index = index + 1
  end
  let points = @v.xtable_{$mode}.vstrobe[pwl]
  let level = vecmax(points)/2
  let rises = vector(16)*0
  let rise_count = 0
  let index = 1
  while index < length(points)/2
    if points[2*index-1] < level and points[2*index+1] > level and rise_count < 16
      let rises[rise_count] = (points[2*index-2] + points[2*index])/2
      let rise_count = rise_count + 1
    end
    let index = index + 1
  end
  let points = @v.xtable_{$mode}.vcond_reset[pwl]
  let level = vecmax(points)/2
  let falls = vector(16)*0
  let fall_count = 0
  let index = 1
  while index < length(points)/2
    if points[2*index-1] > level and points[2*index+1] < level and fall_count < 16
      let falls[fall_count] = (points[2*index-2] + points[2*index])/2
      let fall_count = fall_count + 1
    end
    let index = index + 1
  end

  let check_times = vector(8)*0
  let releases = vector(8)*0
  let check_count = 0
  let previous = release0
  let worst_ratio = 0
  let worst_check = 0
  let index = 0
  while index < rise_count
    let rise = rises[index]
    let next = signal
    if index < rise_count - 1
      if rises[index+1] < next
        let next = rises[index+1]
      end
    end
    let release = 0
    let fall = 0
    while fall < fall_count
      if release = 0 and falls[fall] > rise and falls[fall] < next
        let release = falls[fall]
      end
      let fall = fall + 1
    end
    if rise < signal and release > 0 and check_count < 8
      let ratio = (signal - previous)/(rise - previous)
      if ratio > worst_ratio
        let worst_ratio = ratio
        let worst_check = check_count + 1
      end
      let check_times[check_count] = rise
      let releases[check_count] = release
      let check_count = check_count + 1
      let previous = release
    end
    let index = index + 1
  end
  let end_ratio_{$mode} = worst_ratio
  let worst_check_{$mode} = worst_check
  let check_count_{$mode} = check_count
  let signal_{$mode} = signal
  let check_times_{$mode} = check_times
  let releases_{$mode} = releases
  echo "$mode: $&check_count checks, signal sample $&signal, worst check $&worst_check, ratio $&worst_ratio"
end

* the three-check frame's third check, for the edge run
let signal4 = signal_three
let release2 = releases_three[1]
let check3 = check_times_three[2]

* select kick of pixel 4 in the last search run
* The light is still on, so the fall over the same time before the strobe is taken off.
setplot $run_plot
meas tran unselected find v(sense4) at=$&kick_before
meas tran selected find v(sense4) at=$&kick_after
meas tran ramp_start find v(sense4) at=$&ramp_before
meas tran ramp_end find v(sense4) at=$&trim_sense_time
setplot const
let ramp = {$run_plot}.ramp_start - {$run_plot}.ramp_end
let kick = {$run_plot}.unselected - {$run_plot}.selected - ramp
destroy $run_plot

* The check shift is not simulated here. It is bounded by the check_shift row,
* 5 mV at every corner, which the shift bench holds. The kick of pixel 4 stands
* for every pixel's.
let end_drops_three = 1000*(corner_drops*end_ratio_three + shift_limit + kick)
let end_drops_five = 1000*(corner_drops*end_ratio_five + shift_limit + kick)
let trip_drop_mv = 1000*vecmax(corner_drops)
let end_drop_three_mv = vecmax(end_drops_three)
let end_drop_five_mv = vecmax(end_drops_five)
let end_drop_mv = end_drop_three_mv
if end_drop_five_mv > end_drop_mv
  let end_drop_mv = end_drop_five_mv
end
let select_kick_mv = 1000*kick
let end_ratio_three_value = end_ratio_three
let end_ratio_five_value = end_ratio_five
let worst_check_three_value = worst_check_three
let worst_check_five_value = worst_check_five
let timing_read = check_count_three = 3 and check_count_five = 5 and signal_three > check3
if trim_failed = 0 and corner_failed = 0 and timing_read
  echo "trip_drop_mv = $&trip_drop_mv"
  echo "end_drop_mv = $&end_drop_mv"
  echo "end_drop_three_mv = $&end_drop_three_mv"
  echo "end_drop_five_mv = $&end_drop_five_mv"
  echo "select_kick_mv = $&select_kick_mv"
  echo "end_ratio_three = $&end_ratio_three_value"
  echo "end_ratio_five = $&end_ratio_five_value"
  echo "worst_check_three = $&worst_check_three_value"
  echo "worst_check_five = $&worst_check_five_value"
else
  echo "margin: no figures, a search failed, or the timing was not read"
end
let corner_drops_mv = 1000*corner_drops
print corner_drops_mv
* Edge run, outside CI: pixel 4 lit from the start, reset at checks 1 and 2, and at
* check 3 just short of its own trip point. The first run aims 1 mV short of the trip
* point that the search found. The current is then bisected between a run in which
* pixel 4 was not reset at check 3 and one in which it was, so the last run that was
* not reset lies within the final step of the real trip point of the frame.
if edge_mode = 1
  setplot const
  let half_supply = supply_level/2
  let edge_target = corner_drops[3] - 0.001
  let edge_now = edge_target*trim_capacitance_value/(check3 - release2)
  let edge_kept = 0
  let edge_reset = 0
  let edge_kept_check_mv = 0
  let edge_kept_end_mv = 0
  let edge_reset_check_mv = 0
  let edge_step = 0
  alterparam trim_mode = 0
  alterparam kick_mode = 0
  while edge_step < 6
    alterparam edge_current = $&edge_now
    reset
    tran 5n $&edge_stop 0 50n uic
    rusage time
    set edge_plot = $curplot
    let edge_from = release2 - 0.3e-6
    meas tran edge_release when v(xcolumn.xpixel4.reset_enable_n)=$&half_supply rise=1 td=$&edge_from
    meas tran edge_post find v(sense4) at=$&edge_release
    meas tran edge_check find v(sense4) at=$&check3_sense
    meas tran edge_signal_level find v(sense4) at=$&signal4
    meas tran edge_e1 find v(e1_p4) at=$&edge_stop
    meas tran edge_e2 find v(e2_p4) at=$&edge_stop
    meas tran edge_e3 find v(e3_p4) at=$&edge_stop
    setplot const
    let edge_post = {$edge_plot}.edge_post
    let edge_check_mv = 1000*(edge_post - {$edge_plot}.edge_check)
    let edge_end_mv = 1000*(edge_post - {$edge_plot}.edge_signal_level)
    let edge_e1 = {$edge_plot}.edge_e1
    let edge_e2 = {$edge_plot}.edge_e2
    let edge_e3 = {$edge_plot}.edge_e3
    destroy $edge_plot
    let edge_current_pa = 1e12*edge_now
    echo "edge step $&edge_step current $&edge_current_pa pA check-3 drop $&edge_check_mv mV end drop $&edge_end_mv mV e1 $&edge_e1 e2 $&edge_e2 e3 $&edge_e3"
    if edge_e1 < half_supply or edge_e2 < half_supply
      echo "margin edge: pixel 4 was not reset at checks 1 and 2"
      let edge_step = 6
    end
    if edge_e3 < half_supply
      if edge_kept = 0 or edge_now > edge_kept
        let edge_kept = edge_now
        let edge_kept_check_mv = edge_check_mv
        let edge_kept_end_mv = edge_end_mv
      end
    else
      if edge_reset = 0 or edge_now < edge_reset
        let edge_reset = edge_now
        let edge_reset_check_mv = edge_check_mv
      end
    end
    if edge_kept = 0
      let edge_now = edge_now*0.97
    else
      if edge_reset = 0
        let edge_now = edge_now*1.03
      else
        let edge_now = (edge_kept + edge_reset)/2
      end
    end
    let edge_step = edge_step + 1
  end
  if edge_kept > 0 and edge_reset > 0
    echo "edge_end_drop_mv = $&edge_kept_end_mv"
    echo "edge_check_drop_mv = $&edge_kept_check_mv"
    echo "edge_reset_check_drop_mv = $&edge_reset_check_mv"
  else
    echo "margin edge: the trip point of the frame was not bracketed"
  end
end
.endc
.end

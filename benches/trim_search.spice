* trip-point search of the pixels in trim_pixels
.control
* Every pixel is bisected in the same runs, each on its own drop. A pixel whose
* decisions did not come out both ways inside the bracket fails the search.
* ngspice cannot index a vector of length one, so a deck lists two pixels or more.
setplot const
let pixel_count = $#trim_pixels
let low = vector(pixel_count)*0 + search_low
let high = vector(pixel_count)*0 + search_high
let sense_above = vector(pixel_count)*0
let sense_below = vector(pixel_count)*0
let post_levels = vector(pixel_count)*0
let aboves = vector(pixel_count)*0
let belows = vector(pixel_count)*0
let search_stopped = 0
let step = 0
while step < search_steps
  let index = 0
  foreach pixel $trim_pixels
    let drop_now = (low[index] + high[index])/2
    let index = index + 1
    alterparam trim_drop{$&index} = $&drop_now
  end
  let last = step = search_steps - 1
  alterparam search_last = $&last
  reset
  if $?trim_temperature
    option temp = $trim_temperature
  end
  if last
    tran 5n $&search_last_stop 0 1u uic
  else
    tran 5n $&search_stop 0 1u uic
  end
  rusage time
  set run_plot = $curplot
  let run_end = time[length(time)-1]
  let run_points = length(time)
  echo "trip search run $&step: $&run_points time points"
  if run_end < search_stop - 1e-9
    echo "trip search: the run at step $&step stopped at $&run_end s"
    let search_stopped = 1
  end

  let index = 0
  foreach pixel $trim_pixels
    let position = index + 1
    set sense = $trim_senses[$&position]
    setplot $run_plot
    meas tran post_now find v({$sense}) at=$&trim_post_time
    meas tran sense_now find v({$sense}) at=$&trim_sense_time
    meas tran below_now find v({$pixel}.below) at=$&trim_decision_time
    meas tran above_now find v({$pixel}.above) at=$&trim_decision_time
    meas tran supply_now find v(vdd) at=$&trim_decision_time
    setplot const
    let post_now = {$run_plot}.post_now
    let sense_now = {$run_plot}.sense_now
    let below_now = {$run_plot}.below_now
    let above_now = {$run_plot}.above_now
    let supply_now = {$run_plot}.supply_now
    let post_levels[index] = post_now
    let drop_now = (low[index] + high[index])/2
    * A decision is read from the difference of the two buffered outputs, because
    * near its balance point a latch resolves late, and its output, pulled up through
    * a three-high PMOS stack, can still be short of 90% of vdd when it is read.
    if below_now - above_now > 0.5*supply_now
      let high[index] = drop_now
      let sense_below[index] = sense_now
      let belows[index] = belows[index] + 1
    end
    if above_now - below_now > 0.5*supply_now
      let low[index] = drop_now
      let sense_above[index] = sense_now
      let aboves[index] = aboves[index] + 1
    end
    let index = index + 1
  end
  if step < search_steps - 1
    destroy $run_plot
  end
  let step = step + 1
end

let trip_drops = post_levels - (sense_above + sense_below)/2
let search_failed = search_stopped
let index = 0
while index < pixel_count
  if aboves[index] = 0 or belows[index] = 0 or aboves[index] + belows[index] < search_steps
    let above_count = aboves[index]
    let below_count = belows[index]
    echo "trip search: pixel $&index decided $&above_count times above and $&below_count times below"
    let search_failed = 1
  end
  let index = index + 1
end
.endc

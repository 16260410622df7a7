* drx by bisection: the column, light, trim and search, without the timing

.include benches/photodiode.spice

* The sense node moves by fC. With the default chgtol the trim runs stalled the time
* step at a sense junction at slow, as the offset bench did.
.option chgtol=1e-15

.param vrst_level=1.0
.param vth_level=0.875
.param checked_current1={checked_low} checked_current2={checked_low}
.param plain_current1={plain_low} plain_current2={plain_low}
.param light_step=1

.include benches/drx_pixels.spice

.csparam checked_release={frame1_start+last_release+80n}
.csparam plain_release={frame1_start+frame_release+80n}
.csparam checked_first={checked_low} checked_second={checked_high}
.csparam plain_first={plain_low} plain_second={plain_high}
.csparam signal_sample={frame1_ts4}
.csparam exponent_time={frame1_ts4+0.1u}
.save v(vdd) v(sense_checked) v(sense_plain) v(xchecked.below) v(xchecked.above) v(xplain.below) v(xplain.above) v(e1_checked) v(e2_checked) v(e3_checked) v(e4_checked) v(e5_checked) v(e1_plain)
* Start from rest: the frame reset sets both pixels long before the checks, and
* the operating point of two undecided latches is hard to find at gmin 1e-15.
.tran 5n {frame1_ts4+0.2u} 0 50n uic

.control
* the two frames' currents of drx as the bracket, then bisection to 0.1%
let checked = vector(2)
let plain = vector(2)
let checked[0] = checked_first
let checked[1] = checked_second
let plain[0] = plain_first
let plain[1] = plain_second
let vdd_now = 0
let step = 0
let failed = 0
while step lt bisection_runs
  if step eq 0
    let try_checked = checked[0]
    let try_plain = plain[0]
  else
    if step eq 1
      let try_checked = checked[1]
      let try_plain = plain[1]
    else
      let try_checked = sqrt(checked[0]*checked[1])
      let try_plain = sqrt(plain[0]*plain[1])
    end
  end
  alterparam checked_current1 = $&try_checked
  alterparam checked_current2 = $&try_checked
  alterparam plain_current1 = $&try_plain
  alterparam plain_current2 = $&try_plain
  reset
  run
  rusage time
  let run_end = time[length(time)-1]
  if run_end lt signal_sample
    echo "drx: the run at step $&step stopped at $&run_end s"
    let failed = 1
  end
  meas tran post_checked find v(sense_checked) at=$&checked_release
  meas tran post_plain find v(sense_plain) at=$&plain_release
  meas tran signal_checked find v(sense_checked) at=$&signal_sample
  meas tran signal_plain find v(sense_plain) at=$&signal_sample
  meas tran last_bit_v find v($last_bit) at=$&exponent_time
  meas tran vdd_seen find v(vdd) at=$&exponent_time
  let drop_checked = post_checked - signal_checked
  let drop_plain = post_plain - signal_plain
  let full_checked = drop_checked gt 0.3
  let full_plain = drop_plain gt 0.3
  echo "drx step $&step checked $&try_checked drop $&drop_checked $last_bit $&last_bit_v plain $&try_plain drop $&drop_plain"
  if last_bit_v lt vdd_seen/2
    echo "drx: the checked pixel was not reset at its last check"
    let failed = 1
  end
  if step eq 0
    if full_checked or full_plain
      echo "drx: the lower bracket is already saturated"
      let failed = 1
    end
  end
  if step eq 1
    if not full_checked or not full_plain
      echo "drx: the upper bracket is not saturated"
      let failed = 1
    end
  end
  if step gt 1
    if full_checked
      let checked[1] = try_checked
    else
      let checked[0] = try_checked
    end
    if full_plain
      let plain[1] = try_plain
    else
      let plain[0] = try_plain
    end
  end
  let step = step + 1
end
let ratio_checked = checked[1]/checked[0]
let ratio_plain = plain[1]/plain[0]
if failed eq 0 and ratio_checked lt 1.001 and ratio_plain lt 1.001
  let limit_checked_pa = sqrt(checked[0]*checked[1])*1e12
  let limit_plain_pa = sqrt(plain[0]*plain[1])*1e12
  let extension_db = 20*log10(limit_checked_pa/limit_plain_pa)
  echo "limit_checked_pa = $&limit_checked_pa"
  echo "limit_plain_pa = $&limit_plain_pa"
  echo "extension_db = $&extension_db"
else
  echo "drx: no extension figure, the search failed or did not reach 0.1%"
end
.endc

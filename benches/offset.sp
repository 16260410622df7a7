pixel comparator trip point against vth, by bisection
.include benches/photodiode.spice

* The sense node moves by fC. With the default chgtol the photodiode junction stalled
* the time step in some runs.
.option chgtol=1e-15

.param drop=0.1
.param vth_level=0.93

* supplies and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vground vss 0 0
vreset_source vrst_source 0 1.0
rreset vrst_source vrst 1k
vth_source vth_source 0 {vth_level}
rth vth_source vth 1k

* frame reset from the start, then one check at 1 us
vrow row_source 0 pwl(0 {vdd} 0.4u {vdd} 0.401u 0)
vsleep sleep_source 0 pwl(0 {vdd} 0.7u {vdd} 0.701u 0)
vstrobe strobe_source 0 pwl(0 0 1u 0 1.001u {vdd})
rrow row_source row_reset 2k
rsleep sleep_source sleep 2k
rstrobe strobe_source strobe 2k
rcond cond_reset 0 2k
rupdate update 0 2k
rwrite1 write1 0 2k
rwrite2 write2 0 2k
rwrite3 write3 0 2k
rwrite4 write4 0 2k
rwrite5 write5 0 2k
rselect select 0 2k

* pixel, its photodiode, the column's off sink and the exponent loads
xdut vdd vss vrst vth sense column row_reset cond_reset sleep strobe update write1 write2 write3 write4 write5 select e1 e2 e3 e4 e5 pixel
xphoto sense vss photodiode iph1=0 iph2={drop*22f/0.55u} tstep=0.45u
ccolumn column 0 100f
xsink column vss sink_foot vss sg13_lv_nmos w=8u l=8u
xsink_enable sink_foot vss vss vss sg13_lv_nmos w=2u l=0.13u
ce1 e1 0 5f
ce2 e2 0 5f
ce3 e3 0 5f
ce4 e4 0 5f
ce5 e5 0 5f

.save v(sense) v(vdd) v(vth) v(xdut.below) v(xdut.above)
.control
setplot const

* bisection on the drop asked of the light
* The search starts inside the 0 to 250 mV bracket, at 31.25 to 93.75 mV, which the
* bisection of the whole bracket reaches after its third step for any trip point in it. So
* the last bracket and the figure are those of the whole search, in 7 runs instead of 11.
* A bracket end that no decision reached is run after the bisection, and a decision there
* the wrong way round puts the trip point outside the bracket and fails the search.
let bracket_low = 0.03125
let bracket_high = 0.09375
let bisection_steps = 7
let low = bracket_low
let high = bracket_high
let aboves = 0
let belows = 0
let balanced = 0
let good = 0
let runs = 0
let step = 0
while step < bisection_steps + 2
  let drop_now = (low + high) / 2
  let run_now = 1
  if step = bisection_steps
    let drop_now = bracket_low
    let run_now = aboves = 0 and balanced = 0
  end
  if step = bisection_steps + 1
    let drop_now = bracket_high
    let run_now = belows = 0 and balanced = 0
  end
  if run_now = 0
    let step = step + 1
    continue
  end
  alterparam drop = $&drop_now
  reset
  let runs = runs + 1
  tran 10n 1.1u
  rusage time

  meas tran post_level find v(sense) at=0.44u
  meas tran supply find v(vdd) at=0.44u
  meas tran threshold find v(vth) at=0.44u
  meas tran sense_level find v(sense) at=0.999u
  meas tran decision find v(xdut.below) at=1.09u
  meas tran decision_n find v(xdut.above) at=1.09u
  set run_plot = $curplot
  setplot const
  let post_level = {$run_plot}.post_level
  let supply = {$run_plot}.supply
  let threshold = {$run_plot}.threshold
  let sense_level = {$run_plot}.sense_level
  let decision = {$run_plot}.decision
  let decision_n = {$run_plot}.decision_n
  destroy {$run_plot}

  * The buffered outputs swing slowly, so a decision is read from their difference.
  let below = 0
  let above = 0
  if decision - decision_n > 0.5 * supply
    let below = 1
  end
  if decision_n - decision > 0.5 * supply
    let above = 1
  end
  if step = bisection_steps
    if above = 1
      let good = good + 1
      let aboves = aboves + 1
      let sense_above = sense_level
    end
  end
  if step = bisection_steps + 1
    if below = 1
      let good = good + 1
      let belows = belows + 1
      let sense_below = sense_level
    end
  end
  * a balanced latch means the sense level sits on the trip point
  if step < bisection_steps
    if below = 1
      let good = good + 1
      let belows = belows + 1
      let high = drop_now
      let sense_below = sense_level
    end
    if above = 1
      let good = good + 1
      let aboves = aboves + 1
      let low = drop_now
      let sense_above = sense_level
    end
    if below + above = 0
      let good = good + 1
      let balanced = 1
      let sense_above = sense_level
      let sense_below = sense_level
      let step = bisection_steps + 1
    end
  end
  let step = step + 1
end

if good = runs
  let trip = (sense_above + sense_below) / 2
  let offset_mv = 1000 * (trip - threshold)
  let post_reset_mv = 1000 * (post_level - 1.0)
  let trip_mv = 1000 * (post_level - trip)
  echo "offset_mv = $&offset_mv"
  echo "post_reset_mv = $&post_reset_mv"
  echo "trip_mv = $&trip_mv"
else
  echo "bisection failed after $&good valid decisions"
end
.endc
.end

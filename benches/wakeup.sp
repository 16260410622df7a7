pixel comparator wake-up from sleep release to a decision
.include benches/photodiode.spice

* The sense node moves by fC. With the default chgtol the photodiode junction stalled
* the time step in some runs.
.option chgtol=1e-15

.param drop=0.1
.param vth_level=0.93
.param wake=300n

* supplies and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vground vss 0 0
vreset_source vrst_source 0 1.0
rreset vrst_source vrst 1k
vth_source vth_source 0 {vth_level}
rth vth_source vth 1k

* frame reset from the start, then one check at 1 us with the sleep release moved by wake
vrow row_source 0 pwl(0 {vdd} 0.4u {vdd} 0.401u 0)
vsleep sleep_source 0 pwl(0 {vdd} {1u-wake} {vdd} {1.001u-wake} 0)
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

.save v(sense) v(vdd) v(vth) v(strobe) v(xdut.below) v(xdut.above)
.control
setplot const

* trip point with the full 300 ns wake
let low = 0
let high = 0.25
let good = 0
let runs = 0
let step = 0
while step < 8
  let drop_now = (low + high) / 2
  if step = 0
    let drop_now = low
  end
  if step = 1
    let drop_now = high
  end
  alterparam drop = $&drop_now
  alterparam wake = 300n
  reset
  let runs = runs + 1
  tran 20n 1.1u
  rusage time

  meas tran supply find v(vdd) at=0.44u
  meas tran sense_level find v(sense) at=0.999u
  meas tran decision find v(xdut.below) at=1.09u
  meas tran decision_n find v(xdut.above) at=1.09u
  set run_plot = $curplot
  setplot const
  let supply = {$run_plot}.supply
  let sense_level = {$run_plot}.sense_level
  let decision = {$run_plot}.decision
  let decision_n = {$run_plot}.decision_n
  destroy {$run_plot}

  let below = 0
  let above = 0
  if decision > 0.9 * supply
    if decision_n < 0.1 * supply
      let below = 1
    end
  end
  if decision < 0.1 * supply
    if decision_n > 0.9 * supply
      let above = 1
    end
  end
  if step = 0
    if above = 1
      let good = good + 1
      let sense_first = sense_level
    end
  end
  if step = 1
    if below = 1
      let good = good + 1
      let sense_second = sense_level
    end
  end
  * a balanced latch means the sense level sits on the trip point
  if step > 1
    if below = 1
      let good = good + 1
      let high = drop_now
    end
    if above = 1
      let good = good + 1
      let low = drop_now
    end
    if below + above = 0
      let good = good + 1
      let low = drop_now
      let high = drop_now
      let step = 8
    end
  end
  let step = step + 1
end

* drops that put sense 5 mV above and below the trip point
let slope = (sense_first - sense_second) / 0.25
let drop_trip = (low + high) / 2
let drop_above = drop_trip - 0.005 / slope
let drop_below = drop_trip + 0.005 / slope
let half = supply / 2

* shortest sleep release to strobe delay with both decisions right
let shortest = 300e-9
let longest_fail = 0
let wake_good = 0
let wake_step = 0
while wake_step < 5
  let wake_now = (shortest + longest_fail) / 2
  if wake_step = 0
    let wake_now = 300e-9
  end
  let right = 0
  let side = 0
  while side < 2
    let drop_now = drop_above
    if side = 1
      let drop_now = drop_below
    end
    alterparam drop = $&drop_now
    alterparam wake = $&wake_now
    reset
    tran 20n 1.1u
    rusage time
    meas tran decision find v(xdut.below) at=1.09u
    meas tran decision_n find v(xdut.above) at=1.09u
    meas tran strobe_time when v(strobe)=$&const.half rise=1
    let correct = 0
    if side = 0
      if decision < 0.1 * const.supply
        if decision_n > 0.9 * const.supply
          let correct = 1
          meas tran settle_time when v(xdut.above)=$&const.half rise=1 from=1u
        end
      end
    end
    if side = 1
      if decision > 0.9 * const.supply
        if decision_n < 0.1 * const.supply
          let correct = 1
          meas tran settle_time when v(xdut.below)=$&const.half rise=1 from=1u
        end
      end
    end
    set run_plot = $curplot
    setplot const
    let correct_now = {$run_plot}.correct
    if correct_now = 1
      let right = right + 1
      let settle_now = {$run_plot}.settle_time - {$run_plot}.strobe_time
      if side = 0
        let settle_above = settle_now
      else
        let settle_below = settle_now
      end
    end
    destroy {$run_plot}
    let side = side + 1
  end
  if wake_step = 0
    if right = 2
      let wake_good = 1
      let settle = settle_above
      if settle_below > settle
        let settle = settle_below
      end
    end
  end
  if wake_step > 0
    if right = 2
      let shortest = wake_now
      let settle = settle_above
      if settle_below > settle
        let settle = settle_below
      end
    else
      let longest_fail = wake_now
    end
  end
  let wake_step = wake_step + 1
end

if good = runs
  if wake_good = 1
    let wake_ns = 1e9 * (shortest + settle)
    let release_ns = 1e9 * shortest
    let decision_ns = 1e9 * settle
    echo "wake_ns = $&wake_ns"
    echo "release_ns = $&release_ns"
    echo "decision_ns = $&decision_ns"
  else
    echo "wrong decision 5 mV from the trip point even with a 300 ns wake"
  end
else
  echo "trip point bisection failed after $&good valid decisions"
end
.endc
.end

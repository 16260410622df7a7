tidal-snap swing: sense-node range that the readout follows linearly
* One pixel resets, then a constant photocurrent discharges its sense node at
* about 40 mV/us while sample_signal1 samples the column every 300 ns with the
* real 200 ns window. The gain is taken between neighbouring held samples, so
* the sampling switch must settle from triode as in operation.

.include benches/photodiode.spice

* supply and references
vsupply vdd_drive 0 {vdd}
rsupply vdd_drive vdd 1
vreset_level vrst_drive 0 1.0
rreset_level vrst_drive vrst 1k
vthreshold vth_drive 0 0.9
rthreshold vth_drive vth 1k

* controls
vrow_reset row_reset_drive 0 pwl(0 {vdd} 1.2u {vdd} 1.201u 0)
rrow_reset row_reset_drive row_reset 2k
vselect select_drive 0 {vdd}
rselect select_drive select 2k
vbias_on bias_on_drive 0 {vdd}
rbias_on bias_on_drive bias_on 2k
vsleep sleep_drive 0 {vdd}
rsleep sleep_drive sleep 2k
vsample sample_drive 0 pulse(0 {vdd} 1.2u 1n 1n 199n 300n)
rsample sample_drive sample_signal1 2k
vlow low 0 0

* pixel under test
xphotodiode sense 0 photodiode iph1=0 iph2=0.9n tstep=1.3u
xpixel vdd 0 vrst vth sense column row_reset low sleep low low low low low low low select e1 e2 e3 e4 e5 pixel
ce1 e1 0 5f
ce2 e2 0 5f
ce3 e3 0 5f
ce4 e4 0 5f
ce5 e5 0 5f

* readout
xbias vdd 0 bias_on column column_bias
xhold vdd 0 column sample_signal1 low low low low low low low low low low low low vsig vrst_out sample_hold
cwire_column column 0 40f
cload_signal vsig 0 50f
cload_reset vrst_out 0 50f

.save v(sense) v(xhold.signal1)

* Gmin stepping needs more than the default 100 iterations with gmin at 1e-15.
.options itl1=300

.control
tran 10n 19.8u uic
rusage time
linearize v(sense) v(xhold.signal1)
let post_reset = v(sense)[130]
let grid_error = abs(time[140] - 1.4e-6) + abs(time[1910] - 19.1e-6)

* Sample k closes at 1.4u + k 300n, and the hold is read 100 ns later.
let count = 60
let sense_at = vector(count)
let held_at = vector(count)
let k = 0
while k < count
  let index_close = 140 + 30*k
  let sense_at[k] = v(sense)[index_close]
  let held_at[k] = v(xhold.signal1)[index_close + 10]
  let k = k + 1
end

* largest drop over which the smallest gain stays above 0.9 of the largest
let swing = 0
let gain_max = 0
let gain_min = 1e9
let open = 1
let k = 1
while k < count
  let gain = (held_at[k] - held_at[k-1]) / (sense_at[k] - sense_at[k-1])
  if open > 0
    if gain > gain_max
      let gain_max = gain
    end
    if gain < gain_min
      let gain_min = gain
    end
    if gain_min < 0.9*gain_max
      let open = 0
    else
      let swing = post_reset - sense_at[k]
    end
  end
  let k = k + 1
end

if grid_error > 1e-12
  echo "swing: the linearized time grid is not 10 ns"
else
if open > 0
  echo "swing: the gain held to the end of the ramp, so the swing is unknown"
else
  let swing_mv = 1000*swing
  let gain_top = gain_max
  print swing_mv gain_top
end
end
.endc
.end

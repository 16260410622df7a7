tidal-snap bias_settle: sink current after bias_on rises, into the column at the post-reset level
* The final value is the mean sink current from 2.8 to 3.0 us after bias_on. The figure
* is the time from bias_on crossing half the supply to the last exit of the current from
* 1% of that value, on a 1 ns grid.

.include cells/pixel.spice
.include cells/sample_hold.spice

* supply and references
vsupply vdd_drive 0 {vdd}
rsupply vdd_drive vdd 1
vreset_level vrst_drive 0 1.0
rreset_level vrst_drive vrst 1k
vthreshold vth_drive 0 0.9
rthreshold vth_drive vth 1k

* every sense node at the post-reset level
vpost_reset post_reset_drive 0 1.0
rsense1 post_reset_drive sense1 1k
rsense2 post_reset_drive sense2 1k
rsense3 post_reset_drive sense3 1k
rsense4 post_reset_drive sense4 1k

* controls
vbias_on bias_on_drive 0 pwl(0 0 100n 0 101n {vdd})
rbias_on bias_on_drive bias_on 2k
vselect select_drive 0 {vdd}
rselect select_drive select1 2k
vsleep sleep_drive 0 {vdd}
rsleep sleep_drive sleep 2k
vlow low 0 0

* column: pixel 1 selected
xpixel1 vdd 0 vrst vth sense1 column low low sleep low low low low low low low select1 e1_p1 e2_p1 e3_p1 e4_p1 e5_p1 pixel
xpixel2 vdd 0 vrst vth sense2 column low low sleep low low low low low low low low e1_p2 e2_p2 e3_p2 e4_p2 e5_p2 pixel
xpixel3 vdd 0 vrst vth sense3 column low low sleep low low low low low low low low e1_p3 e2_p3 e3_p3 e4_p3 e5_p3 pixel
xpixel4 vdd 0 vrst vth sense4 column low low sleep low low low low low low low low e1_p4 e2_p4 e3_p4 e4_p4 e5_p4 pixel
xhold vdd 0 column low low low low low low low low low low low low low vsig vrst_out sample_hold
cwire_column column 0 40f
cload_signal vsig 0 50f
cload_reset vrst_out 0 50f

* converter input bleed
* The outputs, and the holds behind their open switches, have no DC path but gmin, and
* the operating point fell back on a transient without one.
rbleed_signal vsig 0 1g
rbleed_reset vrst_out 0 1g

* latch states as after a frame reset, held through the operating point
.ic v(e1_p1)=0 v(e2_p1)=0 v(e3_p1)=0 v(e4_p1)=0 v(e5_p1)=0 v(xpixel1.flag)={vdd} v(xpixel1.flag_n)=0
.ic v(e1_p2)=0 v(e2_p2)=0 v(e3_p2)=0 v(e4_p2)=0 v(e5_p2)=0 v(xpixel2.flag)={vdd} v(xpixel2.flag_n)=0
.ic v(e1_p3)=0 v(e2_p3)=0 v(e3_p3)=0 v(e4_p3)=0 v(e5_p3)=0 v(xpixel3.flag)={vdd} v(xpixel3.flag_n)=0
.ic v(e1_p4)=0 v(e2_p4)=0 v(e3_p4)=0 v(e4_p4)=0 v(e5_p4)=0 v(xpixel4.flag)={vdd} v(xpixel4.flag_n)=0

* bias under test, its sink current through the probe
vsink_probe column sink 0
xbias vdd 0 bias_on sink column_bias

.save v(bias_on) v(column) i(vsink_probe)

* Gmin stepping needs more than the default 100 iterations with gmin at 1e-15.
.options itl1=300

.control
tran 1n 3.1u 0 1n
rusage time
linearize v(bias_on) v(column) i(vsink_probe)

let half_supply = 0.5*v(bias_on)[3000]
meas tran bias_on_at when v(bias_on)=$&half_supply rise=1
let sink = i(vsink_probe)
let final = mean(sink[2900,3100])
let outside = abs(sink - final) gt 0.01*abs(final)
let index = vector(length(sink))
let last_outside = vecmax(outside*index)
let column_v = mean(v(column)[2900,3100])
let sink_final_ua = 1e6*final

if final < 0.1e-6
  echo "bias_settle: the sink current ends at $&sink_final_ua uA, so the sink never turned on"
else
if last_outside > 1600
  echo "bias_settle: the sink current still leaves 1% of its final value 1.5 us after bias_on"
else
  let bias_settle_ns = 1e9*(time[last_outside + 1] - bias_on_at)
  print bias_settle_ns sink_final_ua column_v
end
end
.endc
.end

tidal-snap dark current of one pixel's sense node

.include benches/photodiode.spice

* The node drifts by a few hundred microvolts over the exposure, so the charge and
* current tolerances are tightened.
.option abstol=1e-15 chgtol=1e-16

* events, in s
.param release=1u exposure=64u test_current=1n
.param light_on={release+exposure+200n} light_from={light_on+300n} light_to={light_on+800n}
.param stop={light_to+100n}

* supply and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vreset_level vrst_source 0 1.0
rreset_level vrst_source vrst 1k
vthreshold vth_source 0 0.9
rthreshold vth_source vth 1k

* controls, frame reset until the release, then asleep and deselected
vrow row_source 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
rrow row_source row_reset 2k
vsleep sleep_source 0 {vdd}
rsleep sleep_source sleep 2k
vlow low 0 0

* pixel and its photodiode, dark until the test current
xpixel vdd 0 vrst vth sense column row_reset low sleep low low low low low low low low e1 e2 e3 e4 e5 pixel
xphotodiode sense 0 photodiode iph1=0 iph2={test_current} tstep={light_on}
ce1 e1 0 5f
ce2 e2 0 5f
ce3 e3 0 5f
ce4 e4 0 5f
ce5 e5 0 5f

* column with its bias off, as during an exposure
xbias vdd 0 low column column_bias
cwire_column column 0 40f

.save v(sense)
* The frame reset sets up the latches long before the exposure, so the operating
* point is skipped, as in the droop bench.
.tran 10n {stop} 0 50n uic

.csparam at_16={release+16u}
.csparam at_32={release+32u}
.csparam at_64={release+exposure}
.csparam light_from={light_from}
.csparam light_span={light_to-light_from}
.csparam light_to={light_to}

.control
run
rusage time

* dark drift as a + b ln t + c t through three levels after the release
meas tran level_16 find v(sense) at=$&at_16
meas tran level_32 find v(sense) at=$&at_32
meas tran level_64 find v(sense) at=$&at_64
let linear = ((level_64 - level_32) - (level_32 - level_16))/16e-6
let logarithmic = ((level_32 - level_16) - linear*16e-6)/ln(2)
let dark_slope = logarithmic/64e-6 + linear

* capacitance from the test current's slope
meas tran light_start find v(sense) at=$&light_from
meas tran light_end find v(sense) at=$&light_to
let light_slope = (light_end - light_start)/light_span
let capacitance = 1e-9/(dark_slope - light_slope)

* positive when it discharges the node, as a photocurrent does
let dark_current_fa = -1e15*capacitance*dark_slope
let sense_capacitance_ff = 1e15*capacitance
let dark_drift_mv = 1e3*(level_64 - level_16)
print dark_current_fa sense_capacitance_ff dark_drift_mv
.endc
.end

* vth trim of the column benches at 27 C and 1.2 V

* target trip-point drop
* One target serves both modes, because vth is an analog input that the host can move
* inside a five-check frame. The tightest ceiling, (300 mV - select kick - check shift)
* over (ts(4) - tr(k-1)) / (tk - tr(k-1)), is about 119 mV at checks 4 and 5 of the
* five-check frame (ratio 2.47) and about 130 mV at check 3 (ratio 2.27). The trim
* measures every pixel's own trip point, so no offset sigma is taken off. What stays is
* the drift of the trip point from the trim point to each corner, which the margin bench
* measures, so we keep 25 mV below the tighter ceiling.
.param vt_target=0.094

.param trim_mode=0
.param search_last=0
.param trim_drop1=0 trim_drop2=0 trim_drop3=0 trim_drop4=0
.param trim_capacitance=22.6f
.param trim_release=0.3u
.param trim_light_on={trim_release+0.15u}
.param trim_strobe={trim_release+0.55u}
.param trim_light_off={trim_strobe+1u}
.param trim_exposure={trim_strobe-trim_light_on}
.param trim_current1={trim_mode*trim_drop1*trim_capacitance/trim_exposure}
.param trim_current2={trim_mode*trim_drop2*trim_capacitance/trim_exposure}
.param trim_current3={trim_mode*trim_drop3*trim_capacitance/trim_exposure}
.param trim_current4={trim_mode*trim_drop4*trim_capacitance/trim_exposure}
.param trim_high={trim_mode*vdd}

* frame reset and one check, in series with the frame timing's drivers
* Every trim run ends before the timing's own frame reset at 1 us. The light stays on
* through the decision, as in operation, because a sense node left without current at
* the strobe stalled the time step in a drx trim run at slow.
vtrim_row_reset1 row_reset1_line row_reset1 pwl(0 {trim_high} {trim_release} {trim_high} {trim_release+1n} 0)
vtrim_row_reset2 row_reset2_line row_reset2 pwl(0 {trim_high} {trim_release} {trim_high} {trim_release+1n} 0)
vtrim_row_reset3 row_reset3_line row_reset3 pwl(0 {trim_high} {trim_release} {trim_high} {trim_release+1n} 0)
vtrim_row_reset4 row_reset4_line row_reset4 pwl(0 {trim_high} {trim_release} {trim_high} {trim_release+1n} 0)
vtrim_sleep sleep_line sleep pwl(0 0 {trim_strobe-0.3u} 0 {trim_strobe-0.3u+1n} {-trim_high})
vtrim_strobe strobe_line strobe pwl(0 0 {trim_strobe} 0 {trim_strobe+1n} {trim_high})

.csparam trim_post_time={trim_release+0.1u}
.csparam trim_sense_time={trim_strobe-1n}
* The decision is read 95 ns after the strobe, as update would take it 100 ns after,
* because the buffered outputs swing slowly at slow, -20 C and 1.08 V.
.csparam trim_decision_time={trim_strobe+95n}
.csparam trim_stop={trim_strobe+100n}
.csparam corner_supply={vdd}
.csparam vth_reference={vth_level}
.csparam vt_target_level={vt_target}

* trim point
.control
setplot const
if $#trim_pixels < 2
  echo "trim: list two pixels or more"
  quit 1
end
let supply_at_corner = corner_supply
let vth_start = vth_reference
* The bracket is in drop asked of the light at 22.6 fF, which runs above the drop the
* sense node shows. 40 to 232 mV in six steps keeps a 3 mV step and holds a pixel
* whose trip point lay above the earlier 151 mV top (seed 10 at tt and fast).
let search_low = 0.040
let search_high = 0.232
let search_steps = 6
let search_stop = trim_stop
let search_last_stop = trim_stop
alterparam vdd = 1.2
alterparam trim_mode = 1
set trim_temperature = 27
.endc

.include benches/trim_search.spice

* vth from the largest trip-point drop, held at the corner
.control
setplot const
let vth_trim = vth_start + vecmax(trip_drops) - vt_target_level
let vth_trim_v = vth_trim
let vt_target_mv = 1000*vt_target_level
let trim_drops_mv = 1000*trip_drops
if search_failed = 0
  echo "vth_trim_v = $&vth_trim_v"
  echo "vt_target_mv = $&vt_target_mv"
else
  echo "trim: no vth, the trip search failed"
  quit 1
end
print trim_drops_mv
unset trim_temperature
alterparam trim_mode = 0
alterparam vdd = $&supply_at_corner
alterparam vth_level = $&vth_trim
reset
.endc

tidal-snap model: trip-point drops of eight pixels with mismatch, for the offset spread
* The model bench writes the corner's header, with the kit's mismatch section, and the
* netlist under the title line. Every pixel is bisected in the same runs by the trim's
* own search, each against its own post-reset level.

.include benches/photodiode.spice

.param vth_level=0.875
.param search_last=0
.param trim_release=0.3u
.param trim_light_on={trim_release+0.15u}
.param trim_strobe={trim_release+0.55u}
.param trim_light_off={trim_strobe+1u}
.param trim_exposure={trim_strobe-trim_light_on}
* nominal sense capacitance, only for the size of the light; the search reads the levels
.param light_capacitance=25f

.param trim_drop1=0 trim_drop2=0 trim_drop3=0 trim_drop4=0 trim_drop5=0 trim_drop6=0 trim_drop7=0 trim_drop8=0

* supply and references
vsupply vdd_drive 0 {vdd}
rsupply vdd_drive vdd 1
vreset_level vrst_drive 0 1.0
rreset_level vrst_drive vrst 1k
vthreshold vth_drive 0 {vth_level}
rthreshold vth_drive vth 1k

* frame reset and one check, 1 ns edges behind 2 kOhm
vrow_reset row_reset_drive 0 pwl(0 {vdd} {trim_release} {vdd} {trim_release+1n} 0)
rrow_reset row_reset_drive row_reset 2k
vsleep sleep_drive 0 pwl(0 {vdd} {trim_strobe-0.3u} {vdd} {trim_strobe-0.3u+1n} 0)
rsleep sleep_drive sleep 2k
vstrobe strobe_drive 0 pwl(0 0 {trim_strobe} 0 {trim_strobe+1n} {vdd})
rstrobe strobe_drive strobe 2k
vlow low 0 0

* pixels, each with its own mismatch draw, photodiode and light
xpixel1 vdd 0 vrst vth sense1 column row_reset low sleep strobe low low low low low low low e1_1 e2_1 e3_1 e4_1 e5_1 pixel
xphotodiode1 sense1 0 photodiode iph1=0 iph2=0 tstep=1
ilight1 sense1 0 pwl(0 0 {trim_light_on} 0 {trim_light_on+1n} {trim_drop1*light_capacitance/trim_exposure} {trim_light_off} {trim_drop1*light_capacitance/trim_exposure} {trim_light_off+1n} 0)
ce1 e1_1 0 5f
xpixel2 vdd 0 vrst vth sense2 column row_reset low sleep strobe low low low low low low low e1_2 e2_2 e3_2 e4_2 e5_2 pixel
xphotodiode2 sense2 0 photodiode iph1=0 iph2=0 tstep=1
ilight2 sense2 0 pwl(0 0 {trim_light_on} 0 {trim_light_on+1n} {trim_drop2*light_capacitance/trim_exposure} {trim_light_off} {trim_drop2*light_capacitance/trim_exposure} {trim_light_off+1n} 0)
ce2 e1_2 0 5f
xpixel3 vdd 0 vrst vth sense3 column row_reset low sleep strobe low low low low low low low e1_3 e2_3 e3_3 e4_3 e5_3 pixel
xphotodiode3 sense3 0 photodiode iph1=0 iph2=0 tstep=1
ilight3 sense3 0 pwl(0 0 {trim_light_on} 0 {trim_light_on+1n} {trim_drop3*light_capacitance/trim_exposure} {trim_light_off} {trim_drop3*light_capacitance/trim_exposure} {trim_light_off+1n} 0)
ce3 e1_3 0 5f
xpixel4 vdd 0 vrst vth sense4 column row_reset low sleep strobe low low low low low low low e1_4 e2_4 e3_4 e4_4 e5_4 pixel
xphotodiode4 sense4 0 photodiode iph1=0 iph2=0 tstep=1
ilight4 sense4 0 pwl(0 0 {trim_light_on} 0 {trim_light_on+1n} {trim_drop4*light_capacitance/trim_exposure} {trim_light_off} {trim_drop4*light_capacitance/trim_exposure} {trim_light_off+1n} 0)
ce4 e1_4 0 5f
xpixel5 vdd 0 vrst vth sense5 column row_reset low sleep strobe low low low low low low low e1_5 e2_5 e3_5 e4_5 e5_5 pixel
xphotodiode5 sense5 0 photodiode iph1=0 iph2=0 tstep=1
ilight5 sense5 0 pwl(0 0 {trim_light_on} 0 {trim_light_on+1n} {trim_drop5*light_capacitance/trim_exposure} {trim_light_off} {trim_drop5*light_capacitance/trim_exposure} {trim_light_off+1n} 0)
ce5 e1_5 0 5f
xpixel6 vdd 0 vrst vth sense6 column row_reset low sleep strobe low low low low low low low e1_6 e2_6 e3_6 e4_6 e5_6 pixel
xphotodiode6 sense6 0 photodiode iph1=0 iph2=0 tstep=1
ilight6 sense6 0 pwl(0 0 {trim_light_on} 0 {trim_light_on+1n} {trim_drop6*light_capacitance/trim_exposure} {trim_light_off} {trim_drop6*light_capacitance/trim_exposure} {trim_light_off+1n} 0)
ce6 e1_6 0 5f
xpixel7 vdd 0 vrst vth sense7 column row_reset low sleep strobe low low low low low low low e1_7 e2_7 e3_7 e4_7 e5_7 pixel
xphotodiode7 sense7 0 photodiode iph1=0 iph2=0 tstep=1
ilight7 sense7 0 pwl(0 0 {trim_light_on} 0 {trim_light_on+1n} {trim_drop7*light_capacitance/trim_exposure} {trim_light_off} {trim_drop7*light_capacitance/trim_exposure} {trim_light_off+1n} 0)
ce7 e1_7 0 5f
xpixel8 vdd 0 vrst vth sense8 column row_reset low sleep strobe low low low low low low low e1_8 e2_8 e3_8 e4_8 e5_8 pixel
xphotodiode8 sense8 0 photodiode iph1=0 iph2=0 tstep=1
ilight8 sense8 0 pwl(0 0 {trim_light_on} 0 {trim_light_on+1n} {trim_drop8*light_capacitance/trim_exposure} {trim_light_off} {trim_drop8*light_capacitance/trim_exposure} {trim_light_off+1n} 0)
ce8 e1_8 0 5f
ccolumn column 0 40f

* The sense nodes move by fC. With the default chgtol the offset bench stalled the
* time step at the photodiode junction.
.option chgtol=1e-15

.csparam trim_post_time={trim_release+0.1u}
.csparam trim_sense_time={trim_strobe-1n}
* read 95 ns after the strobe, as update takes it, as in the trim
.csparam trim_decision_time={trim_strobe+95n}
.csparam trim_stop={trim_strobe+100n}

.control
set trim_pixels = ( xpixel1 xpixel2 xpixel3 xpixel4 xpixel5 xpixel6 xpixel7 xpixel8 )
set trim_senses = ( sense1 sense2 sense3 sense4 sense5 sense6 sense7 sense8 )
setplot const
let search_low = 0.03
let search_high = 0.19
let search_steps = 6
let search_stop = trim_stop
let search_last_stop = trim_stop
.endc

.include benches/trim_search.spice

.control
setplot const
if search_failed = 0
  let index = 0
  echo "pixel trip_drop post_reset" > model_offset_values.txt
  while index < pixel_count
    let drop_now = trip_drops[index]
    let post_now = post_levels[index]
    echo "$&index $&drop_now $&post_now" >> model_offset_values.txt
    let index = index + 1
  end
else
  echo "model offset: the trip search failed"
  quit 1
end
.endc
.end

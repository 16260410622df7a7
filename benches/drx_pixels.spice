* drx: pixel 4 with and without its checks, each on its own column path, with the trim
* The deck sets each pixel's photocurrent before and after light_step (checked_current1,
* checked_current2, plain_current1, plain_current2) and light_step itself.

* supply and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vreset_ref vrst_source 0 {vrst_level}
rreset_ref vrst_source vrst 1k
vthreshold vth_source 0 {vth_level}
rthreshold vth_source vth 1k
xvth_decoupling vth 0 cap_cmim w=18u l=18u

* pixel 4 with its checks, on its own column path
xchecked vdd 0 vrst vth sense_checked column_checked row_reset4_line cond_reset sleep_line strobe_line update
+ write1 write2 write3 write4 write5 select4 e1_checked e2_checked e3_checked e4_checked e5_checked pixel
xbias_checked vdd 0 bias_on column_checked column_bias
xhold_checked vdd 0 column_checked sample_signal1 sample_signal2 sample_signal3 sample_signal4
+ sample_reset1 sample_reset2 sample_reset3 sample_reset4 read1 read2 read3 read4 clear
+ vsig_checked vrst_out_checked sample_hold
xdiode_checked sense_checked 0 photodiode iph1={(1-trim_mode)*checked_current1}
+ iph2={(1-trim_mode)*checked_current2} tstep={light_step}
cwire_checked column_checked 0 40f

* the same with its conditional reset held off
rno_checks no_checks 0 2k
xplain vdd 0 vrst vth sense_plain column_plain row_reset4_line no_checks sleep_line strobe_line update
+ write1 write2 write3 write4 write5 select4 e1_plain e2_plain e3_plain e4_plain e5_plain pixel
xbias_plain vdd 0 bias_on column_plain column_bias
xhold_plain vdd 0 column_plain sample_signal1 sample_signal2 sample_signal3 sample_signal4
+ sample_reset1 sample_reset2 sample_reset3 sample_reset4 read1 read2 read3 read4 clear
+ vsig_plain vrst_out_plain sample_hold
xdiode_plain sense_plain 0 photodiode iph1={(1-trim_mode)*plain_current1}
+ iph2={(1-trim_mode)*plain_current2} tstep={light_step}
cwire_plain column_plain 0 40f

* trim light
* Both comparators share vth, so both are trimmed.
itrim1 sense_checked 0 pwl(0 0 {trim_light_on} 0 {trim_light_on+1n} {trim_current1} {trim_light_off} {trim_current1} {trim_light_off+1n} 0)
itrim2 sense_plain 0 pwl(0 0 {trim_light_on} 0 {trim_light_on+1n} {trim_current2} {trim_light_off} {trim_current2} {trim_light_off+1n} 0)

* converter inputs
cload1 vsig_checked 0 50f
cload2 vrst_out_checked 0 50f
cload3 vsig_plain 0 50f
cload4 vrst_out_plain 0 50f

.control
set trim_pixels = ( xchecked xplain )
set trim_senses = ( sense_checked sense_plain )
.endc

.include benches/trim.spice

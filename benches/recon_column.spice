* tidal-snap recon: the column, its light, trim and measures, without its control lines

.include cells/column.spice
.include benches/photodiode.spice

.param full_scale=94p
.param vrst_level=1.0
.param vth_level=0.875

* photocurrents, 0.25 full scale to light_top (from the deck) in seven equal ratios
* Readout order pairs small and large mantissas both ways round in each frame.
.param ratio={pow(light_top/0.25, 1/7)}
.param iph_a={0.25*full_scale}
.param iph_b={iph_a*ratio}
.param iph_c={iph_b*ratio}
.param iph_d={iph_c*ratio}
.param iph_e={iph_d*ratio}
.param iph_f={iph_e*ratio}
.param iph_g={iph_f*ratio}
.param iph_h={light_top*full_scale}
.param tstep={frame2_start-1.5u}

* supply and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vreset_ref vrst_source 0 {vrst_level}
rreset_ref vrst_source vrst 1k
vthreshold vth_source 0 {vth_level}
rthreshold vth_source vth 1k

xcolumn vdd 0 vrst vth sense1 sense2 sense3 sense4
+ cond_reset sleep_line strobe_line update write1 write2 write3 write4 write5
+ row_reset1_line row_reset2_line row_reset3_line row_reset4_line select1 select2 select3 select4
+ bias_on sample_signal1 sample_signal2 sample_signal3 sample_signal4
+ sample_reset1 sample_reset2 sample_reset3 sample_reset4
+ read1 read2 read3 read4 clear vsig vrst_out
+ e1_p1 e2_p1 e3_p1 e4_p1 e5_p1 e1_p2 e2_p2 e3_p2 e4_p2 e5_p2
+ e1_p3 e2_p3 e3_p3 e4_p3 e5_p3 e1_p4 e2_p4 e3_p4 e4_p4 e5_p4 column

* dark while the trim runs
.param lit={1-trim_mode}
xdiode1 sense1 0 photodiode iph1={lit*iph_h} iph2={lit*iph_e} tstep={tstep}
xdiode2 sense2 0 photodiode iph1={lit*iph_a} iph2={lit*iph_c} tstep={tstep}
xdiode3 sense3 0 photodiode iph1={lit*iph_g} iph2={lit*iph_d} tstep={tstep}
xdiode4 sense4 0 photodiode iph1={lit*iph_b} iph2={lit*iph_f} tstep={tstep}

* trim light
itrim1 sense1 0 pwl(0 0 {trim_light_on} 0 {trim_light_on+1n} {trim_current1} {trim_light_off} {trim_current1} {trim_light_off+1n} 0)
itrim2 sense2 0 pwl(0 0 {trim_light_on} 0 {trim_light_on+1n} {trim_current2} {trim_light_off} {trim_current2} {trim_light_off+1n} 0)
itrim3 sense3 0 pwl(0 0 {trim_light_on} 0 {trim_light_on+1n} {trim_current3} {trim_light_off} {trim_current3} {trim_light_off+1n} 0)
itrim4 sense4 0 pwl(0 0 {trim_light_on} 0 {trim_light_on+1n} {trim_current4} {trim_light_off} {trim_current4} {trim_light_off+1n} 0)

* converter input and exponent readers
cload_signal vsig 0 50f
cload_reset vrst_out 0 50f
cexponent1 e1_p1 0 5f
cexponent2 e2_p1 0 5f
cexponent3 e3_p1 0 5f
cexponent4 e4_p1 0 5f
cexponent5 e5_p1 0 5f
cexponent6 e1_p2 0 5f
cexponent7 e2_p2 0 5f
cexponent8 e3_p2 0 5f
cexponent9 e4_p2 0 5f
cexponent10 e5_p2 0 5f
cexponent11 e1_p3 0 5f
cexponent12 e2_p3 0 5f
cexponent13 e3_p3 0 5f
cexponent14 e4_p3 0 5f
cexponent15 e5_p3 0 5f
cexponent16 e1_p4 0 5f
cexponent17 e2_p4 0 5f
cexponent18 e3_p4 0 5f
cexponent19 e4_p4 0 5f
cexponent20 e5_p4 0 5f

* e4 and e5 start at 1 in every pixel
* A bit changes only at its own write, so a three-check frame must write both 0 before its
* readout. Starting them high shows a missing clearing write as a 1 in an output slot.
.ic v(e4_p1)={vdd} v(e5_p1)={vdd} v(e4_p2)={vdd} v(e5_p2)={vdd}
.ic v(e4_p3)={vdd} v(e5_p3)={vdd} v(e4_p4)={vdd} v(e5_p4)={vdd}

.control
set trim_pixels = ( xcolumn.xpixel1 xcolumn.xpixel2 xcolumn.xpixel3 xcolumn.xpixel4 )
set trim_senses = ( sense1 sense2 sense3 sense4 )
.endc

.include benches/trim.spice

.save v(sense1) v(sense2) v(sense3) v(sense4) v(vsig) v(vrst_out) v(vdd)
+ v(xcolumn.xpixel1.below) v(xcolumn.xpixel1.above) v(xcolumn.xpixel2.below) v(xcolumn.xpixel2.above)
+ v(xcolumn.xpixel3.below) v(xcolumn.xpixel3.above) v(xcolumn.xpixel4.below) v(xcolumn.xpixel4.above)
+ v(e1_p1) v(e2_p1) v(e3_p1) v(e1_p2) v(e2_p2) v(e3_p2)
+ v(e1_p3) v(e2_p3) v(e3_p3) v(e1_p4) v(e2_p4) v(e3_p4)
+ v(e4_p1) v(e5_p1) v(e4_p2) v(e5_p2) v(e4_p3) v(e5_p3) v(e4_p4) v(e5_p4)
+ v(vdd_source) i(vsupply) v(vrst_source) i(vreset_ref) v(vth_source) i(vthreshold)
+ v(cond_reset_drive) v(cond_reset) v(sleep_drive) v(sleep) v(strobe_drive) v(strobe) v(update_drive) v(update)
+ v(write1_drive) v(write1) v(write2_drive) v(write2) v(write3_drive) v(write3)
+ v(write4_drive) v(write4) v(write5_drive) v(write5) v(row_reset1_drive) v(row_reset1)
+ v(row_reset2_drive) v(row_reset2) v(row_reset3_drive) v(row_reset3) v(row_reset4_drive) v(row_reset4) v(select1_drive) v(select1)
+ v(select2_drive) v(select2) v(select3_drive) v(select3) v(select4_drive) v(select4) v(bias_on_drive) v(bias_on)
+ v(clear_drive) v(clear) v(sample_signal1_drive) v(sample_signal1) v(sample_signal2_drive) v(sample_signal2) v(sample_signal3_drive) v(sample_signal3)
+ v(sample_signal4_drive) v(sample_signal4) v(sample_reset1_drive) v(sample_reset1) v(sample_reset2_drive) v(sample_reset2) v(sample_reset3_drive) v(sample_reset3)
+ v(sample_reset4_drive) v(sample_reset4) v(read1_drive) v(read1) v(read2_drive) v(read2) v(read3_drive) v(read3)
+ v(read4_drive) v(read4)

.csparam iph_p1_f1={iph_h} iph_p2_f1={iph_a} iph_p3_f1={iph_g} iph_p4_f1={iph_b}
.csparam iph_p1_f2={iph_e} iph_p2_f2={iph_c} iph_p3_f2={iph_d} iph_p4_f2={iph_f}
.csparam frame_begin={frame1_start-1.5u}
.csparam frame1_checks={3+2*checks5_frame1} frame2_checks={3+2*checks5_frame2}
.csparam frame_length={frame_period}
.csparam idle_begin={timing_end}
.csparam idle_end={timing_end+1u}
* Start from rest, because the operating point of sixteen undecided latches at
* gmin 1e-15 is often not found. The frame reset sets every pixel at 1 us.
.tran 5n {timing_end+1u} 0 {cosim_max_step} uic

.control
run
set recon_plot = $curplot
rusage time

* accepted time points, for the step count of each part of the run
rusage accept rejected traniter
wrdata recon_steps.txt v(vdd)

* power from every source, control lines included
let power = -v(vdd_source)*i(vsupply) - v(vrst_source)*i(vreset_ref) - v(vth_source)*i(vthreshold)
* Each control line's current is taken from its 2 kOhm source resistor, because a
* zero-volt probe in series with a d_cosim bridge took ten times the Newton iterations.
foreach line cond_reset sleep strobe update write1 write2 write3 write4 write5 row_reset1 row_reset2 row_reset3 row_reset4 select1 select2 select3 select4 bias_on clear sample_signal1 sample_signal2 sample_signal3 sample_signal4 sample_reset1 sample_reset2 sample_reset3 sample_reset4 read1 read2 read3 read4
  let power = power + v({$line}_drive)*(v({$line}_drive) - v({$line}))/2k
end
let frame_end = frame_begin + frame_length
meas tran frame_energy integ power from=$&frame_begin to=$&frame_end
meas tran idle_energy integ power from=$&idle_begin to=$&idle_end
let idle_power = idle_energy/(idle_end - idle_begin)
echo "frame_energy $&frame_energy" > recon_values.txt
echo "frame_time $&frame_length" >> recon_values.txt
echo "idle_power $&idle_power" >> recon_values.txt
echo "frame_checks 1 $&frame1_checks" >> recon_values.txt
echo "frame_checks 2 $&frame2_checks" >> recon_values.txt
echo "photocurrent 1 1 $&iph_p1_f1" >> recon_values.txt
echo "photocurrent 2 1 $&iph_p2_f1" >> recon_values.txt
echo "photocurrent 3 1 $&iph_p3_f1" >> recon_values.txt
echo "photocurrent 4 1 $&iph_p4_f1" >> recon_values.txt
echo "photocurrent 1 2 $&iph_p1_f2" >> recon_values.txt
echo "photocurrent 2 2 $&iph_p2_f2" >> recon_values.txt
echo "photocurrent 3 2 $&iph_p3_f2" >> recon_values.txt
echo "photocurrent 4 2 $&iph_p4_f2" >> recon_values.txt

* waveforms for the post script
linearize v(sense1) v(sense2) v(sense3) v(sense4) v(vsig) v(vrst_out) v(e1_p1) v(e2_p1) v(e3_p1) v(e4_p1) v(e5_p1) v(e1_p2) v(e2_p2) v(e3_p2) v(e4_p2) v(e5_p2) v(e1_p3) v(e2_p3) v(e3_p3) v(e4_p3) v(e5_p3) v(e1_p4) v(e2_p4) v(e3_p4) v(e4_p4) v(e5_p4)
set wr_singlescale
set wr_vecnames
wrdata recon_waves.txt v(sense1) v(sense2) v(sense3) v(sense4) v(vsig) v(vrst_out) v(e1_p1) v(e2_p1) v(e3_p1) v(e4_p1) v(e5_p1) v(e1_p2) v(e2_p2) v(e3_p2) v(e4_p2) v(e5_p2) v(e1_p3) v(e2_p3) v(e3_p3) v(e4_p3) v(e5_p3) v(e1_p4) v(e2_p4) v(e3_p4) v(e4_p4) v(e5_p4)
.endc

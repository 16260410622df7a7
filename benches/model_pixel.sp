tidal-snap model: one pixel's post-reset level, leakage, sense capacitance and readout
* The model bench writes the corner's header and netlist under the title line.
* One pixel and the readout run through four phases:
*   0 to 1 us       frame reset, asleep and deselected as in an exposure
*   1 to 21 us      dark, for the post-reset level and its drift
*   21 to 31 us     1.2 nA of light, deselected, for the sense capacitance against level
*   31 to 52 us     a second reset, select-on 300 ns after its release, then 0.9 nA
*                   while sample_signal1 takes the column every 300 ns, as the swing
*                   bench does, and pair 2 holds one reset and one signal sample
*                   that are read out at the end

.include benches/photodiode.spice

.param light_capacitance=1.2n
.param light_readout=0.9n

* events, in s
.param release1=1u light_on1=21u light_off1=31u reset2=31u release2=31.8u bias_off=50.8u
.param select_on=32.1u reset_sample_on=32.2u reset_sample_off=32.4u light_on2=32.45u
.param sample_start=32.6u sample_period=300n sample_width=200n sample_count=60 skip_slot=12
.param signal_sample_on={sample_start+skip_slot*sample_period} signal_sample_off={signal_sample_on+sample_width}
.param clear_on=50.9u clear_off=51u read_on=51.1u read_off=51.9u stop=52u

* supply and references
vsupply vdd_drive 0 {vdd}
rsupply vdd_drive vdd 1
vreset_level vrst_drive 0 1.0
rreset_level vrst_drive vrst 1k
vthreshold vth_drive 0 0.9
rthreshold vth_drive vth 1k

* controls, 1 ns edges behind 2 kOhm
vrow_reset row_reset_drive 0 pwl(0 {vdd} {release1} {vdd} {release1+1n} 0 {reset2} 0 {reset2+1n} {vdd} {release2} {vdd} {release2+1n} 0)
rrow_reset row_reset_drive row_reset 2k
vselect select_drive 0 pwl(0 0 {select_on} 0 {select_on+1n} {vdd})
rselect select_drive select 2k
vbias_on bias_on_drive 0 pwl(0 0 {reset2} 0 {reset2+1n} {vdd} {bias_off} {vdd} {bias_off+1n} 0)
rbias_on bias_on_drive bias_on 2k
vsleep sleep_drive 0 {vdd}
rsleep sleep_drive sleep 2k
* The train skips one slot, which pair 2 takes for its signal sample, because a second
* hold on the column in the same window slowed that sample and broke the gain at slow.
vsample_signal1_early sample_signal1_early 0 pulse(0 {vdd} {sample_start} 1n 1n {sample_width-1n} {sample_period} {skip_slot})
vsample_signal1_late sample_signal1_drive sample_signal1_early pulse(0 {vdd} {signal_sample_on+sample_period} 1n 1n
+ {sample_width-1n} {sample_period} {sample_count-skip_slot-1})
rsample_signal1 sample_signal1_drive sample_signal1 2k
vsample_signal2 sample_signal2_drive 0 pwl(0 0 {signal_sample_on} 0 {signal_sample_on+1n} {vdd} {signal_sample_off} {vdd} {signal_sample_off+1n} 0)
rsample_signal2 sample_signal2_drive sample_signal2 2k
vsample_reset2 sample_reset2_drive 0 pwl(0 0 {reset_sample_on} 0 {reset_sample_on+1n} {vdd} {reset_sample_off} {vdd} {reset_sample_off+1n} 0)
rsample_reset2 sample_reset2_drive sample_reset2 2k
vclear clear_drive 0 pwl(0 0 {clear_on} 0 {clear_on+1n} {vdd} {clear_off} {vdd} {clear_off+1n} 0)
rclear clear_drive clear 2k
vread2 read2_drive 0 pwl(0 0 {read_on} 0 {read_on+1n} {vdd} {read_off} {vdd} {read_off+1n} 0)
rread2 read2_drive read2 2k
vlow low 0 0

* pixel, its photodiode and the light
xphotodiode sense 0 photodiode iph1=0 iph2=0 tstep=1
ilight sense 0 pwl(0 0 {light_on1} 0 {light_on1+1n} {light_capacitance} {light_off1} {light_capacitance}
+ {light_off1+1n} 0 {light_on2} 0 {light_on2+1n} {light_readout})
xpixel vdd 0 vrst vth sense column row_reset low sleep low low low low low low low select e1 e2 e3 e4 e5 pixel
ce1 e1 0 5f
ce2 e2 0 5f
ce3 e3 0 5f
ce4 e4 0 5f
ce5 e5 0 5f

* readout, loaded as in the column
xbias vdd 0 bias_on column column_bias
xhold vdd 0 column sample_signal1 sample_signal2 low low low sample_reset2 low low
+ low read2 low low clear vsig vrst_out sample_hold
cwire_column column 0 40f
cload_signal vsig 0 50f
cload_reset vrst_out 0 50f

.save v(sense) v(xhold.signal1) v(xhold.signal2) v(xhold.reset2) v(vsig) v(vrst_out)

* Gmin stepping needs more than the default 100 iterations with gmin at 1e-15.
.options itl1=300

.csparam value_light_capacitance={light_capacitance}
.csparam value_light_readout={light_readout}
.csparam value_release1={release1}
.csparam value_light_on1={light_on1}
.csparam value_light_off1={light_off1}
.csparam value_release2={release2}
.csparam value_select_on={select_on}
.csparam value_reset_sample_off={reset_sample_off}
.csparam value_light_on2={light_on2}
.csparam value_sample_start={sample_start}
.csparam value_sample_period={sample_period}
.csparam value_sample_width={sample_width}
.csparam value_sample_count={sample_count}
.csparam value_skip_slot={skip_slot}
.csparam value_signal_sample_off={signal_sample_off}
.csparam value_clear_on={clear_on}
.csparam value_read_off={read_off}
.csparam value_stop={stop}

.control
tran 10n $&value_stop 0 100n uic
rusage time
set wr_singlescale
set wr_vecnames
wrdata model_pixel_waves.txt v(sense) v(xhold.signal1) v(xhold.signal2) v(xhold.reset2) v(vsig) v(vrst_out)
echo "light_capacitance $&value_light_capacitance" > model_pixel_values.txt
echo "light_readout $&value_light_readout" >> model_pixel_values.txt
echo "release1 $&value_release1" >> model_pixel_values.txt
echo "light_on1 $&value_light_on1" >> model_pixel_values.txt
echo "light_off1 $&value_light_off1" >> model_pixel_values.txt
echo "release2 $&value_release2" >> model_pixel_values.txt
echo "select_on $&value_select_on" >> model_pixel_values.txt
echo "reset_sample_off $&value_reset_sample_off" >> model_pixel_values.txt
echo "light_on2 $&value_light_on2" >> model_pixel_values.txt
echo "sample_start $&value_sample_start" >> model_pixel_values.txt
echo "sample_period $&value_sample_period" >> model_pixel_values.txt
echo "sample_width $&value_sample_width" >> model_pixel_values.txt
echo "sample_count $&value_sample_count" >> model_pixel_values.txt
echo "skip_slot $&value_skip_slot" >> model_pixel_values.txt
echo "signal_sample_off $&value_signal_sample_off" >> model_pixel_values.txt
echo "clear_on $&value_clear_on" >> model_pixel_values.txt
echo "read_off $&value_read_off" >> model_pixel_values.txt
.endc
.end

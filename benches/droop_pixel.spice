* dark pixel for the droop benches, after the frame timing
.include benches/photodiode.spice

* supply and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vreset_level vrst_source 0 1.0
rreset_level vrst_source vrst 1k
* vth sits 100 mV below vrst, so a dark pixel never trips a check
.param vth_level=0.9
vthreshold vth_source 0 {vth_level}
rthreshold vth_source vth 1k

* pixel 1, dark
xpixel vdd 0 vrst vth sense column row_reset1 cond_reset sleep strobe update
+ write1 write2 write3 write4 write5 select1 e1 e2 e3 e4 e5 pixel
xphotodiode sense 0 photodiode iph1=0 iph2=0

* column load
xbias vdd 0 bias_on column column_bias
xhold vdd 0 column sample_signal1 sample_signal2 sample_signal3 sample_signal4
+ sample_reset1 sample_reset2 sample_reset3 sample_reset4
+ read1 read2 read3 read4 clear vsig vrst_out sample_hold
cwire_column column 0 40f
cload_vsig vsig 0 50f
cload_vrst_out vrst_out 0 50f

* Runs with the project's gmin = 1e-15. The default 1e-12 sits across the
* photodiode and adds picoamps of leakage that no real junction has.
.save v(sense) v(e1) v(e2) v(e3) v(e4) v(e5)
* Skip the operating point, which fails at gmin = 1e-15 with the latches
* undecided. The frame reset sets the pixel up long before the window opens.
.tran 10n {frame1_select_on1 + 100n} 0 50n uic

* the window opens 0.2 us after row_reset ends the frame reset and closes at select-on
.csparam window_open={frame1_start + 300n}
.csparam window_close={frame1_select_on1}

.control
run
rusage time
meas tran sense_open find v(sense) at=$&window_open
meas tran sense_close find v(sense) at=$&window_close
let droop_mv = abs(sense_open - sense_close) * 1000
meas tran e1_close find v(e1) at=$&window_close
meas tran e2_close find v(e2) at=$&window_close
meas tran e3_close find v(e3) at=$&window_close
meas tran e4_close find v(e4) at=$&window_close
meas tran e5_close find v(e5) at=$&window_close
let resets = (e1_close gt 0.5) + (e2_close gt 0.5) + (e3_close gt 0.5) + (e4_close gt 0.5) + (e5_close gt 0.5)
if resets eq 0
  echo "droop_mv = $&droop_mv"
else
  echo "droop: the dark pixel was reset at a check, so its droop is not measured"
end
.endc

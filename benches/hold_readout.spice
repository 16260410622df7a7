* sample_hold readout frame at the timing table's times, shared by hold_droop and read_memory
* Bench time is the table's time less 63.5 us, and the frame repeats every 9.5 us. The
* first two frames hold the levels signal_a1 ... reset_a4 and the third signal_b1 ...
* reset_b4, which the including deck sets with the dark level and the stop time.

.param frame=9.5u origin=63.5u
.param select_signal1={63.8u-origin} select_signal2={64.1u-origin} select_signal3={64.4u-origin} select_signal4={64.7u-origin}
.param select_reset1={65.7u-origin} select_reset2={66.5u-origin} select_reset3={67.3u-origin} select_reset4={68.1u-origin}
.param signal_on1={63.8u-origin} signal_on2={64.1u-origin} signal_on3={64.4u-origin} signal_on4={64.7u-origin}
.param reset_on1={65.7u-origin} reset_on2={66.5u-origin} reset_on3={67.3u-origin} reset_on4={68.1u-origin}
.param signal_width=200n reset_width=300n bias_off={68.5u-origin} idle={vdd-0.45}
.param clear_on1={68.5u-origin} read_on1={68.7u-origin} clear_width=100n read_width=800n slot=1u

* Column, a 2 kOhm-fed source that follows the selected pixel. Outside bias_on the
* column's keeper holds it about one threshold below vdd.
vcolumn column_drive 0 pwl(0 {idle}
+ {select_signal1} {idle} {select_signal1+1n} {signal_a1}
+ {select_signal2} {signal_a1} {select_signal2+1n} {signal_a2}
+ {select_signal3} {signal_a2} {select_signal3+1n} {signal_a3}
+ {select_signal4} {signal_a3} {select_signal4+1n} {signal_a4}
+ {select_reset1} {signal_a4} {select_reset1+1n} {reset_a1}
+ {select_reset2} {reset_a1} {select_reset2+1n} {reset_a2}
+ {select_reset3} {reset_a2} {select_reset3+1n} {reset_a3}
+ {select_reset4} {reset_a3} {select_reset4+1n} {reset_a4}
+ {bias_off} {reset_a4} {bias_off+1n} {idle}
+ {frame+select_signal1} {idle} {frame+select_signal1+1n} {signal_a1}
+ {frame+select_signal2} {signal_a1} {frame+select_signal2+1n} {signal_a2}
+ {frame+select_signal3} {signal_a2} {frame+select_signal3+1n} {signal_a3}
+ {frame+select_signal4} {signal_a3} {frame+select_signal4+1n} {signal_a4}
+ {frame+select_reset1} {signal_a4} {frame+select_reset1+1n} {reset_a1}
+ {frame+select_reset2} {reset_a1} {frame+select_reset2+1n} {reset_a2}
+ {frame+select_reset3} {reset_a2} {frame+select_reset3+1n} {reset_a3}
+ {frame+select_reset4} {reset_a3} {frame+select_reset4+1n} {reset_a4}
+ {frame+bias_off} {reset_a4} {frame+bias_off+1n} {idle}
+ {2*frame+select_signal1} {idle} {2*frame+select_signal1+1n} {signal_b1}
+ {2*frame+select_signal2} {signal_b1} {2*frame+select_signal2+1n} {signal_b2}
+ {2*frame+select_signal3} {signal_b2} {2*frame+select_signal3+1n} {signal_b3}
+ {2*frame+select_signal4} {signal_b3} {2*frame+select_signal4+1n} {signal_b4}
+ {2*frame+select_reset1} {signal_b4} {2*frame+select_reset1+1n} {reset_b1}
+ {2*frame+select_reset2} {reset_b1} {2*frame+select_reset2+1n} {reset_b2}
+ {2*frame+select_reset3} {reset_b2} {2*frame+select_reset3+1n} {reset_b3}
+ {2*frame+select_reset4} {reset_b3} {2*frame+select_reset4+1n} {reset_b4}
+ {2*frame+bias_off} {reset_b4} {2*frame+bias_off+1n} {idle})
rcolumn column_drive column 2k
cwire_column column 0 40f

* controls, 1 ns edges behind 2 kOhm, one pulse a frame
vsample_signal1 sample_signal1_drive 0 pulse(0 {vdd} {signal_on1} 1n 1n {signal_width-1n} {frame})
rsample_signal1 sample_signal1_drive sample_signal1 2k
vsample_signal2 sample_signal2_drive 0 pulse(0 {vdd} {signal_on2} 1n 1n {signal_width-1n} {frame})
rsample_signal2 sample_signal2_drive sample_signal2 2k
vsample_signal3 sample_signal3_drive 0 pulse(0 {vdd} {signal_on3} 1n 1n {signal_width-1n} {frame})
rsample_signal3 sample_signal3_drive sample_signal3 2k
vsample_signal4 sample_signal4_drive 0 pulse(0 {vdd} {signal_on4} 1n 1n {signal_width-1n} {frame})
rsample_signal4 sample_signal4_drive sample_signal4 2k
vsample_reset1 sample_reset1_drive 0 pulse(0 {vdd} {reset_on1} 1n 1n {reset_width-1n} {frame})
rsample_reset1 sample_reset1_drive sample_reset1 2k
vsample_reset2 sample_reset2_drive 0 pulse(0 {vdd} {reset_on2} 1n 1n {reset_width-1n} {frame})
rsample_reset2 sample_reset2_drive sample_reset2 2k
vsample_reset3 sample_reset3_drive 0 pulse(0 {vdd} {reset_on3} 1n 1n {reset_width-1n} {frame})
rsample_reset3 sample_reset3_drive sample_reset3 2k
vsample_reset4 sample_reset4_drive 0 pulse(0 {vdd} {reset_on4} 1n 1n {reset_width-1n} {frame})
rsample_reset4 sample_reset4_drive sample_reset4 2k
* the four clear pulses of a frame, as four sources in series
vclear1 clear_drive1 0 pulse(0 {vdd} {clear_on1} 1n 1n {clear_width-1n} {frame})
vclear2 clear_drive2 clear_drive1 pulse(0 {vdd} {clear_on1+slot} 1n 1n {clear_width-1n} {frame})
vclear3 clear_drive3 clear_drive2 pulse(0 {vdd} {clear_on1+2*slot} 1n 1n {clear_width-1n} {frame})
vclear4 clear_drive clear_drive3 pulse(0 {vdd} {clear_on1+3*slot} 1n 1n {clear_width-1n} {frame})
rclear clear_drive clear 2k
vread1 read1_drive 0 pulse(0 {vdd} {read_on1} 1n 1n {read_width-1n} {frame})
rread1 read1_drive read1 2k
vread2 read2_drive 0 pulse(0 {vdd} {read_on1+slot} 1n 1n {read_width-1n} {frame})
rread2 read2_drive read2 2k
vread3 read3_drive 0 pulse(0 {vdd} {read_on1+2*slot} 1n 1n {read_width-1n} {frame})
rread3 read3_drive read3 2k
vread4 read4_drive 0 pulse(0 {vdd} {read_on1+3*slot} 1n 1n {read_width-1n} {frame})
rread4 read4_drive read4 2k

* block under test and the converter's inputs
vsupply vdd 0 {vdd}
xhold vdd 0 column sample_signal1 sample_signal2 sample_signal3 sample_signal4
+ sample_reset1 sample_reset2 sample_reset3 sample_reset4 read1 read2 read3 read4 clear vsig vrst_out sample_hold
cload_signal vsig 0 50f
cload_reset vrst_out 0 50f

* Every hold and output floats behind off switches at the operating point, so they
* start at the dark level.
.ic v(xhold.signal1)={dark} v(xhold.signal2)={dark} v(xhold.signal3)={dark} v(xhold.signal4)={dark}
.ic v(xhold.reset1)={dark} v(xhold.reset2)={dark} v(xhold.reset3)={dark} v(xhold.reset4)={dark}
.ic v(vsig)={dark} v(vrst_out)={dark}

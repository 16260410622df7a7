* Column control lines from the RTL sequencer through d_cosim
* The including deck sets .param checks5_frame1 and checks5_frame2 (0 or 1). They choose
* the mode that the sequencer takes at each start and the table whose edges are the run's
* breakpoints: 0 0 three checks, 1 1 five checks, 1 0 five then three checks. It also sets
* cosim_max_step, the run's largest time step.

* largest time step and output delay
* d_cosim holds every output change for one largest step and 10 ns more, so that no change
* arrives inside a step and cuts it short (failure note "Co-simulated recon voided by time
* reversals"). The sequencer is built with the same delay, and its clock rises that much
* ahead of each mark of the timing table.
.param sequencer_output_delay={cosim_max_step+10n}
.csparam sequencer_output_delay_ns={nint(sequencer_output_delay*1e9)}

* frames of the timing table
* The sequencer raises the frame reset one clock after the edge that takes start, so
* start is taken one clock and one output delay before each frame reset. The run checks
* every line's first edge against the table.
.param frame_period=76u
.param frame1_start=2u frame2_start={frame1_start+frame_period}
.param timing_end={frame2_start+73.5u}
.param sequencer_clock=100n
.param start1={frame1_start-1u-sequencer_clock-sequencer_output_delay}
.param start2={frame2_start-1u-sequencer_clock-sequencer_output_delay}
.param checks5_change={frame1_start+30u}
* rst_n is released 0.5 us into the run, or 200 ns before the first start when a long
* output delay puts that start earlier. A start taken in reset gives no frame at all.
.param sequencer_reset_end={min(frame1_start-1.5u, start1-200n)}

* mode of each frame, which must have a generated table
.csparam sequencer_checks5_first={checks5_frame1}
.csparam sequencer_checks5_second={checks5_frame2}
.control
setplot const
let checks5_first = sequencer_checks5_first
let checks5_second = sequencer_checks5_second
if (checks5_first ne 0 and checks5_first ne 1) or (checks5_second ne 0 and checks5_second ne 1)
  echo "sequencer_cosim: checks5_frame1 and checks5_frame2 must be 0 or 1"
  quit 1
end
if checks5_first eq 0 and checks5_second eq 1
  echo "sequencer_cosim: no generated timing table has a three-check frame before a five-check frame"
  quit 1
end
.endc

* sequencer for d_cosim, built in the run's own folder with the deck's output delay
.control
shell iverilog -g2012 -o cosim_top.vvp -s cosim_top -P cosim_top.OUTPUT_DELAY_NS=$&sequencer_output_delay_ns $ROOT/rtl/sequencer.sv $ROOT/benches/cosim_top.sv
.endc

* table edges as breakpoints
* A d_cosim output change is an event, and only the end of a bridge's ramp is a
* breakpoint. Without a breakpoint where a line starts to move, four runs stopped with
* 'timestep too small' on a strobe edge. The table's own sources are placed in a
* subcircuit of their own, tied to nothing, so that every table edge is a breakpoint,
* and their .params stay inside it.
.subckt timing_three
.include benches/frame_timing.spice
.ends timing_three
.subckt timing_five
.include benches/frame_timing_five.spice
.ends timing_five
.subckt timing_mode_change
.include benches/frame_timing_mode_change.spice
.ends timing_mode_change

* Icarus can run one simulation in a process, so the d_cosim instance is placed in
* the final run alone. The trim's runs end before the first frame reset, where the
* sequencer idles, and see its idle levels from plain sources instead.
.if (trim_mode == 0)

* rst_n and start, each start high across one clock edge
vsequencer_reset rst_n_level 0 pwl(0 0 {sequencer_reset_end} 0 {sequencer_reset_end+1n} {vdd})
vsequencer_start start_level 0 pwl(0 0 {start1-50n} 0 {start1-49n} {vdd} {start1+50n} {vdd} {start1+51n} 0
+ {start2-50n} 0 {start2-49n} {vdd} {start2+50n} {vdd} {start2+51n} 0)

* Mode. checks5 moves to the second frame's level inside frame 1, so that a mode change
* is requested while a frame runs and must wait for the next start.
vsequencer_mode checks5_level 0 pwl(0 {checks5_frame1*vdd} {checks5_change} {checks5_frame1*vdd}
+ {checks5_change+1n} {checks5_frame2*vdd})
asequencer_inputs [rst_n_level start_level checks5_level] [rst_n start checks5] sequencer_input
.model sequencer_input adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}

* benches/cosim_top.sv lists the lines in this order
asequencer [rst_n start checks5]
+ [sleep_bit strobe_bit update_bit write1_bit write2_bit write3_bit write4_bit write5_bit
+ cond_reset_bit
+ row_reset1_bit row_reset2_bit row_reset3_bit row_reset4_bit
+ select1_bit select2_bit select3_bit select4_bit bias_on_bit
+ sample_signal1_bit sample_signal2_bit sample_signal3_bit sample_signal4_bit
+ sample_reset1_bit sample_reset2_bit sample_reset3_bit sample_reset4_bit
+ clear_bit read1_bit read2_bit read3_bit read4_bit valid_bit] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["cosim_top.vvp"] delay={sequencer_output_delay}

* edges of the timing table as breakpoints
.if (checks5_frame1 == 0 && checks5_frame2 == 0)
xtiming_breakpoints timing_three
.elseif (checks5_frame1 == 1 && checks5_frame2 == 1)
xtiming_breakpoints timing_five
.else
xtiming_breakpoints timing_mode_change
.endif

* one bridge a line, swinging rail to rail with 1 ns edges
.model line_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
abridge_sleep [sleep_bit] [sleep_drive] line_bridge
abridge_strobe [strobe_bit] [strobe_drive] line_bridge
abridge_update [update_bit] [update_drive] line_bridge
abridge_write1 [write1_bit] [write1_drive] line_bridge
abridge_write2 [write2_bit] [write2_drive] line_bridge
abridge_write3 [write3_bit] [write3_drive] line_bridge
abridge_write4 [write4_bit] [write4_drive] line_bridge
abridge_write5 [write5_bit] [write5_drive] line_bridge
abridge_cond_reset [cond_reset_bit] [cond_reset_drive] line_bridge
abridge_row_reset1 [row_reset1_bit] [row_reset1_drive] line_bridge
abridge_row_reset2 [row_reset2_bit] [row_reset2_drive] line_bridge
abridge_row_reset3 [row_reset3_bit] [row_reset3_drive] line_bridge
abridge_row_reset4 [row_reset4_bit] [row_reset4_drive] line_bridge
abridge_select1 [select1_bit] [select1_drive] line_bridge
abridge_select2 [select2_bit] [select2_drive] line_bridge
abridge_select3 [select3_bit] [select3_drive] line_bridge
abridge_select4 [select4_bit] [select4_drive] line_bridge
abridge_bias_on [bias_on_bit] [bias_on_drive] line_bridge
abridge_sample_signal1 [sample_signal1_bit] [sample_signal1_drive] line_bridge
abridge_sample_signal2 [sample_signal2_bit] [sample_signal2_drive] line_bridge
abridge_sample_signal3 [sample_signal3_bit] [sample_signal3_drive] line_bridge
abridge_sample_signal4 [sample_signal4_bit] [sample_signal4_drive] line_bridge
abridge_sample_reset1 [sample_reset1_bit] [sample_reset1_drive] line_bridge
abridge_sample_reset2 [sample_reset2_bit] [sample_reset2_drive] line_bridge
abridge_sample_reset3 [sample_reset3_bit] [sample_reset3_drive] line_bridge
abridge_sample_reset4 [sample_reset4_bit] [sample_reset4_drive] line_bridge
abridge_clear [clear_bit] [clear_drive] line_bridge
abridge_read1 [read1_bit] [read1_drive] line_bridge
abridge_read2 [read2_bit] [read2_drive] line_bridge
abridge_read3 [read3_bit] [read3_drive] line_bridge
abridge_read4 [read4_bit] [read4_drive] line_bridge

.else

* idle levels for the trim
vidle_sleep sleep_drive 0 {vdd}
vidle_strobe strobe_drive 0 0
vidle_update update_drive 0 0
vidle_write1 write1_drive 0 0
vidle_write2 write2_drive 0 0
vidle_write3 write3_drive 0 0
vidle_write4 write4_drive 0 0
vidle_write5 write5_drive 0 0
vidle_cond_reset cond_reset_drive 0 0
vidle_row_reset1 row_reset1_drive 0 0
vidle_row_reset2 row_reset2_drive 0 0
vidle_row_reset3 row_reset3_drive 0 0
vidle_row_reset4 row_reset4_drive 0 0
vidle_select1 select1_drive 0 0
vidle_select2 select2_drive 0 0
vidle_select3 select3_drive 0 0
vidle_select4 select4_drive 0 0
vidle_bias_on bias_on_drive 0 0
vidle_sample_signal1 sample_signal1_drive 0 0
vidle_sample_signal2 sample_signal2_drive 0 0
vidle_sample_signal3 sample_signal3_drive 0 0
vidle_sample_signal4 sample_signal4_drive 0 0
vidle_sample_reset1 sample_reset1_drive 0 0
vidle_sample_reset2 sample_reset2_drive 0 0
vidle_sample_reset3 sample_reset3_drive 0 0
vidle_sample_reset4 sample_reset4_drive 0 0
vidle_clear clear_drive 0 0
vidle_read1 read1_drive 0 0
vidle_read2 read2_drive 0 0
vidle_read3 read3_drive 0 0
vidle_read4 read4_drive 0 0

.endif

* 2 kOhm into the column
* recon takes each line's current from this resistor. A zero-volt probe between a bridge
* and its resistor took about 18 times the Newton iterations of the PWL run at fast.
rsleep sleep_drive sleep 2k
rstrobe strobe_drive strobe 2k
rupdate update_drive update 2k
rwrite1 write1_drive write1 2k
rwrite2 write2_drive write2 2k
rwrite3 write3_drive write3 2k
rwrite4 write4_drive write4 2k
rwrite5 write5_drive write5 2k
rcond_reset cond_reset_drive cond_reset 2k
rrow_reset1 row_reset1_drive row_reset1 2k
rrow_reset2 row_reset2_drive row_reset2 2k
rrow_reset3 row_reset3_drive row_reset3 2k
rrow_reset4 row_reset4_drive row_reset4 2k
rselect1 select1_drive select1 2k
rselect2 select2_drive select2 2k
rselect3 select3_drive select3 2k
rselect4 select4_drive select4 2k
rbias_on bias_on_drive bias_on 2k
rsample_signal1 sample_signal1_drive sample_signal1 2k
rsample_signal2 sample_signal2_drive sample_signal2 2k
rsample_signal3 sample_signal3_drive sample_signal3 2k
rsample_signal4 sample_signal4_drive sample_signal4 2k
rsample_reset1 sample_reset1_drive sample_reset1 2k
rsample_reset2 sample_reset2_drive sample_reset2 2k
rsample_reset3 sample_reset3_drive sample_reset3 2k
rsample_reset4 sample_reset4_drive sample_reset4 2k
rclear clear_drive clear 2k
rread1 read1_drive read1 2k
rread2 read2_drive read2 2k
rread3 read3_drive read3 2k
rread4 read4_drive read4 2k

* tidal-snap column: four pixels, bias, sample-and-hold

.subckt column vdd vss vrst vth sense1 sense2 sense3 sense4
+ cond_reset sleep strobe update write1 write2 write3 write4 write5
+ row_reset1 row_reset2 row_reset3 row_reset4 select1 select2 select3 select4
+ bias_on sample_signal1 sample_signal2 sample_signal3 sample_signal4
+ sample_reset1 sample_reset2 sample_reset3 sample_reset4
+ read1 read2 read3 read4 clear vsig vrst_out
+ e1_p1 e2_p1 e3_p1 e4_p1 e5_p1 e1_p2 e2_p2 e3_p2 e4_p2 e5_p2
+ e1_p3 e2_p3 e3_p3 e4_p3 e5_p3 e1_p4 e2_p4 e3_p4 e4_p4 e5_p4

* pixels
xpixel1 vdd vss vrst vth sense1 column row_reset1 cond_reset sleep strobe update
+ write1 write2 write3 write4 write5 select1 e1_p1 e2_p1 e3_p1 e4_p1 e5_p1 pixel
xpixel2 vdd vss vrst vth sense2 column row_reset2 cond_reset sleep strobe update
+ write1 write2 write3 write4 write5 select2 e1_p2 e2_p2 e3_p2 e4_p2 e5_p2 pixel
xpixel3 vdd vss vrst vth sense3 column row_reset3 cond_reset sleep strobe update
+ write1 write2 write3 write4 write5 select3 e1_p3 e2_p3 e3_p3 e4_p3 e5_p3 pixel
xpixel4 vdd vss vrst vth sense4 column row_reset4 cond_reset sleep strobe update
+ write1 write2 write3 write4 write5 select4 e1_p4 e2_p4 e3_p4 e4_p4 e5_p4 pixel

* readout
xbias vdd vss bias_on column column_bias
xhold vdd vss column sample_signal1 sample_signal2 sample_signal3 sample_signal4
+ sample_reset1 sample_reset2 sample_reset3 sample_reset4
+ read1 read2 read3 read4 clear vsig vrst_out sample_hold

* vth decoupling
* About 490 fF holds vth within a few mV while four comparators kick it at once.
xvth_decoupling vth vss cap_cmim w=18u l=18u

* estimated wire loads
* Four drawn pixels of 41.8 x 69.3 um make a column of about 280 um, with the drawn
* column_bias and sample_hold below it. At about 0.15 fF/um, lines that run the whole
* column carry 40 fF and row lines, which cross one pixel, 6 fF. Each block's own wiring
* is in its extraction, and these loads stay estimates until the column is assembled.
cwire_column column vss 40f
cwire_vth vth vss 40f
cwire_vrst vrst vss 40f
cwire_cond_reset cond_reset vss 40f
cwire_sleep sleep vss 40f
cwire_strobe strobe vss 40f
cwire_update update vss 40f
cwire_write1 write1 vss 40f
cwire_write2 write2 vss 40f
cwire_write3 write3 vss 40f
cwire_write4 write4 vss 40f
cwire_write5 write5 vss 40f
cwire_row_reset1 row_reset1 vss 6f
cwire_row_reset2 row_reset2 vss 6f
cwire_row_reset3 row_reset3 vss 6f
cwire_row_reset4 row_reset4 vss 6f
cwire_select1 select1 vss 6f
cwire_select2 select2 vss 6f
cwire_select3 select3 vss 6f
cwire_select4 select4 vss 6f
.ends column

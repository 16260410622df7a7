* Snapshot sample-and-hold, four signal and four reset samples

.subckt sample_hold vdd vss column sample_signal1 sample_signal2 sample_signal3 sample_signal4
+ sample_reset1 sample_reset2 sample_reset3 sample_reset4 read1 read2 read3 read4 clear vsig vrst_out

* pixel 1
xhold_signal1 signal1 vss cap_cmim w=12.5u l=12.5u ; 234 fF, kT/C of two holds stays under 0.25 mV at fast
xhold_reset1 reset1 vss cap_cmim w=12.5u l=12.5u ; same as the signal hold
xsample_signal1 column sample_signal1 signal1 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; L 0.5 lowers the threshold enough for triode at slow, 21 kOhm
xsample_reset1 column sample_reset1 reset1 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; same as xsample_signal so injection cancels
xread_signal1 signal1 read1 vsig vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; small, settles 50 fF in a few ns
xread_reset1 reset1 read1 vrst_out vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; same as xread_signal

* pixel 2
xhold_signal2 signal2 vss cap_cmim w=12.5u l=12.5u ; as pixel 1
xhold_reset2 reset2 vss cap_cmim w=12.5u l=12.5u ; as pixel 1
xsample_signal2 column sample_signal2 signal2 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; as pixel 1
xsample_reset2 column sample_reset2 reset2 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; as pixel 1
xread_signal2 signal2 read2 vsig vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; as pixel 1
xread_reset2 reset2 read2 vrst_out vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; as pixel 1

* pixel 3
xhold_signal3 signal3 vss cap_cmim w=12.5u l=12.5u ; as pixel 1
xhold_reset3 reset3 vss cap_cmim w=12.5u l=12.5u ; as pixel 1
xsample_signal3 column sample_signal3 signal3 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; as pixel 1
xsample_reset3 column sample_reset3 reset3 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; as pixel 1
xread_signal3 signal3 read3 vsig vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; as pixel 1
xread_reset3 reset3 read3 vrst_out vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; as pixel 1

* pixel 4
xhold_signal4 signal4 vss cap_cmim w=12.5u l=12.5u ; as pixel 1
xhold_reset4 reset4 vss cap_cmim w=12.5u l=12.5u ; as pixel 1
xsample_signal4 column sample_signal4 signal4 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; as pixel 1
xsample_reset4 column sample_reset4 reset4 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; as pixel 1
xread_signal4 signal4 read4 vsig vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; as pixel 1
xread_reset4 reset4 read4 vrst_out vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; as pixel 1

* output clear
xclear vsig clear vrst_out vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; symmetric between the outputs

.ends sample_hold

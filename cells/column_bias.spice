* Column current sink, on while bias_on is high

.subckt column_bias vdd vss bias_on column

* bias_on inverse
xinv_p bias_off bias_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; minimum, drives only small off-state gates
xinv_n bias_off bias_on vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; minimum, leaks while the column idles

* reference branch
xswitch switched bias_off vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; a few mV across it at 1 uA
xref switched reference vss rhigh w=0.5u l=20u b=9 ; about 600 kOhm, 0.8 uA at slow
xdiode reference reference diode_foot vss sg13_lv_nmos w=8u l=8u ng=1 m=1 ; long for output resistance, W/L 1 keeps Vdsat near 0.1 V at slow
xdiode_enable diode_foot bias_on vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; copy of xsink_enable so the mirror sees equal feet

* mirror output
xsink column reference sink_foot vss sg13_lv_nmos w=8u l=8u ng=1 m=1 ; matches xdiode
xsink_enable sink_foot bias_on vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; short and wide, a few mV at 1 uA

* off state
xpulldown reference bias_off vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; grounds the mirror gate so the sink is really off

* idle column keeper
* With the sink and every row select off the column would leak to ground, and
* the sampling switches would then drain the held samples during the output
* slots. The keeper holds the idle column about one threshold below vdd.
xkeeper vdd bias_off column vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; minimum, it only has to beat leakage

.ends column_bias

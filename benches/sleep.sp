pixel sleep current with the exponent latch holding 000000 and then 111111
.include benches/photodiode.spice

* The sense node moves on pA and fC. With the default abstol and chgtol the photodiode
* junction stalled the time step in some runs.
.option abstol=1e-15 chgtol=1e-16

* supplies and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vground vss 0 0
vreset_source vrst_source 0 1.0
rreset vrst_source vrst 1k
vth_source vth_source 0 0.93
rth vth_source vth 1k

* Frame reset from the start, then a check on the dark pixel clears F, which is copied
* into e1 to e5. Later row_reset sets F again and it is copied once more.
vrow row_source 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0 10.5u 0 10.501u {vdd} 10.6u {vdd} 10.601u 0)
vupdate update_source 0 pwl(0 0 1.1u 0 1.101u {vdd} 1.2u {vdd} 1.201u 0)
vwrite1 write1_source 0 pwl(0 0 1.5u 0 1.501u {vdd} 1.6u {vdd} 1.601u 0 10.8u 0 10.801u {vdd} 10.9u {vdd} 10.901u 0)
vwrite2 write2_source 0 pwl(0 0 1.7u 0 1.701u {vdd} 1.8u {vdd} 1.801u 0 11.0u 0 11.001u {vdd} 11.1u {vdd} 11.101u 0)
vwrite3 write3_source 0 pwl(0 0 1.9u 0 1.901u {vdd} 2.0u {vdd} 2.001u 0 11.2u 0 11.201u {vdd} 11.3u {vdd} 11.301u 0)
vwrite4 write4_source 0 pwl(0 0 2.1u 0 2.101u {vdd} 2.2u {vdd} 2.201u 0 11.4u 0 11.401u {vdd} 11.5u {vdd} 11.501u 0)
vwrite5 write5_source 0 pwl(0 0 2.3u 0 2.301u {vdd} 2.4u {vdd} 2.401u 0 11.6u 0 11.601u {vdd} 11.7u {vdd} 11.701u 0)
vsleep sleep_source 0 pwl(0 {vdd} 0.7u {vdd} 0.701u 0 1.4u 0 1.401u {vdd})
vstrobe strobe_source 0 pwl(0 0 1.0u 0 1.001u {vdd} 1.4u {vdd} 1.401u 0)
vcond cond_source 0 0
vselect select_source 0 0
rrow row_source row_reset 2k
rupdate update_source update 2k
rwrite1 write1_source write1 2k
rwrite2 write2_source write2 2k
rwrite3 write3_source write3 2k
rwrite4 write4_source write4 2k
rwrite5 write5_source write5 2k
rsleep sleep_source sleep 2k
rstrobe strobe_source strobe 2k
rcond cond_source cond_reset 2k
rselect select_source select 2k

* pixel, dark photodiode, the column sink's output stack (off) and the exponent loads
xdut vdd vss vrst vth sense column row_reset cond_reset sleep strobe update write1 write2 write3 write4 write5 select e1 e2 e3 e4 e5 pixel
xphoto sense vss photodiode iph1=0 iph2=0 tstep=1u
ccolumn column 0 100f
xsink column vss sink_foot vss sg13_lv_nmos w=8u l=8u
xsink_enable sink_foot vss vss vss sg13_lv_nmos w=2u l=0.13u
ce1 e1 0 5f
ce2 e2 0 5f
ce3 e3 0 5f
ce4 e4 0 5f
ce5 e5 0 5f

.save v(vdd) v(xdut.flag) v(e1) v(e2) v(e3) v(e4) v(e5) i(vsupply) i(vreset_source) i(vth_source) i(vrow) i(vupdate) i(vwrite1) i(vwrite2) i(vwrite3) i(vwrite4) i(vwrite5) i(vsleep) i(vstrobe) i(vcond) i(vselect)
.control
tran 20n 20u
rusage time

* every source's current, each averaged over the last microsecond of a state
let total = abs(i(vsupply)) + abs(i(vreset_source)) + abs(i(vth_source)) + abs(i(vrow)) + abs(i(vupdate)) + abs(i(vwrite1)) + abs(i(vwrite2)) + abs(i(vwrite3)) + abs(i(vwrite4)) + abs(i(vwrite5)) + abs(i(vsleep)) + abs(i(vstrobe)) + abs(i(vcond)) + abs(i(vselect))
meas tran current_zeros avg total from=9u to=10u
meas tran current_ones avg total from=19u to=20u
meas tran supply find v(vdd) at=10u
meas tran flag_zeros find v(xdut.flag) at=10u
meas tran e1_zeros find v(e1) at=10u
meas tran e2_zeros find v(e2) at=10u
meas tran e3_zeros find v(e3) at=10u
meas tran e4_zeros find v(e4) at=10u
meas tran e5_zeros find v(e5) at=10u
meas tran flag_ones find v(xdut.flag) at=20u
meas tran e1_ones find v(e1) at=20u
meas tran e2_ones find v(e2) at=20u
meas tran e3_ones find v(e3) at=20u
meas tran e4_ones find v(e4) at=20u
meas tran e5_ones find v(e5) at=20u

let low_limit = 0.1 * supply
let high_limit = 0.9 * supply
let zeros_ok = (flag_zeros lt low_limit) and (e1_zeros lt low_limit) and (e2_zeros lt low_limit) and (e3_zeros lt low_limit) and (e4_zeros lt low_limit) and (e5_zeros lt low_limit)
let ones_ok = (flag_ones gt high_limit) and (e1_ones gt high_limit) and (e2_ones gt high_limit) and (e3_ones gt high_limit) and (e4_ones gt high_limit) and (e5_ones gt high_limit)
let states_ok = zeros_ok and ones_ok
if states_ok
  let sleep_na = 1e9 * current_zeros
  if current_ones gt current_zeros
    let sleep_na = 1e9 * current_ones
  end
  let zeros_na = 1e9 * current_zeros
  let ones_na = 1e9 * current_ones
  echo "sleep_na = $&sleep_na"
  echo "sleep_zeros_na = $&zeros_na"
  echo "sleep_ones_na = $&ones_na"
else
  echo "latch did not hold the written states"
end
.endc
.end

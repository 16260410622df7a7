pixel sense-node shift across one check cycle with F = 0
.include benches/photodiode.spice

* The sense node moves on pA and fC. With the default abstol and chgtol the photodiode
* junction stalled the time step in some runs.
.option abstol=1e-15 chgtol=1e-16

.param drop=0
.param cycle=1

* supplies and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vground vss 0 0
vreset_source vrst_source 0 1.0
rreset vrst_source vrst 1k
vth_source vth_source 0 pwl(0 0.5 1.1u 0.5 1.101u 0.93)
rth vth_source vth 1k

* Frame reset from the start, then a check with vth pulled down to 0.5 V clears F at every
* level. The check at 2 us runs only when cycle is 1, so the run with cycle at 0 is the
* reference.
vrow row_source 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0)
vreset_n reset_n_source 0 pwl(0 0 0.5u 0 0.501u {vdd} 2.5u {vdd} 2.501u {vdd*(1-cycle)} 2.9u {vdd*(1-cycle)} 2.901u {vdd})
vupdate update_source 0 pwl(0 0 0.85u 0 0.851u {vdd} 0.95u {vdd} 0.951u 0 2.1u 0 2.101u {vdd*cycle} 2.2u {vdd*cycle} 2.201u 0)
vsleep sleep_source 0 pwl(0 {vdd} 0.65u {vdd} 0.651u 0 1u 0 1.001u {vdd} 1.7u {vdd} 1.701u {vdd*(1-cycle)} 2.4u {vdd*(1-cycle)} 2.401u {vdd})
vstrobe strobe_source 0 pwl(0 0 0.8u 0 0.801u {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd*cycle} 2.4u {vdd*cycle} 2.401u 0)
vwrite1 write1_source 0 pwl(0 0 2.2u 0 2.201u {vdd*cycle} 2.3u {vdd*cycle} 2.301u 0)
vcond cond_source 0 pwl(0 0 2.4u 0 2.401u {vdd*cycle} 3u {vdd*cycle} 3.001u 0)
rrow row_source row_reset 2k
rreset_n reset_n_source reset_n 2k
rupdate update_source update 2k
rsleep sleep_source sleep 2k
rstrobe strobe_source strobe 2k
rwrite1 write1_source write1 2k
rcond cond_source cond_reset 2k
rwrite2 write2 0 2k
rwrite3 write3 0 2k
rselect select 0 2k

* pixel, its photodiode (lit only until 1 us to set the level), the column's off sink
* and the exponent loads
xdut vdd vss vrst vth sense column reset_n row_reset cond_reset sleep strobe update write1 write2 write3 select e1 e2 e3 pixel
xphoto sense vss photodiode iph1={drop*22f/0.5u} iph2=0 tstep=1u
ccolumn column 0 100f
xsink column vss sink_foot vss sg13_lv_nmos w=8u l=8u
xsink_enable sink_foot vss vss vss sg13_lv_nmos w=2u l=0.13u
ce1 e1 0 5f
ce2 e2 0 5f
ce3 e3 0 5f

.save v(sense) v(vdd) v(xdut.flag)
.control
setplot const
let shift = 0
let valid = 0
let level = 0
while level < 2
  let drop_now = 0.25 * level
  alterparam drop = $&drop_now
  let change = 0
  let with_cycle = 1
  while with_cycle > -1
    alterparam cycle = $&with_cycle
    reset
    tran 10n 3.6u
    rusage time
    meas tran before find v(sense) at=1.5u
    meas tran after find v(sense) at=3.5u
    meas tran flag_level find v(xdut.flag) at=3.5u
    meas tran supply find v(vdd) at=3.5u
    set run_plot = $curplot
    setplot const
    let flag_now = {$run_plot}.flag_level
    let supply_now = {$run_plot}.supply
    if flag_now lt 0.1 * supply_now
      let valid = valid + 1
    end
    if with_cycle = 1
      let change = {$run_plot}.after - {$run_plot}.before
    else
      let change = change - ({$run_plot}.after - {$run_plot}.before)
    end
    destroy {$run_plot}
    let with_cycle = with_cycle - 1
  end
  if abs(change) gt shift
    let shift = abs(change)
  end
  echo "level $&level: shift $&change V"
  let level = level + 1
end

if valid = 4
  let shift_mv = 1000 * shift
  echo "shift_mv = $&shift_mv"
else
  echo "F did not stay at 0, so the shift was not measured"
end
.endc
.end

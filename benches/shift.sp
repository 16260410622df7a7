pixel sense-node shift across one check cycle
.include benches/photodiode.spice

* The sense node moves on pA and fC. With the default abstol and chgtol the photodiode
* junction stalled the time step in some runs.
.option abstol=1e-15 chgtol=1e-16

.param drop=0
.param cycle=1
.param clearing=0
.param bits45=0

* supplies and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vground vss 0 0
vreset_source vrst_source 0 1.0
rreset vrst_source vrst 1k
vth_source vth_source 0 pwl(0 0.5 1.1u 0.5 1.101u {0.93 - 0.43*clearing})
rth vth_source vth 1k

* Three kinds of cycle, each run with and without the check at 2 us (cycle 1 and 0).
* With clearing at 0, a first check with vth at 0.5 V clears F and write1 copies it
* into e1, so the cycle at 2 us runs with F = 0 and nothing in the latch moves. With
* clearing at 1, F stays set and e1 copies a 1, and the cycle then clears F in its
* update and flips e1 back to 0 in its write. vth stays at 0.5 V there, so the
* decision lets F clear at both sense levels. With bits45 at 1 as well, the cycle is
* the three-check mode's clearing cycle: e4 and e5 copy the set F first, and the cycle
* clears F and flips both bits to 0 in one write, with no conditional reset.
vrow row_source 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0)
vupdate update_source 0 pwl(0 0 0.85u 0 0.851u {vdd*(1-clearing)} 0.95u {vdd*(1-clearing)} 0.951u 0 2.1u 0 2.101u {vdd*cycle} 2.2u {vdd*cycle} 2.201u 0)
vsleep sleep_source 0 pwl(0 {vdd} 0.65u {vdd} 0.651u 0 1u 0 1.001u {vdd} 1.7u {vdd} 1.701u {vdd*(1-cycle)} 2.4u {vdd*(1-cycle)} 2.401u {vdd})
vstrobe strobe_source 0 pwl(0 0 0.8u 0 0.801u {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd*cycle} 2.4u {vdd*cycle} 2.401u 0)
vwrite1 write1_source 0 pwl(0 0 1.2u 0 1.201u {vdd} 1.3u {vdd} 1.301u 0 2.2u 0 2.201u {vdd*cycle*(1-bits45)} 2.3u {vdd*cycle*(1-bits45)} 2.301u 0)
vwrite4 write4_source 0 pwl(0 0 1.2u 0 1.201u {vdd*bits45} 1.3u {vdd*bits45} 1.301u 0 2.2u 0 2.201u {vdd*cycle*bits45} 2.3u {vdd*cycle*bits45} 2.301u 0)
vwrite5 write5_source 0 pwl(0 0 1.2u 0 1.201u {vdd*bits45} 1.3u {vdd*bits45} 1.301u 0 2.2u 0 2.201u {vdd*cycle*bits45} 2.3u {vdd*cycle*bits45} 2.301u 0)
vcond cond_source 0 pwl(0 0 2.4u 0 2.401u {vdd*cycle*(1-bits45)} 3u {vdd*cycle*(1-bits45)} 3.001u 0)
rrow row_source row_reset 2k
rupdate update_source update 2k
rsleep sleep_source sleep 2k
rstrobe strobe_source strobe 2k
rwrite1 write1_source write1 2k
rcond cond_source cond_reset 2k
rwrite2 write2 0 2k
rwrite3 write3 0 2k
rwrite4 write4_source write4 2k
rwrite5 write5_source write5 2k
rselect select 0 2k

* pixel, its photodiode (lit only until 1 us to set the level), the column's off sink
* and the exponent loads
xdut vdd vss vrst vth sense column row_reset cond_reset sleep strobe update write1 write2 write3 write4 write5 select e1 e2 e3 e4 e5 pixel
xphoto sense vss photodiode iph1={drop*22f/0.5u} iph2=0 tstep=1u
ccolumn column 0 100f
xsink column vss sink_foot vss sg13_lv_nmos w=8u l=8u
xsink_enable sink_foot vss vss vss sg13_lv_nmos w=2u l=0.13u
ce1 e1 0 5f
ce2 e2 0 5f
ce3 e3 0 5f
ce4 e4 0 5f
ce5 e5 0 5f

* The exponent latches have no reset, and at slow the operating point left all five
* at their metastable point, whose resolution stopped the time step at 53 ns. They
* start at 0 instead, which every kind of run writes over before it is measured.
.nodeset v(e1)=0 v(e2)=0 v(e3)=0 v(e4)=0 v(e5)=0

.save v(sense) v(vdd) v(xdut.flag) v(e1) v(e4) v(e5)
.control
setplot const
let shift = 0
let shift_held = 0
let shift_clearing = 0
let shift_clearing_cycle = 0
let valid = 0
let runs = 0
let kind = 0
while kind < 3
  let clearing_now = kind gt 0
  let bits45_now = kind gt 1
  alterparam clearing = $&clearing_now
  alterparam bits45 = $&bits45_now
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
      let runs = runs + 1
      meas tran before find v(sense) at=1.5u
      meas tran after find v(sense) at=3.5u
      meas tran flag_level find v(xdut.flag) at=3.5u
      meas tran bit_before find v(e1) at=1.5u
      meas tran bit_after find v(e1) at=3.5u
      meas tran e4_before find v(e4) at=1.5u
      meas tran e4_after find v(e4) at=3.5u
      meas tran e5_before find v(e5) at=1.5u
      meas tran e5_after find v(e5) at=3.5u
      meas tran supply find v(vdd) at=3.5u
      set run_plot = $curplot
      setplot const
      let low = 0.1 * {$run_plot}.supply
      let high = 0.9 * {$run_plot}.supply
      let flag_now = {$run_plot}.flag_level
      let bit_was = {$run_plot}.bit_before
      let bit_now = {$run_plot}.bit_after
      if kind = 2
        let bit_was = min({$run_plot}.e4_before, {$run_plot}.e5_before)
        let bit_now = max({$run_plot}.e4_after, {$run_plot}.e5_after)
        if with_cycle = 0
          let bit_now = min({$run_plot}.e4_after, {$run_plot}.e5_after)
        end
      end

      * F and e1 stay at 0 without clearing; with clearing the cycle takes both
      * from 1 to 0, and without the cycle a clearing run keeps them at 1. Kind 2
      * reads e4 and e5 in place of e1, the lower of the two where both must be high
      * and the higher where both must be low.
      let good = 0
      if kind = 0
        if flag_now lt low
          if bit_was lt low
            if bit_now lt low
              let good = 1
            end
          end
        end
      else
        if with_cycle = 1
          if flag_now lt low
            if bit_was gt high
              if bit_now lt low
                let good = 1
              end
            end
          end
        else
          if flag_now gt high
            if bit_now gt high
              let good = 1
            end
          end
        end
      end
      let valid = valid + good

      if with_cycle = 1
        let change = {$run_plot}.after - {$run_plot}.before
      else
        let change = change - ({$run_plot}.after - {$run_plot}.before)
      end
      destroy {$run_plot}
      let with_cycle = with_cycle - 1
    end
    if kind = 0
      if abs(change) gt shift_held
        let shift_held = abs(change)
      end
    end
    if kind = 1
      if abs(change) gt shift_clearing
        let shift_clearing = abs(change)
      end
    end
    if kind = 2
      if abs(change) gt shift_clearing_cycle
        let shift_clearing_cycle = abs(change)
      end
    end
    echo "kind $&kind level $&level: shift $&change V"
    let level = level + 1
  end
  let kind = kind + 1
end

if valid = runs
  let shift = shift_held
  if shift_clearing gt shift
    let shift = shift_clearing
  end
  if shift_clearing_cycle gt shift
    let shift = shift_clearing_cycle
  end
  let shift_mv = 1000 * shift
  let shift_held_mv = 1000 * shift_held
  let shift_clearing_mv = 1000 * shift_clearing
  let shift_clearing_cycle_mv = 1000 * shift_clearing_cycle
  echo "shift_held_mv = $&shift_held_mv"
  echo "shift_clearing_mv = $&shift_clearing_mv"
  echo "shift_clearing_cycle_mv = $&shift_clearing_cycle_mv"
  echo "shift_mv = $&shift_mv"
else
  echo "shift: $&valid of $&runs runs left F and the bits as the cycle intends, so no shift is measured"
end
.endc
.end

* control lines of a co-simulated recon run at the column

.csparam line_settle={frame1_start-1.4u}
.csparam line_half={vdd/2}

.control
* first edge, idle level and high level of every control line
* The high level is read 80 ns after a rising first edge, or 20 ns before the first
* edge of a line that idles high. Each result is cleared first, because a failed
* measure keeps the value of the line before.
* the main run's plot, because the recon measures leave a linearized one current
setplot $recon_plot
echo "line idle_v edge_s high_v" > cosim_lines.txt
foreach line cond_reset sleep strobe update write1 write2 write3 write4 write5 row_reset1 row_reset2 row_reset3 row_reset4 select1 select2 select3 select4 bias_on clear sample_signal1 sample_signal2 sample_signal3 sample_signal4 sample_reset1 sample_reset2 sample_reset3 sample_reset4 read1 read2 read3 read4
  let idle = -1
  let edge = -1
  let high = -1
  meas tran idle find v({$line}_drive) at=$&line_settle
  meas tran edge when v({$line}_drive)=$&line_half td=$&line_settle cross=1
  if idle > line_half
    let high_at = edge - 20e-9
  else
    let high_at = edge + 80e-9
  end
  meas tran high find v({$line}) at=$&high_at
  echo "$line $&idle $&edge $&high" >> cosim_lines.txt
end
.endc

tidal-snap read noise at the sense node
* ngspice has no periodic noise analysis, so this is an estimate from .noise.
* Each sample is taken as the integrated noise of its own on-state network.
* The delta reset starts a new reset, so the two reset samples are
* uncorrelated, and so are the signal and reset samples of the chain.
* The chain is integrated from 10 kHz because flicker noise below about
* 50 kHz cancels in the difference of two samples 1.7 to 3.5 us apart.
* The clear switch leaves kT/(25 fF) between the outputs, of which 18% reaches
* the output after the read; that is about 0.1 mV at the sense node and is
* left out.

.include benches/photodiode.spice

* supply and references
vsupply vdd_drive 0 {vdd}
rsupply vdd_drive vdd 1
vreset_level vrst_drive 0 dc 1.0 ac 1
rreset_level vrst_drive vrst 1k
vthreshold vth_drive 0 0.9
rthreshold vth_drive vth 1k

* controls
* row_reset hangs from both levels, and chain_run (0 in the reset run, 1 in the
* chain run) opens one of the two resistors.
.param chain_run=0
von on_drive 0 {vdd}
voff off_drive 0 0
rrow_reset_on on_drive row_reset {chain_run ? 1e12 : 2k}
rrow_reset_off off_drive row_reset {chain_run ? 2k : 1e12} noisy=0
ron on_drive on 2k
vlow low 0 0

* pixel
xphotodiode sense 0 photodiode iph1=0 iph2=0 tstep=1
xpixel vdd 0 vrst vth sense column row_reset low on low low low low low low low on e1 e2 e3 e4 e5 pixel
ce1 e1 0 5f
ce2 e2 0 5f
ce3 e3 0 5f
ce4 e4 0 5f
ce5 e5 0 5f

* settled sense level
* The kit diode keeps its junction capacitance behind 8 kOhm and more of series
* resistance, so above about 1 GHz the sense pin shows that resistance's noise
* and not charge. The observer's pole is placed ten times above the reset pole,
* which reads the charge that the follower sees once the pin has settled and
* loses about 5% of the variance.
eobserve observe 0 sense 0 1
robserve observe settled 1k noisy=0
cobserve settled 0 0.53p

* sense drive for the chain run, open during the reset run
vsense sense_drive 0 dc 1.05 ac 1
rsense sense_drive sense {chain_run ? 1k : 1e12} noisy=0

* readout
xbias vdd 0 on column column_bias
xhold vdd 0 column on low low low low low low low low low low low low vsig vrst_out sample_hold
cwire_column column 0 40f
cload_signal vsig 0 50f
cload_reset vrst_out 0 50f

* converter input bleed
* The outputs, and the holds behind their open switches, have no DC path but gmin,
* and at slow and -20 C the operating point could not resolve them, so it fell back
* on a transient. A 1 GOhm bleed to vss at the converter input gives them one. It sits
* behind an open read switch and adds nothing measurable to either noise run.
rbleed_signal vsig 0 1g
rbleed_reset vrst_out 0 1g

* hold bleed
* The seven holds that the bench does not sample sit behind open switches, and at
* slow Newton swung them by 10 uV from one iteration to the next and never converged.
* Each gets a noiseless 1 GOhm bleed to vss. The noise runs see them only through
* the open switches' overlap capacitance.
rbleed_hold_signal2 xhold.signal2 0 1g noisy=0
rbleed_hold_signal3 xhold.signal3 0 1g noisy=0
rbleed_hold_signal4 xhold.signal4 0 1g noisy=0
rbleed_hold_reset1 xhold.reset1 0 1g noisy=0
rbleed_hold_reset2 xhold.reset2 0 1g noisy=0
rbleed_hold_reset3 xhold.reset3 0 1g noisy=0
rbleed_hold_reset4 xhold.reset4 0 1g noisy=0

* kit poly resistor probe
vprobe probe_drive 0 dc 0.5 ac 1
xprobe probe_drive probe 0 rhigh w=0.5u l=20u b=9
cprobe probe 0 1p

* operating points
* From zero, Newton's first steps run away at every corner, and only gmin stepping
* found the points. Each run therefore starts from the pixel's levels by design,
* asleep and deselected, with F set. The two runs share them except for the reset
* path, which the chain run holds open. The exponent bits start at one, because from
* zeros the first step ran away as well, and their state does not reach sense.
.nodeset v(e1)={vdd} v(e2)={vdd} v(e3)={vdd} v(e4)={vdd} v(e5)={vdd}
.nodeset v(xpixel.flag)={vdd} v(xpixel.flag_n)=0 v(xpixel.flag_clear_b)=0 v(xpixel.flag_clear_c)=0
.nodeset v(sense)={chain_run ? 1.05 : 1.0} v(xpixel.mid)=1.0
.nodeset v(xpixel.reset_enable)={chain_run ? 0 : vdd} v(xpixel.reset_enable_n)={chain_run ? vdd : 0}
.nodeset v(xpixel.reset_hold_n)={chain_run ? vdd : 0}
.nodeset v(xpixel.awake)=0 v(xpixel.awake_n1)=0 v(xpixel.awake_n2)=0
.nodeset v(xpixel.awake_p1)={vdd} v(xpixel.awake_p2)={vdd}
.nodeset v(xpixel.tail)={vdd} v(xpixel.sleep_top)=0 v(xpixel.sleep_bottom)=0
.nodeset v(xpixel.dec)={vdd} v(xpixel.dec_n)={vdd} v(xpixel.regen_sense)={vdd} v(xpixel.regen_vth)={vdd}
.nodeset v(xpixel.drain_sense)={vdd} v(xpixel.drain_vth)={vdd}
.nodeset v(xpixel.above)=0 v(xpixel.above_p1)={vdd} v(xpixel.above_p2)={vdd}
.nodeset v(xpixel.below)=0 v(xpixel.below_p1)={vdd} v(xpixel.below_p2)={vdd}

* The project's KLU solver breaks .noise, so this deck goes back to Sparse.
.options sparse

.control
* Gmin stepping, source stepping and the transient op are turned off, so that a run
* whose operating point Newton does not find from the nodesets fails instead of
* resting on a fallback. reset restores them, so the chain run turns them off again.
optran 1 0 0 0 1u 0
let kelvin_now = $temp + 273.15
let kt = boltz*kelvin_now

* operating point of the reset run
op
let sense_op_v = v(sense)
let column_op_v = v(column)
print sense_op_v column_op_v

* reset pole
ac dec 40 10k 100G
rusage time
let reset_response = mag(v(sense))/mag(v(sense)[0])
let k = 0
let reset_pole = 0
while k < length(frequency)
  if reset_pole = 0
    if reset_response[k] < 0.7071
      let reset_pole = real(frequency[k])
    end
  end
  let k = k + 1
end
if reset_pole = 0
  echo "noise: no reset pole found below 100 GHz"
  quit 1
end
set kt = "$&kt"
let observer_cap = 1/(2*pi*1e3*10*reset_pole)
alter cobserve = observer_cap

noise v(settled) vreset_level dec 20 10k 100G
rusage time
set reset_rms = "$&onoise_total"

* chain run
* reset parses the deck again, with the chain run's resistors and nodesets.
alterparam chain_run = 1
reset
optran 1 0 0 0 1u 0
op
let chain_sense_op_v = v(sense)
let chain_column_op_v = v(column)
print chain_sense_op_v chain_column_op_v
noise v(xhold.signal1) vsense dec 20 10k 100G
rusage time
set hold_rms = "$&onoise_total"
let chain_gain = noise3.onoise_spectrum[0]/noise3.inoise_spectrum[0]
set chain_gain = "$&chain_gain"

noise v(probe) vprobe dec 20 10k 100G
rusage time
set probe_rms = "$&onoise_total"

let chain_rms = $hold_rms/$chain_gain
let total = sqrt(2*$reset_rms^2 + 2*chain_rms^2)
let reset_ratio = $reset_rms/sqrt($kt/22e-15)
let hold_ratio = $hold_rms/sqrt($kt/234e-15)
let probe_ratio = $probe_rms/sqrt($kt/1e-12)
echo "noise over kT/C: reset $&reset_ratio, hold $&hold_ratio, poly probe $&probe_ratio"
echo "chain gain $chain_gain"

* A silent device would give a figure that looks too good.
let implausible = 0
if reset_ratio < 0.7
  let implausible = 1
end
if reset_ratio > 1.4
  let implausible = 1
end
if hold_ratio < 0.9
  let implausible = 1
end
if probe_ratio < 0.8
  let implausible = 1
end
if implausible > 0
  echo "noise: a noise source is missing or out of range, no figure"
else
  let read_noise_mv = 1000*total
  let reset_noise_mv = 1000*$reset_rms
  let chain_noise_mv = 1000*chain_rms
  print read_noise_mv reset_noise_mv chain_noise_mv
end
.endc
.end

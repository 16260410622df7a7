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
* row_reset hangs from both levels, and alter swaps the open resistor between
* the reset run and the chain run.
von on_drive 0 {vdd}
voff off_drive 0 0
rrow_reset_on on_drive row_reset 2k
rrow_reset_off off_drive row_reset 1e12 noisy=0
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
rsense sense_drive sense 1e12 noisy=0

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

* kit poly resistor probe
vprobe probe_drive 0 dc 0.5 ac 1
xprobe probe_drive probe 0 rhigh w=0.5u l=20u b=9
cprobe probe 0 1p

* latch states as after a frame reset
.nodeset v(e1)=0 v(e2)=0 v(e3)=0 v(xpixel.flag)={vdd} v(xpixel.flag_n)=0

* The project's KLU solver breaks .noise, so this deck goes back to Sparse.
.options sparse

.control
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

alter rrow_reset_on = 1e12
alter rrow_reset_off = 2k
alter rsense = 1k

* operating point of the chain run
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

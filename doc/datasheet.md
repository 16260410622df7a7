# tidal-snap datasheet

tidal-snap is a four-pixel snapshot wide-dynamic-range pixel column on IHP SG13G2, for a machine-vision sensor. Every pixel integrates for the same 64 us exposure. It compares its own sense node with a threshold at fixed checks and resets itself at a check when it would otherwise saturate before the end of the exposure. The number of resets is a thermometer exponent, and the delta-reset mantissa scaled by its integration time gives back the photocurrent. In the three-check mode (checks at T/2, 3T/4 and 7T/8) that covers about 18 dB more range than a plain pixel, and in the five-check mode about 30 dB. The mode is chosen for each frame at the checks5 input.

The macro contains the four pixels, the column bias, the sample-and-hold with its output clear, and the frame sequencer. The analog part is hand-written SPICE in the kit's 1.2 V MOS, cap_cmim and rhigh. The pixel, the column bias and the sample-and-hold are drawn, each no wider than the pixel's 41.8 um pitch, and every column figure below is simulated with their extractions. The wiring between the blocks is an estimate until the column is assembled. The sequencer is synthesisable SystemVerilog, and the column figures are simulated with it driving the column through ngspice's d_cosim.

## Block diagram

```
         clk  rst_n  start  checks5
           |    |      |      |
        +--+----+------+------+------------------------------------+
        | sequencer (rtl/sequencer.sv, 10 MHz, registered outputs) |
        +--+----------------+----------------------+---------------+
           | sleep, strobe, | row_reset[4:1],      | bias_on, sample_signal[4:1],
           | update,        | select[4:1]          | sample_reset[4:1], clear,
           | write1..5,     |                      | read[4:1]         valid --> out
           | cond_reset     |                      |
   vrst vth|                |                      |
    |   |  v                v                      v
   +-------------------------------------+   +--------------------------+
   | pixel p (x4, drawn, 41.8 x 69.3 um)  |   | column_bias (drawn):     |
   |                                      |   | 1 uA sink                |
   |  photodiode -- sense                 |   +------------+-------------+
   |   reset pair to vrst (own enable)    |                |
   |   follower + row select ------------------ column ---+
   |   StrongARM comparator (sense, vth)  |                |
   |   latch F, e1 .. e5 -> exponent      |   +------------+-------------+
   +----------------+---------------------+   | sample_hold (drawn):     |
                    |                         | signal and               |
                    |                         | reset holds per pixel,   |
                    +--> e1..e5 of each pixel | clear, read[p]           |
                                              +------------+-------------+
                                                           +--> vsig, vrst_out
```

## Operation

A frame starts when start is seen high at a rising clock edge while the sequencer is idle, and the frame reset rises one clock later. checks5 is taken at the same edge as start and sets the frame's mode. All four rows are reset for 1.1 us, and the exposure begins when row_reset falls at t = 0.1 us (the timing tables count their times from t = 0, the frame reset's nominal release). At each check k the comparators wake 300 ns ahead of their strobe. At the strobe each pixel decides whether its sense node has dropped further than the threshold drop V_t below its post-reset level. update then keeps the eligibility flag F only in pixels that decided so, write[k] copies F into exponent bit ek, and cond_reset resets every pixel whose F is still set. A pixel that was not reset at a check is never reset at a later one, so the exponent e1 to e5 is a thermometer code whose count n is the number of resets.

The three-check frame checks at 32, 48 and 56 us. After the third conditional reset it runs one more strobe and update at 57.4 us, with no conditional reset. Every pixel with F set has just been reset and decides "above", so F clears everywhere, and write4 and write5 then write 0 into e4 and e5. An exponent bit changes only at its own write, so without this clearing cycle a pixel would keep the e4 and e5 of the last five-check frame, or of power-up. The five-check frame checks at 32, 48, 56, 60.2 and 62.4 us. Its last two checks run a 0.5 us cycle from strobe to release, with a 200 ns conditional reset, so that the fifth reset ends at 62.9 us, before the column bias turns on at 63.0 us.

At the end of the exposure the four signal levels are sampled within 0.9 us onto their own holds, which makes the column a snapshot. Each pixel is then reset once more, and its reset level is sampled onto the second hold. In each output slot the clear switch first shorts vsig and vrst_out for 100 ns, and 100 ns after it opens read[p] connects pixel p's pair for 800 ns, while valid is high. The converter that follows takes the mantissa m = vrst_out - vsig, and the pixel's exponent bits are stable for the whole slot.

The photocurrent is reconstructed as y = g (m - o) T / t_int, with t_int = ts(p) - tr(n) - dt(p). Here ts(p) is the end of pixel p's signal sample, tr(n) the release of its last reset (the enable's falling edge), and dt(p) the time from the delta reset's release to the end of its reset sample. The gain g and offset o are found from two known currents (the benches fit them on the lowest and the highest of their eight). The table below gives t_int for the timing of this datasheet. Resets 4 and 5 occur in the five-check mode alone.

| resets n | tr(n) | t_int of pixel 1 | t_int of pixel 4 |
|---|---|---|---|
| 0 | 0.1 us | 63.5 us | 64.4 us |
| 1 | 33.0 us | 30.6 us | 31.5 us |
| 2 | 49.0 us | 14.6 us | 15.5 us |
| 3 | 57.0 us | 6.6 us | 7.5 us |
| 4 | 60.7 us | 2.9 us | 3.8 us |
| 5 | 62.9 us | 0.7 us | 1.6 us |

The largest current that does not saturate integrates from the last release to pixel 4's signal sample at 64.9 us, so the extension by timing is 64.8 / 7.9 us (18.3 dB) with three checks and 64.8 / 2.0 us (30.2 dB) with five. The reconstruction benches span 0.25 to 7 times full scale in the three-check mode and 0.25 to 28 times full scale in the five-check mode, below the 8 and 32 that the timing allows.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vrst | input | reset reference, 1.00 V, through 1 kOhm or less |
| vth | input | threshold reference, set by the trim (about 0.89 to 0.91 V) |
| sense1 to sense4 | inout | the photodiodes' cathodes (20 fF junction in the bench model) |
| clk | input | 10 MHz clock of the sequencer |
| rst_n | input | asynchronous sequencer reset, low to reset; the outputs then idle (sleep high, all else low) |
| start | input | starts one frame when seen high while idle |
| checks5 | input | mode of the frame that start begins: low for three checks, high for five; a change inside a frame waits for the next start |
| vsig, vrst_out | output | held signal and reset levels of the pixel being read, for a 50 fF converter input |
| valid | output | high while an output slot's levels are connected |
| e1_p to e5_p (p = 1 to 4) | output | exponent of each pixel, a thermometer code; e4 and e5 read 0 after a three-check frame |

The sequencer's control lines (sleep, strobe, update, write1 to write5, cond_reset, row_reset[4:1], select[4:1], bias_on, sample_signal[4:1], sample_reset[4:1], clear, read[4:1]) are internal to the macro. They are brought out in the benches so that a column run can also be driven from the timing tables alone.

## Frame timing

Times are in us from the frame reset's nominal release (t = 0), on the 100 ns clock. The timing tables benches/frame_timing.toml (three checks) and benches/frame_timing_five.toml (five checks) hold every edge, and the sequencer's testbench checks the RTL against them.

| event | time |
|---|---|
| frame reset | row_reset (all) high from -1.0 to 0.1 |
| checks 1 to 3, both modes (t1 = 32.0, t2 = 48.0, t3 = 56.0) | sleep low from tk - 0.3 to tk + 0.4, strobe high from tk to tk + 0.4, update from tk + 0.1 to tk + 0.2, write[k] from tk + 0.2 to tk + 0.3, cond_reset from tk + 0.4 to tk + 1.0 |
| clearing cycle, three-check mode | sleep low from 57.1 to 57.8, strobe from 57.4 to 57.8, update from 57.5 to 57.6, write4 and write5 from 57.6 to 57.7, no cond_reset |
| checks 4 and 5, five-check mode (t4 = 60.2, t5 = 62.4) | sleep low from tk - 0.3 to tk + 0.3, strobe from tk to tk + 0.3, update from tk + 0.1 to tk + 0.2, write[k] from tk + 0.2 to tk + 0.3, cond_reset from tk + 0.3 to tk + 0.5 |
| column bias | bias_on from 63.0 to 68.5 |
| signal samples, pixel p | sample_signal from 63.5 + 0.3 p to 63.7 + 0.3 p |
| delta reset, pixel p | row_reset from 64.4 + 0.8 p to 64.8 + 0.8 p, sample_reset from 64.9 + 0.8 p to 65.2 + 0.8 p |
| row selects | select p from the start of its signal sample until the next select rises (select 4 until 65.7), and again from the start of its reset sample until the next pixel's reset sample (select 4 until 68.5) |
| output slot, pixel p | clear from 67.5 + p to 67.6 + p, read[p] and valid from 67.7 + p to 68.5 + p |

A frame takes 73.5 us of the 33 ms frame period in either mode, and the column sleeps for the rest.

## Figures

Every row of the specification and every project row is listed below at each corner it is judged at, with the worst figure over the mismatch seeds. The corners are tt (1.2 V, 27 C, typical passives), slow (ss, 1.08 V, -20 C, worst-case resistors and capacitors) and fast (ff, 1.32 V, 85 C, best-case resistors and capacitors), as the locked corners give them. The view column names what each bench simulates: "extracted pixel and readout" is the capacitance extraction of all three drawn blocks joined by the column's schematic with its estimated wire loads, "extracted pixel" a bench of the pixel alone, and the readout's own rows come from their configurations (signoff/column_bias.toml, whose bench loads the drawn block with schematic pixels, and signoff/sample_hold.toml). The readout's rows follow the column's. The rows with five in their name are the five-check mode's, and the recon, recon_five, recon_five_to_three, drx and drx_five figures come from runs driven by the sequencer RTL.

<!-- figures: generated by benches/datasheet_figures.py, do not edit by hand -->

Figures of the CI run of 2026-12-21 on commit c49e850.

| row | limit | where | figure | view | status |
|---|---|---|---|---|---|
| reconstruction_typical | 3 % at most | tt | 0.8072 % | extracted pixel and readout | met |
| reconstruction_corners | 5 % at most | tt, seeds 1 to 3 | 1.016 % | extracted pixel and readout | met |
| reconstruction_corners | 5 % at most | slow, seeds 1 to 3 | 0.7262 % | extracted pixel and readout | met |
| reconstruction_corners | 5 % at most | fast, seeds 1 to 3 | 2.044 % | extracted pixel and readout | met |
| no_saturation | 0 pixels at most | tt, seeds 1 to 3 | 0 pixels | extracted pixel and readout | met |
| no_saturation | 0 pixels at most | slow, seeds 1 to 3 | 0 pixels | extracted pixel and readout | met |
| no_saturation | 0 pixels at most | fast, seeds 1 to 3 | 0 pixels | extracted pixel and readout | met |
| dr_extension | 17 dB at least | tt | 18.36 dB | extracted pixel and readout | met |
| dr_extension | 17 dB at least | slow | 18.36 dB | extracted pixel and readout | met |
| dr_extension | 17 dB at least | fast | 18.31 dB | extracted pixel and readout | met |
| swing | 300 mV at least | tt | 533.6 mV | extracted pixel and readout | met |
| swing | 300 mV at least | slow | 484.8 mV | extracted pixel and readout | met |
| swing | 300 mV at least | fast | 550.8 mV | extracted pixel and readout | met |
| average_power | 2 nW at most | tt | 0.6927 nW | extracted pixel and readout | met |
| dark_droop | 15 mV at most | fast | 5.185 mV | extracted pixel and readout | met |
| wake_up | 200 ns at most | tt | 33.51 ns | extracted pixel | met |
| wake_up | 200 ns at most | slow | 45.78 ns | extracted pixel | met |
| wake_up | 200 ns at most | fast | 33.52 ns | extracted pixel | met |
| check_shift | 5 mV at most | tt | 0.2153 mV | extracted pixel | met |
| check_shift | 5 mV at most | slow | 0.2327 mV | extracted pixel | met |
| check_shift | 5 mV at most | fast | 1.448 mV | extracted pixel | met |
| sleep_current | 5 nA at most | fast | 3.898 nA | extracted pixel | met |
| model_agreement | 2 % at most | tt | 0.4106 % | model against the extracted column | met |
| sequencer_bench | 0 failures at most | tt | 0 failures | RTL | met |
| sequencer_slack | 0 ns at least | tt | 0.108 ns | routed netlist | met |
| sequencer_routing | 0 violations at most | tt | 0 violations | routed netlist | met |
| read_noise | 0.8 mV rms at most | tt | 0.8124 mV rms | extracted pixel and readout | missed (stretch) |
| read_noise | 0.8 mV rms at most | slow | 0.7502 mV rms | extracted pixel and readout | met (stretch) |
| read_noise | 0.8 mV rms at most | fast | 0.8846 mV rms | extracted pixel and readout | missed (stretch) |
| comparator_offset | 5 mV at most | tt, sigma of 30 samples | 8.408 mV | extracted pixel | missed (stretch) |
| reconstruction_fast_low_supply | 5 % at most | fast, vdd=1.08 | 3.432 % | extracted pixel and readout | met |
| reconstruction_five_typical | 3 % at most | tt | 1.116 % | extracted pixel and readout | met |
| reconstruction_five_corners | 5 % at most | slow | 0.8899 % | extracted pixel and readout | met |
| reconstruction_five_corners | 5 % at most | fast | 1.554 % | extracted pixel and readout | met |
| no_saturation_five | 0 pixels at most | tt | 0 pixels | extracted pixel and readout | met |
| no_saturation_five | 0 pixels at most | slow | 0 pixels | extracted pixel and readout | met |
| no_saturation_five | 0 pixels at most | fast | 0 pixels | extracted pixel and readout | met |
| average_power_five | 2 nW at most | tt | 0.7136 nW | extracted pixel and readout | met |
| model_agreement_five | 2 % at most | tt | 0.599 % | model against the extracted column | met |
| unwritten_bits_five_to_three | 0 bits at most | tt | 0 bits | extracted pixel and readout | met |
| dr_extension_five | 29 dB at least | tt | 30.57 dB | extracted pixel and readout | met |
| dr_extension_five | 29 dB at least | slow | 30.57 dB | extracted pixel and readout | met |
| dr_extension_five | 29 dB at least | fast | 30.55 dB | extracted pixel and readout | met |
| end_drop_margin | 300 mV at most | tt, seeds 1 to 3 | 246.7 mV | extracted pixel and readout | met |
| end_drop_margin | 300 mV at most | slow, seeds 1 to 3 | 265.1 mV | extracted pixel and readout | met |
| end_drop_margin | 300 mV at most | fast, seeds 1 to 3 | 237.9 mV | extracted pixel and readout | met |
| swing_fast_low_supply | 300 mV at least | fast, vdd=1.08 | 577.5 mV | extracted pixel and readout | met |
| dark_droop_fast_low_supply | 15 mV at most | fast, vdd=1.08 | 12.64 mV | extracted pixel and readout | met |
| dark_droop_five | 15 mV at most | fast | 5.744 mV | extracted pixel and readout | met |
| dark_droop_five_fast_low_supply | 15 mV at most | fast, vdd=1.08 | 13.19 mV | extracted pixel and readout | met |
| cosim_first_edges | 5 ns at most | tt, seeds 1 to 3 | 0.5 ns | extracted pixel and readout | met |
| cosim_first_edges | 5 ns at most | slow, seeds 1 to 3 | 0.5 ns | extracted pixel and readout | met |
| cosim_first_edges | 5 ns at most | fast, seeds 1 to 3 | 0.5 ns | extracted pixel and readout | met |
| cosim_high_levels | 5 mV at most | tt, seeds 1 to 3 | 0.04 mV | extracted pixel and readout | met |
| cosim_high_levels | 5 mV at most | slow, seeds 1 to 3 | 0.03 mV | extracted pixel and readout | met |
| cosim_high_levels | 5 mV at most | fast, seeds 1 to 3 | 0.05 mV | extracted pixel and readout | met |
| unwritten_bits_three_check | 0 bits at most | tt, seeds 1 to 3 | 0 bits | extracted pixel and readout | met |
| unwritten_bits_three_check | 0 bits at most | slow, seeds 1 to 3 | 0 bits | extracted pixel and readout | met |
| unwritten_bits_three_check | 0 bits at most | fast, seeds 1 to 3 | 0 bits | extracted pixel and readout | met |

| row | limit | where | figure | view | status |
|---|---|---|---|---|---|
| check_shift | 5 mV at most | tt | 0.2153 mV | extracted pixel | met |
| check_shift | 5 mV at most | slow | 0.2327 mV | extracted pixel | met |
| check_shift | 5 mV at most | fast | 1.448 mV | extracted pixel | met |

| row | limit | where | figure | view | status |
|---|---|---|---|---|---|
| bias_settle | 500 ns at most | tt | 179.5 ns | extracted column_bias, schematic pixels | met |
| bias_settle | 500 ns at most | slow | 225.5 ns | extracted column_bias, schematic pixels | met |
| bias_settle | 500 ns at most | fast | 147.5 ns | extracted column_bias, schematic pixels | met |

| row | limit | where | figure | view | status |
|---|---|---|---|---|---|
| hold_droop_mv | 0.3 mV at most | tt | 0.0586 mV | extracted sample_hold | met |
| hold_droop_mv | 0.3 mV at most | slow | 0.0527 mV | extracted sample_hold | met |
| hold_droop_mv | 0.3 mV at most | fast | 0.096 mV | extracted sample_hold | met |
| read_memory_mv | 0.5 mV at most | tt | 0.0074 mV | extracted sample_hold | met |
| read_memory_mv | 0.5 mV at most | slow | 0.0183 mV | extracted sample_hold | met |
| read_memory_mv | 0.5 mV at most | fast | 0.0116 mV | extracted sample_hold | met |

<!-- end of figures -->

The sequencer's rows come from its Icarus testbench (RTL) and from the stock ORFS flow (routed netlist), which times the slow and fast digital corners itself, so they carry the tt label of a row with no analog corner. The model rows compare the Python model, fed from block runs at tt, with the transistors' recon run (three checks) and recon_five run (five checks) at tt.

Mismatch seeds beyond CI's three are recorded make targets: 30 seeds of recon and 10 of recon_five at each of tt, slow and fast, with all three blocks extracted (`make recon-seeds`, `make recon-five-seeds`, at commit 9d8820b). Every one of the 120 runs finished with no saturated pixel. The worst errors were 1.02, 0.90 and 2.25% at tt, slow and fast with three checks (doc/recon_seeds_extracted.md) and 1.40, 1.46 and 2.60% with five (doc/recon_five_seeds.md), against 5%.

<!-- sensor table: generated by benches/sensor_table.py, do not edit by hand -->

## Sensor figures

The pixel's figures in the terms of EMVA 1288, at tt (typical process, 1.2 V) and 27 C unless the row names another temperature. The last column names the run behind each figure, listed below the table.

| figure | value | run |
|---|---|---|
| sense-node capacitance | 25.02 fF | model |
| conversion gain | 6.40 uV/e- | model, q / C |
| full-well capacity at the 300 mV swing | 47,800 e- | model |
| temporal dark noise (an estimate from .noise) | 127 e- rms (0.812 mV rms) | noise |
| dark current at 27 C | -65 fA (-408,000 e-/s) | dark |
| dark current at 85 C | -198 fA (-1,240,000 e-/s) | dark |
| dynamic range, three checks | 69.7 dB | model, noise |
| dynamic range, five checks | 81.6 dB | model, noise |
| largest SNR, three checks | 45.2 dB (pixel 1) | model |
| largest SNR, five checks | 43.0 dB (pixel 1) | model |

The capacitance is the slope of the discharge table at the post-reset level, and the full well is the charge that the table takes from the post-reset level down to 300 mV below it. C times 300 mV gives 46,900 e-, and the two differ because the junction's capacitance changes with the node's level. The dark noise is the read noise of a delta-reset read, two resets' kT/C and two samples of the readout chain, referred to the sense node with C.

The dark current is the net current onto the sense node at the end of an exposure: the photodiode's junction together with the pixel's own leakage onto the node. It is positive when it discharges the node, as light does. Here it is negative, so the dark node rises. The model's block run gives -86 fA at 27 C from its 20 us dark phase, continued to the end of the exposure by its fit. The 85 C figure is at the tt process and 1.2 V.

The dynamic range is taken as EMVA 1288 takes it, stretched to a pixel that resets itself: the largest photocurrent that the mode reads without saturation, over the smallest detectable one. The largest is the model's for the pixel that saturates first, 971 pA with three checks (pixel 4) and 3834 pA with five (pixel 4). The smallest gives a signal equal to the temporal dark noise over the 64 us exposure, 0.318 pA. That noise leaves out the dark current's shot noise, 5 e- rms over the exposure at 27 C. The largest SNR is the model's, with the shot noise of the signal and the dark current and the noise of the resets and the chain from its parameter file, over currents up to each pixel's largest, for the pixel whose best is lowest. The model is held to the transistors at tt in both modes, on the reconstructed value of the recon and recon_five currents (the model and model_five rows).

The benches keep the specification's 94 pA as their unit of full scale. The node's own 300 mV over the 64 us exposure takes 117.3 pA (C times 300 mV over 64 us), because the node carries 25.0 fF and not the 20 fF of the bare photodiode.

| run | what it is |
|---|---|
| model | the model's block run, `signoff sim signoff/tidal_snap.toml model_params --corner tt,slow,fast --samples 0 -j 2 --out build/model_params` at tt, pixel, column_bias and sample_hold extracted, model/params/tt.json as recorded in commit f739d2c of 2026-12-21; dynamic range and SNR from `model/pixel.py` with the timing tables of both modes |
| noise | the noise bench, read_noise at tt, signoff sim signoff/tidal_snap.toml noise --corner tt --samples 0 -j 1 (make sensor-table-runs) at commit 406bfd3 on 2026-12-21, all three blocks extracted |
| dark | the dark-current bench, signoff sim benches/sensor_table.toml dark_current --corner tt --at temp=27,85 --samples 0 -j 1 (make sensor-table-runs) at commit 406bfd3 on 2026-12-21, pixel and column_bias extracted |

<!-- end of sensor table -->

## Power

The power per pixel counts every source of the column, control lines included, over one frame, a quarter of it to each pixel, and the idle current for the rest of the 33 ms frame period. The figures leave out the sequencer's logic (its flip-flops' leakage and clock power), which is not simulated on transistors. The specification binds it at tt (2 nW at most).

| corner | three-check mode | five-check mode | runs |
|---|---|---|---|
| tt, 1.2 V, 27 C | 0.693 nW (0.695 to 0.700 nW over seeds 1 to 3) | 0.714 nW | recon, recon_five |
| slow, 1.08 V, -20 C | 0.349 to 0.350 nW over seeds 1 to 3 | 0.363 nW | recon, recon_five |
| fast, 1.32 V, 85 C | 5.44 to 6.18 nW over seeds 1 to 3 | 5.63 nW | recon, recon_five |
| fast, 1.08 V, 85 C | 3.73 nW | | recon |

The figures are from the CI run of 2026-12-21 on commit 4500c96, with all three blocks extracted. The drawn readout's wiring raised the typical figure from 0.637 nW, with the readout as schematics, to 0.693 nW. Two more checks cost about 0.02 nW a pixel at tt. At fast and 85 C the leakage of the always-powered latch and of the sleeping comparators sets the power, so a sensor that runs hot draws about ten times the typical figure.

## Main curves

![reconstruction error against photocurrent, model](model_reconstruction.png)

The model's reconstruction error of pixel 4 in both modes, side by side, over 200 currents from 0.1 full scale to each mode's extension limit (971 pA with three checks and 3834 pA with five at tt), at tt, slow and fast. Each mode is fitted at its recon bench's two points, 0.25 and 7 full scale with three checks and 0.25 and 28 full scale with five. The steps fall at the exponent boundaries, where t_int changes by the integration ratio. The curves come from `make model-records` at commit f739d2c (doc/model_records.md), on the parameter files of `make model-params` at commit 3f64323, whose block runs simulate all three drawn blocks extracted. On the eight recon currents at tt the model and the co-simulated transistors agreed within 0.41% with three checks (the CI run of commit 4500c96) and 0.60% with five (`signoff sim signoff/tidal_snap.toml model_five --corner tt --samples 0 -j 1` at commit fa5d6be).

![SNR against photocurrent, model](model_snr.png)

The SNR of pixel 4 from the model in both modes, from the same records, with the shot noise of the signal and the dark drift, the two resets' noise and the readout chain's noise of two samples. It dips by 4 to 5.5 dB at each reset boundary, three times with three checks and five times with five, because a pixel just past a boundary integrates for a shorter time. The noise figures are estimates from .noise, since ngspice has no periodic noise analysis.

![pixel layout](pixel_layout.png)

The drawn pixel with five exponent bits, 41.8 by 69.3 um (2899 um2), 188 transistors. Its extraction is simulated in every column figure above.

![column_bias layout](column_bias_layout.png)

The column bias, 38.3 by 41.2 um (1577 um2): the mirror as a common-centroid pair over two rows with dummies at the row ends, and the rhigh serpentine with a dummy stripe at each end.

![sample_hold layout](sample_hold_layout.png)

The sample-and-hold, 36.9 by 92.2 um (3402 um2): eight 234 fF holds in two columns of four rows (S1 R1, R2 S2, S3 R3, R4 S4 from the bottom) inside a vss grid, and the switches in one row below.

## Trim procedure

Each chip is trimmed once, at 27 C and 1.2 V, and then keeps its vth over the whole supply and temperature range, in both modes. Before trim, the comparators' trip points differ by their offsets (8.4 mV sigma over 30 mismatch seeds at tt in the offset bench, the CI run of 2026-12-21 on commit 4500c96).

1. Reset all four pixels, wake the comparators 300 ns before a strobe, and light each pixel so that its sense node falls by a known drop before the strobe.
2. Bisect each pixel's drop until its comparator flips, in six steps over 40 to 232 mV of light, which leaves the trip point within 1.5 mV. Read each trip-point drop as the pixel's post-reset level less its sense level at the flip.
3. Set vth = vth_start + (largest trip-point drop) - V_t, with the target V_t = 94 mV.

The target follows from the threshold rule. A pixel that was reset at every check before check k and lies just under its own trip point at check k is not reset there, and it ends its exposure with its drop times (ts(4) - tr(k-1)) / (tk - tr(k-1)). That ratio is 2.27 at check 3 and 2.47 at checks 4 and 5 of the five-check mode. With the select kick and the check shift, the trip-point drop must therefore stay under about 130 mV in the three-check mode and about 119 mV in the five-check mode. vth is an analog input that the host could change inside a five-check frame, while the mode changes only at a start, so one target serves both modes and is set by the tighter ceiling. The trim measures each comparator's own trip point, so the offset spread enters only through the largest of the four, and V_t = 94 mV keeps 25 mV for the drift of the trip point from the trim point to each corner. The margin bench checks it on transistors at every corner with three seeds: the worst end drop was 265.1 mV at check 5 of the five-check mode (slow, seed 3), and 244.2 mV at check 3 in the same run, against 300 mV, in the CI run of commit 4500c96. The model's trim record over 1000 offset draws with the one 94 mV target finds no trimmed column whose worst pixel would end above 300 mV in either mode, with a largest end drop of 217 mV at check 3 and 236 mV at check 5 at tt (doc/model_records.md). The model puts the ceiling at 132.7 mV at check 3 and 122.1 mV at check 5, both on pixel 4, so V_t keeps 38.7 and 28.1 mV of margin at tt before the trip point's drift.

Worked example, from the recon run at tt, seed 2, of the CI run of 2026-12-21 on commit 4500c96: the search started with vth at 0.875 V and found the four trip-point drops at 115.1, 115.0, 120.3 and 106.9 mV, so the offsets of this column spread over 13.3 mV. The largest drop, 120.3 mV, sets vth = 0.875 + 0.1203 - 0.094 = 0.9013 V (the run prints vth_trim_v = 0.901259). Pixel 3 then trips at a drop of 94 mV and pixels 1, 2 and 4 at 88.8, 88.7 and 80.7 mV, all below the 119 mV ceiling of the five-check mode. Over the corners and seeds of the CI run vth_trim_v lay between 0.888 and 0.907 V.

## Unmet and open items

Every binding row of the specification and every project row is met at every corner it names in the CI run above. What is not met or not finished:

- Read noise (stretch, 0.8 mV rms) is missed at tt (0.81 mV) and fast (0.88 mV). At fast each reset's kT/C gives 0.58 mV, so the two resets of a delta-reset read give 0.82 mV before the readout chain adds its share. The figure is an estimate from .noise. Both of the bench's operating points start from nodesets of the pixel's levels and are found directly, with gmin stepping and the transient fallback turned off (failure note "Noise bench without an operating point of its own").
- Comparator offset sigma before trim (stretch, 5 mV) is 8.4 mV over 30 seeds at tt. Three recorded attempts did not reach it without moving the trip point too far between the trim point and slow (doc/failures/pixel-offset.md). The trim measures each comparator, so the offset costs margin, not function.
- The dark droop in the five-check mode at fast and 1.08 V is 13.2 mV against 15 mV. Its margin rests on the wiring of the reset enable and hold nets, which slows their edges and lowers the post-reset level, and the schematic without that wiring gives 22.9 mV (doc/failures/droop-five-low-supply-schematic.md).
- The column is not assembled. The blocks are drawn and extracted one by one, and the wiring between them (the column line, vth, vrst and the control lines that run the whole column) is an estimate in the column's schematic.
- Some runs of the schematic stopped with 'timestep too small' (2 of 30 recon seeds at tt and at slow with estimated wire loads, and one PWL-driven drx bisection run), and the cause is not traced. None of the 120 seed runs with all three blocks extracted stopped.
- Power at fast and 85 C is 5.4 to 6.2 nW a pixel. The specification binds power at tt alone.
- The sequencer's DRC in its flow runs without the kit's global density rules, which the chip's own fill must meet.

The two missed stretch rows and the untraced stops are the rows of the pending list (signoff/pending), each with its reason. The other items say what the figures above do not cover.

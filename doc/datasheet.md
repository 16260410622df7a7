# tidal-snap datasheet

tidal-snap is a four-pixel snapshot wide-dynamic-range pixel column on IHP SG13G2, for a machine-vision sensor. Every pixel integrates for the same 64 us exposure. It compares its own sense node with a threshold at T/2, 3T/4 and 7T/8 and resets itself at a check when it would otherwise saturate before the end of the exposure. The number of resets is a thermometer exponent, and the delta-reset mantissa scaled by its integration time gives back the photocurrent over about 18 dB more range than a plain pixel.

The macro contains the four pixels, the column bias, the sample-and-hold with its output clear, and the frame sequencer. The analog part is hand-written SPICE in the kit's 1.2 V MOS, cap_cmim and rhigh. The pixel is drawn, and every column figure below is simulated with its extraction. The sequencer is synthesisable SystemVerilog.

## Block diagram

```
            clk  rst_n  start
              |    |      |
        +-----+----+------+--------------------------------------+
        | sequencer (rtl/sequencer.sv, 10 MHz, registered outputs) |
        +--+----------------+----------------------+---------------+
           | sleep, strobe, | row_reset[4:1],      | bias_on, sample_signal[4:1],
           | update,        | select[4:1]          | sample_reset[4:1], clear,
           | write1..3,     |                      | read[4:1]         valid --> out
           | cond_reset     |                      |
   vrst vth|                |                      |
    |   |  v                v                      v
   +-------------------------------------+   +--------------------------+
   | pixel p (x4, drawn, 41.8 x 69.3 um)  |   | column_bias: 1 uA sink   |
   |  photodiode -- sense                 |   +------------+-------------+
   |   reset pair to vrst (own enable)    |                |
   |   follower + row select ------------------ column ---+
   |   StrongARM comparator (sense, vth)  |                |
   |   latch F, e1, e2, e3 -> exponent    |   +------------+-------------+
   +----------------+---------------------+   | sample_hold: signal and  |
                    |                         | reset holds per pixel,   |
                    +--> e1..e3 of each pixel | clear, read[p]           |
                                              +------------+-------------+
                                                           +--> vsig, vrst_out
```

## Operation

A frame starts when start is seen high at a rising clock edge while the sequencer is idle, and the frame reset rises one clock later. All four rows are reset for 1.1 us, and the exposure begins when row_reset falls at t = 0.1 us (the timing table counts its times from t = 0, the frame reset's nominal release). At each check k the comparators wake 300 ns ahead of their strobe. At the strobe each pixel decides whether its sense node has dropped further than the threshold drop V_t below its post-reset level. update then keeps the eligibility flag F only in pixels that decided so, write[k] copies F into exponent bit ek, and cond_reset resets every pixel whose F is still set. A pixel that was not reset at a check is never reset at a later one, so the exponent e1 e2 e3 is a thermometer code whose count n is the number of resets.

At the end of the exposure the four signal levels are sampled within 0.9 us onto their own holds, which makes the column a snapshot. Each pixel is then reset once more, and its reset level is sampled onto the second hold. In each output slot the clear switch first shorts vsig and vrst_out for 100 ns, and 100 ns after it opens read[p] connects pixel p's pair for 800 ns, while valid is high. The converter that follows takes the mantissa m = vrst_out - vsig, and the pixel's exponent bits are stable for the whole slot.

The photocurrent is reconstructed as y = g (m - o) T / t_int, with t_int = ts(p) - tr(n) - dt(p). Here ts(p) is the end of pixel p's signal sample, tr(n) the release of its last reset (the enable's falling edge), and dt(p) the time from the delta reset's release to the end of its reset sample. The gain g and offset o are found from two known currents (the benches fit them on the lowest and the highest of their eight). The table below gives t_int for the timing of this datasheet.

| resets n | tr(n) | t_int of pixel 1 | t_int of pixel 4 |
|---|---|---|---|
| 0 | 0.1 us | 63.5 us | 64.4 us |
| 1 | 33.0 us | 30.6 us | 31.5 us |
| 2 | 49.0 us | 14.6 us | 15.5 us |
| 3 | 57.0 us | 6.6 us | 7.5 us |

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vrst | input | reset reference, 1.00 V, through 1 kOhm or less |
| vth | input | threshold reference, set by the trim (about 0.89 V) |
| sense1 to sense4 | inout | the photodiodes' cathodes (20 fF junction in the bench model) |
| clk | input | 10 MHz clock of the sequencer |
| rst_n | input | asynchronous sequencer reset, low to reset; the outputs then idle (sleep high, all else low) |
| start | input | starts one frame when seen high while idle |
| vsig, vrst_out | output | held signal and reset levels of the pixel being read, for a 50 fF converter input |
| valid | output | high while an output slot's levels are connected |
| e1_p, e2_p, e3_p (p = 1 to 4) | output | exponent of each pixel, a thermometer code |

The sequencer's control lines (sleep, strobe, update, write1 to write3, cond_reset, row_reset[4:1], select[4:1], bias_on, sample_signal[4:1], sample_reset[4:1], clear, read[4:1]) are internal to the macro. They are brought out in the benches so that a column run can be driven from the timing table alone.

## Frame timing

Times are in us from the frame reset's nominal release (t = 0), on the 100 ns clock. The timing table benches/frame_timing.toml holds every edge, and the sequencer's testbench checks the RTL against it.

| event | time |
|---|---|
| frame reset | row_reset (all) high from -1.0 to 0.1 |
| check k (t1 = 32.0, t2 = 48.0, t3 = 56.0) | sleep low from tk - 0.3 to tk + 0.4, strobe high from tk to tk + 0.4 |
| eligibility update and exponent write | update from tk + 0.1 to tk + 0.2, write[k] from tk + 0.2 to tk + 0.3 |
| conditional reset | cond_reset from tk + 0.4 to tk + 1.0 |
| column bias | bias_on from 63.0 to 68.5 |
| signal samples, pixel p | sample_signal from 63.5 + 0.3 p to 63.7 + 0.3 p |
| delta reset, pixel p | row_reset from 64.4 + 0.8 p to 64.8 + 0.8 p, sample_reset from 64.9 + 0.8 p to 65.2 + 0.8 p |
| row selects | select p from the start of its signal sample until the next select rises (select 4 until 65.7), and again from the start of its reset sample until the next pixel's reset sample (select 4 until 68.5) |
| output slot, pixel p | clear from 67.5 + p to 67.6 + p, read[p] and valid from 67.7 + p to 68.5 + p |

A frame takes 73.5 us of the 33 ms frame period, and the column sleeps for the rest. The number of checks is a parameter of the sequencer (CHECKS, 3 here). Check k always falls at T (1 - 2^-k), so a five-check mode adds checks at 60 and 62 us.

## Figures

Every row of the specification and every project row is listed below at each corner it is judged at, with the worst figure over the mismatch seeds. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C), each with the kit's typical passives. "extracted" means the drawn pixel's capacitance extraction with column_bias and sample_hold as schematics.

<!-- figures: generated by benches/datasheet_figures.py, do not edit by hand -->

Figures of the CI run of 2026-12-21 on commit efabc01 (.ci/run in a fresh clone, signoff run on signoff/tidal_snap.toml and signoff/pixel.toml).

| row | limit | where | figure | view | status |
|---|---|---|---|---|---|
| reconstruction_typical | 3 % at most | tt | 0.993 % | extracted pixel | met |
| reconstruction_corners | 5 % at most | tt, seeds 1 to 3 | 0.9746 % | extracted pixel | met |
| reconstruction_corners | 5 % at most | slow, seeds 1 to 3 | 0.6507 % | extracted pixel | met |
| reconstruction_corners | 5 % at most | fast, seeds 1 to 3 | 1.554 % | extracted pixel | met |
| no_saturation | 0 pixels at most | tt, seeds 1 to 3 | 0 pixels | extracted pixel | met |
| no_saturation | 0 pixels at most | slow, seeds 1 to 3 | 0 pixels | extracted pixel | met |
| no_saturation | 0 pixels at most | fast, seeds 1 to 3 | 0 pixels | extracted pixel | met |
| dr_extension | 17 dB at least | tt | 18.33 dB | extracted pixel | met |
| dr_extension | 17 dB at least | slow | 18.34 dB | extracted pixel | met |
| dr_extension | 17 dB at least | fast | 18.33 dB | extracted pixel | met |
| swing | 300 mV at least | tt | 533.6 mV | extracted pixel | met |
| swing | 300 mV at least | slow | 484.8 mV | extracted pixel | met |
| swing | 300 mV at least | fast | 550.8 mV | extracted pixel | met |
| average_power | 2 nW at most | tt | 0.5752 nW | extracted pixel | met |
| dark_droop | 15 mV at most | fast | 3.929 mV | extracted pixel | met |
| wake_up | 200 ns at most | tt | 35.49 ns | extracted pixel | met |
| wake_up | 200 ns at most | slow | 50.47 ns | extracted pixel | met |
| wake_up | 200 ns at most | fast | 33.59 ns | extracted pixel | met |
| check_shift | 5 mV at most | tt | 0.2127 mV | extracted pixel | met |
| check_shift | 5 mV at most | slow | 0.2315 mV | extracted pixel | met |
| check_shift | 5 mV at most | fast | 1.488 mV | extracted pixel | met |
| sleep_current | 5 nA at most | fast | 3.268 nA | extracted pixel | met |
| model_agreement | 2 % at most | tt | 0.6275 % | model against the extracted column | met |
| sequencer_bench | 0 failures at most | tt | 0 failures | RTL | met |
| sequencer_slack | 0 ns at least | tt | 0.102 ns | routed netlist | met |
| sequencer_routing | 0 violations at most | tt | 0 violations | routed netlist | met |
| read_noise | 0.8 mV rms at most | tt | 0.8156 mV rms | extracted pixel | missed (stretch) |
| read_noise | 0.8 mV rms at most | slow | 0.7528 mV rms | extracted pixel | met (stretch) |
| read_noise | 0.8 mV rms at most | fast | 0.8888 mV rms | extracted pixel | missed (stretch) |
| comparator_offset | 5 mV at most | tt, sigma of 30 samples | 9.325 mV | extracted pixel | missed (stretch) |
| reconstruction_fast_low_supply | 5 % at most | fast, vdd=1.08 | 2.854 % | extracted pixel | met |
| end_drop_margin | 300 mV at most | tt, seeds 1 to 3 | 237.5 mV | extracted pixel | met |
| end_drop_margin | 300 mV at most | slow, seeds 1 to 3 | 256.6 mV | extracted pixel | met |
| end_drop_margin | 300 mV at most | fast, seeds 1 to 3 | 229.5 mV | extracted pixel | met |
| swing_fast_low_supply | 300 mV at least | fast, vdd=1.08 | 577.6 mV | extracted pixel | met |
| dark_droop_fast_low_supply | 15 mV at most | fast, vdd=1.08 | 11.62 mV | extracted pixel | met |
| reconstruction_cosim | 3 % at most | tt | 0.9137 % | extracted pixel | met |
| reconstruction_cosim | 3 % at most | slow | 0.5184 % | extracted pixel | met |
| reconstruction_cosim | 3 % at most | fast | 1.254 % | extracted pixel | met |
| no_saturation_cosim | 0 pixels at most | tt | 0 pixels | extracted pixel | met |
| no_saturation_cosim | 0 pixels at most | slow | 0 pixels | extracted pixel | met |
| no_saturation_cosim | 0 pixels at most | fast | 0 pixels | extracted pixel | met |
| cosim_first_edges | 5 ns at most | tt | 0.5 ns | extracted pixel | met |
| cosim_first_edges | 5 ns at most | slow | 0.5 ns | extracted pixel | met |
| cosim_first_edges | 5 ns at most | fast | 0.5 ns | extracted pixel | met |
| cosim_high_levels | 5 mV at most | tt | 0.03 mV | extracted pixel | met |
| cosim_high_levels | 5 mV at most | slow | 0.02 mV | extracted pixel | met |
| cosim_high_levels | 5 mV at most | fast | 0.04 mV | extracted pixel | met |

| row | limit | where | figure | view | status |
|---|---|---|---|---|---|
| check_shift | 5 mV at most | tt | 0.2127 mV | extracted pixel | met |
| check_shift | 5 mV at most | slow | 0.2315 mV | extracted pixel | met |
| check_shift | 5 mV at most | fast | 1.488 mV | extracted pixel | met |

<!-- end of figures -->

A second CI run, on commit 0ffcd3f, gave the same value for every row.

The sequencer's rows come from its Icarus testbench (RTL) and from the stock ORFS flow (routed netlist), which times the slow and fast digital corners itself, so they carry the tt label of a row with no analog corner. The model row compares the Python model, fed from block runs at tt, with the transistors' recon run at tt.

## Power

The power per pixel counts every source of the column, control lines included, over one frame, a quarter of it to each pixel, and the idle current for the rest of the 33 ms frame period. The specification binds it at tt (2 nW at most).

| corner | power per pixel | runs |
|---|---|---|
| tt, 1.2 V, 27 C | 0.575 nW (0.576 to 0.583 nW over seeds 1 to 3) | recon |
| slow, 1.08 V, -20 C | 0.286 to 0.287 nW over seeds 1 to 3 | recon |
| fast, 1.32 V, 85 C | 4.85 to 5.58 nW over seeds 1 to 3 | recon |
| fast, 1.08 V, 85 C | 3.26 nW | recon |

The figures are from the CI run of 2026-12-21 on commit efabc01, and the co-simulated runs of the same CI run give 0.576, 0.287 and 4.90 nW at tt, slow and fast. At fast and 85 C the leakage of the always-powered latch and of the sleeping comparators sets the power, so a sensor that runs hot draws about ten times the typical figure.

## Main curves

![reconstruction error against photocurrent, model](model_reconstruction.png)

The model's reconstruction error of pixel 4 over 60 currents from 0.1 full scale to the extension limit at tt, slow and fast, with the recon bench's two-point fit at 0.25 and 7 full scale (doc/model_records.md, made by `make model-records` from the parameter files of `make model-params`). The steps fall at the exponent boundaries, where t_int changes by the integration ratio. The transistor-level recon at tt (doc/recon.png) and the model agree within 0.63 (model_agreement in the table above)% on the eight recon currents.

![SNR against photocurrent, model](model_snr.png)

The SNR of pixel 4 from the model, with shot noise of the signal and dark drift, the two resets' kT/C noise and the readout chain's noise. It dips by about 4.3 dB at each reset boundary, because a pixel just past a boundary integrates for a shorter time. The noise figures are estimates from .noise, since ngspice has no periodic noise analysis.

![pixel layout](pixel_layout.png)

The drawn pixel, 41.8 by 69.3 um (2899 um2), 148 transistors. Its extraction is simulated in every column figure above.

## Trim procedure

Each chip is trimmed once, at 27 C and 1.2 V, and then keeps its vth over the whole supply and temperature range. Before trim, the comparators' trip points differ by their offsets (9.3 mV sigma over 30 mismatch seeds at tt in the offset bench, the CI run of 2026-12-21 on commit efabc01, `signoff run`), and the four pixels of one column spread by up to about 37 mV.

1. Reset all four pixels, wake the comparators 300 ns before a strobe, and light each pixel so that its sense node falls by a known drop before the strobe.
2. Bisect each pixel's drop until its comparator flips, in six steps over 40 to 232 mV of light, which leaves the trip point within 1.5 mV. Read each trip-point drop as the pixel's post-reset level less its sense level at the flip.
3. Set vth = vth_start + (largest trip-point drop) - V_t, with the target V_t = 100 mV.

The target follows from the threshold rule. A pixel reset at checks 1 and 2 that lies just under its own trip point at check 3 ends its exposure with its drop times (ts(4) - tr(2)) / (t3 - tr(2)) = 2.27, so with the select kick and check shift the trip-point drop must stay under about 130 mV for the end drop to stay under 300 mV. The trim measures each comparator's own trip point, so the offset spread enters only through the largest of the four, and V_t = 100 mV keeps 30 mV for the drift of the trip point from the trim point to each corner. The margin bench checks it on transistors at every corner with three seeds (end_drop_margin, worst 256.6 (slow, the CI run of 2026-12-21 on commit efabc01) mV against 300 mV), and the model's trim record over 1000 offset draws finds no column whose worst pixel would end above 300 mV (doc/model_records.md).

Worked example, from the recon run at tt, seed 2, of the CI run of 2026-12-21 on commit efabc01: the search started with vth at 0.875 V and found the four trip-point drops at 117.6, 107.0, 98.9 and 117.6 mV, so the offsets of this column spread over 18.7 mV. The largest drop, 117.6 mV, sets vth = 0.875 + 0.1176 - 0.100 = 0.8926 V (the run prints vth_trim_v = 0.892628). Pixels 1 and 4 then trip at a drop of 100 mV and pixels 2 and 3 at 89.4 and 81.3 mV, all below the 130 mV ceiling. Over the corners and seeds of the CI run vth_trim_v lay between 0.887 and 0.895 V.

## Unmet and open items

Every binding row of the specification is met at every corner it names in the CI run above. What is not met or not finished:

- Read noise (stretch, 0.8 mV rms) is missed at tt (0.82 mV) and fast (0.89 mV). At fast each reset's kT/C gives 0.58 mV, so the two resets of a delta-reset read give 0.82 mV before the readout chain adds its 0.24 mV a sample. The figure is an estimate from .noise. At slow the chain run's operating point is still found only by ngspice's transient fallback, which the CI run notes, so the slow figure rests on an unsettled point.
- Comparator offset sigma before trim (stretch, 5 mV) is 9.3 mV over 30 seeds at tt. Three recorded attempts did not reach it without moving the trip point too far between the trim point and slow (doc/failures/pixel-offset.md). The trim measures each comparator, so the offset costs margin, not function.
- The locked reconstruction rows are judged on the recon bench, whose control lines come from the PWL timing table. The same column driven by the sequencer RTL through d_cosim (recon_cosim) meets its rows at tt, slow and fast without mismatch in CI (0.91, 0.52 and 1.25% error, against 0.99% for the PWL run at tt). With seeds 1 to 3 at every corner, run outside CI, its worst error was 1.60% at fast with no saturated pixel.
- Some recon runs of the schematic with estimated wire loads stopped with 'timestep too small' (2 of 30 seeds at tt and at slow). No run of the drawn pixel's extraction has stopped so far, but that seed record was cut short at 49 of 90 seeds (doc/recon_seeds_extracted.md).
- The whole CI run took 34 minutes on 8 cores, over the 30 minutes aimed for.
- Power at fast and 85 C is 4.9 to 5.6 nW a pixel. The specification binds power at tt alone.
- The sequencer's DRC in its flow runs without the kit's global density rules, which the chip's own fill must meet.

The pending list (signoff/pending) holds each of these with its reason.

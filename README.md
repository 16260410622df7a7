# tidal-snap

tidal-snap is a four-pixel snapshot wide-dynamic-range pixel column for a machine-vision sensor on IHP SG13G2. Every pixel integrates for the same 64 us exposure, checks its own sense node against a threshold at fixed times and resets itself at a check when it would otherwise saturate before the end. The number of resets is a thermometer exponent, and the delta-reset mantissa scaled by its integration time gives back the photocurrent. The column runs in one of two modes, chosen for each frame at the sequencer's checks5 input: three checks at T/2, 3T/4 and 7T/8, as the specification asks, for about 18 dB of extension, or five checks for about 30 dB.

```
               vrst  vth                         controls (cond_reset, sleep, strobe, update,
                 |    |                          write1..5, row_reset[p], select[p])
   +-------------+----+------------------------------------------+
   | pixel p (x4, drawn)                                          |
   |  photodiode --- sense --+-- own reset PMOS -- mid -- vrst    |
   |                         |      (mid held at vrst while the   |
   |                         |       enable is on)                |
   |                         +-- follower --- row select ------------+---- column
   |                         +-- StrongARM comparator (vs vth)    |  |
   |                                  |                           |  |
   |                F, e1 .. e5 latch --> reset enable            |  |
   +--------------------------------------------------------------+  |
                                                                     |
   column_bias (drawn): 1 uA sink while bias_on  --------------------+
   sample_hold (drawn): signal and reset holds per pixel, clear,     |
                        read[p]  ------------------------------------+--> vsig, vrst_out
```

The column is hand-written SPICE in sg13_lv MOS with the kit's cap_cmim and rhigh. Each block is one file in `cells/`, with the reason for every device size beside it. All three blocks are drawn, by short klayout.db scripts that place the kit's PCells one at a time (`layout/pixel.py`, `layout/column_bias.py`, `layout/sample_hold.py`), and each is no wider than the pixel's 41.8 um pitch, so the readout sits below the four pixels. Every column bench simulates the three extractions. What joins them stays a schematic: `cells/column.spice` places the blocks with the vth decoupling capacitor and the estimated wire loads of the lines that run the whole column, and those loads stay estimates until the column is assembled. Each drawn block has its own configuration of kind analog, with DRC, LVS and a row on the block alone. A reset ends when the pixel's enable falls (row_reset, or cond_reset with F set). A short PMOS holds the mid node of the reset pair at vrst until then, so there is no global reset device and no reset_n line.

The control lines come from `rtl/sequencer.sv`, a synthesisable SystemVerilog sequencer on a 10 MHz clock with every output registered. It passes its Icarus testbench against the timing tables of both modes and the stock ORFS flow on ihp-sg13g2. Every column bench that the specification's reconstruction, saturation and power rows read (recon), the five-check column benches (recon_five, recon_five_to_three) and the extension benches (drx, drx_five) drive the column from the RTL through ngspice's d_cosim and Icarus Verilog, and check every control line's first edge and high level (see Sequencer co-simulation below). The Python model in `model/` predicts the exponent, t_int, mantissa, reconstruction, threshold rule and SNR of any photocurrent in either mode, from block runs at the same corner and the mode's timing table (doc/model.md, doc/model_records.md).

A chip is trimmed once, for both modes. At 27 C and 1.2 V the four comparators' trip points are found against their own post-reset levels, and vth is set so that the pixel with the largest trip-point drop sits at V_t = 94 mV. The column benches run that trim inside the deck for each corner's process and mismatch sample and then hold vth at the corner's own supply and temperature (doc/corners.md). The frame timing of each mode is a table (`benches/frame_timing.toml`, `benches/frame_timing_five.toml`) that `benches/frame_timing.py` turns into the PWL sources of the one-pixel benches and into the breakpoints of the co-simulated runs. The reconstruction that the benches use is `model/reconstruction.py`.

## Modes

checks5 is registered at the clock edge that accepts start, so a change inside a frame takes effect at the next start. Checks 1 to 3 are the same in both frames, so every row of the three-check mode holds as it did.

| mode | checks5 | checks at | releases tr(1) to tr(n) | largest unsaturated current over a plain pixel's, by timing |
|---|---|---|---|---|
| three-check | 0 | 32.0, 48.0, 56.0 us | 33.0, 49.0, 57.0 us | 64.8 / 7.9, 18.3 dB |
| five-check | 1 | 32.0, 48.0, 56.0, 60.2, 62.4 us | 33.0, 49.0, 57.0, 60.7, 62.9 us | 64.8 / 2.0, 30.2 dB |

Checks 4 and 5 run a cycle of 0.5 us from strobe to release (sleep low 300 ns ahead, strobe 300 ns, update and write in its second and third 100 ns, cond_reset 200 ns), against 1.0 us at checks 1 to 3, so that the fifth reset ends at 62.9 us, before bias_on rises at 63.0 us. The largest unsaturated current integrates from the last release to pixel 4's signal sample at 64.9 us, which sets the extension.

An exponent bit changes only at its own write, and the latches have no reset. In the three-check frame a clearing cycle therefore follows the third conditional reset (strobe at 57.4 us, no conditional reset). Every pixel with F set has just been reset and decides "above", so update clears F everywhere, and write4 and write5 then write 0 into e4 and e5. Without it a pixel would keep the e4 and e5 of the last five-check frame, or of power-up, and a count of ones would read n = 2 for a dark pixel. In either mode the exponent is the count of ones of e1 to e5.

| resets n | tr(n) | t_int of pixel 1 | t_int of pixel 4 | mode |
|---|---|---|---|---|
| 0 | 0.1 us | 63.5 us | 64.4 us | both |
| 1 | 33.0 us | 30.6 us | 31.5 us | both |
| 2 | 49.0 us | 14.6 us | 15.5 us | both |
| 3 | 57.0 us | 6.6 us | 7.5 us | both |
| 4 | 60.7 us | 2.9 us | 3.8 us | five-check |
| 5 | 62.9 us | 0.7 us | 1.6 us | five-check |

t_int = ts(p) - tr(n) - dt, with ts(p) = 63.7 + 0.3 p us the end of pixel p's signal sample and dt = 0.4 us from the delta reset's release to the end of its reset sample.

## Results

The figures are from the CI run of 2026-12-21 on commit c49e850 (`.ci/run` in a fresh clone with an empty HOME, which calls `signoff run` on every configuration in `signoff/`; all four ended in SIGNOFF PASS). "Extracted" means the capacitance extraction of all three drawn blocks (pixel, column_bias and sample_hold), joined by the column's schematic with its estimated wire loads. signoff labels these column benches "configured" in its tables, because their decks include the column's schematic around the drawn blocks. The datasheet (doc/datasheet.md) lists every row at every corner.

Three-check mode, the specification's rows and the project rows that go with them:

| row | limit | result | where | view | bench, longest analysis time in CI |
|---|---|---|---|---|---|
| reconstruction, eight currents from 0.25 to 7 times full scale | 3% at most | 0.81% | tt | extracted, co-simulated | recon, 121 s |
| the same with mismatch, three fixed seeds at each corner | 5% at most | 2.04% worst | fast, seed 3 (0.66 to 2.04% over the nine runs) | extracted, co-simulated | recon |
| saturated pixels, the same runs | 0 | 0 in every run | tt, slow, fast with their seeds | extracted, co-simulated | recon |
| average power per pixel, column only, sequencer logic not included | 2 nW at most | 0.69 nW | tt | extracted, co-simulated | recon |
| dynamic-range extension | 17 dB at least | 18.31 dB worst | fast (18.36 dB at tt and slow) | extracted, co-simulated | drx, 60 s |
| sense-node swing followed linearly | 300 mV at least | 485 mV worst | slow (up to 551 mV at fast) | extracted | swing, 8 s |
| dark droop over one exposure | 15 mV at most | 5.19 mV | fast | extracted | droop, 5 s |
| wake-up to a correct decision | 200 ns at most | 45.8 ns worst | slow | extracted pixel | wakeup, 18 s |
| net shift of a check cycle, clearing cycle included (both configurations) | 5 mV at most | 1.45 mV worst | fast | extracted pixel | shift, 41 s |
| sleep current per pixel, five exponent bits | 5 nA at most | 3.90 nA | fast | extracted pixel | sleep, 7 s |
| model against transistors on the reconstructed value, eight recon currents | 2% at most | 0.41% | tt | model, extracted | model |
| sequencer testbench failures, both modes | 0 | 0 | | RTL | sequencer |
| worst setup and hold slack at slow and fast, 5% derate | 0 ns at least | 0.108 ns (hold at fast) | | routed | flow |
| routing violations and DRC markers | 0 | 0 | | routed | flow |
| end drop at the worst check of either mode, trimmed (project row) | 300 mV at most | 265.1 mV worst | slow, seed 3, check 5 of the five-check mode (244.2 mV at check 3) | extracted | margin, 28 s |
| reconstruction at fast, 85 C and 1.08 V (project row) | 5% at most | 3.43% | fast, 1.08 V | extracted, co-simulated | recon |
| swing at fast, 85 C and 1.08 V (project row) | 300 mV at least | 578 mV | fast, 1.08 V | extracted | swing |
| dark droop at fast, 85 C and 1.08 V (project row) | 15 mV at most | 12.6 mV | fast, 1.08 V | extracted | droop |
| control lines' first edges against the table, and high levels (project rows) | 5 ns, 5 mV at most | 0.5 ns, 0.05 mV worst | every recon run | extracted, co-simulated | recon |
| ones in e4 or e5 in a three-check output slot, every pixel started at e4 = e5 = 1 (project row) | 0 | 0 in every run | every recon run | extracted, co-simulated | recon |
| read noise at the sense node, .noise estimate (stretch) | 0.8 mV at most | 0.81, 0.75, 0.88 mV, missed at tt and fast (pending) | tt, slow, fast | extracted | noise, 1 s |
| comparator offset sigma before trim (stretch) | 5 mV at most | 8.4 mV, missed (pending) | tt, 30 seeds | extracted pixel | offset, 7 s a seed |
| pixel DRC and LVS (signoff/pixel.toml) | zero errors, a match | 0 DRC errors, LVS match, SIGNOFF PASS | | drawn | make layout and signoff |

Five-check mode (checks5 high), project rows:

| row | limit | result | where | view | bench, longest analysis time in CI |
|---|---|---|---|---|---|
| reconstruction, eight currents from 0.25 to 28 times full scale, two-point fit | 3% at tt, 5% at slow and fast | 1.12, 0.89, 1.55% | tt, slow, fast | extracted, co-simulated | recon_five, 134 s |
| saturated pixels, the same runs | 0 | 0 | tt, slow, fast | extracted, co-simulated | recon_five |
| average power per pixel, column only, sequencer logic not included | 2 nW at most | 0.71 nW | tt | extracted, co-simulated | recon_five |
| dynamic-range extension | 29 dB at least | 30.55 dB worst | fast (30.57 dB at tt and slow) | extracted, co-simulated | drx_five, 69 s |
| dark droop over one exposure | 15 mV at most | 5.74 mV, and 13.2 mV at 1.08 V | fast, and fast at 1.08 V | extracted | droop_five, 5 s |
| ones in e4 or e5 in the three-check frame after a five-check frame, checks5 dropped inside the first | 0 | 0 | tt | extracted, co-simulated | recon_five_to_three, 126 s |
| model against transistors on the reconstructed value, eight recon_five currents | 2% at most | 0.60% | tt | model, extracted | model_five |

In an image sensor's terms (the datasheet's "Sensor figures", generated by `benches/sensor_table.py`), the sense node carries 25.02 fF at tt, so the conversion gain is 6.40 uV/e- and the full well at the 300 mV swing is 47,800 e-. The temporal dark noise is 127 e- rms (the noise bench's .noise estimate), the dynamic range is 69.7 dB with three checks and 81.6 dB with five, and the largest SNR is 45.2 and 43.0 dB. The capacitance comes from the model's block run on the three extracted blocks (`make model-params` at commit 3f64323), the noise (all three blocks extracted) and the dark current (-65 fA at 27 C and -198 fA at 85 C, which raises the dark node, pixel and column_bias extracted) from `make sensor-table-runs` at commit 406bfd3, and the dynamic range and SNR from the model. The benches keep the specification's 94 pA as their unit of full scale, while the node's own 300 mV over the exposure takes 117.3 pA.

The readout's own configurations, each on its drawn block alone:

| row | limit | result | where | configuration |
|---|---|---|---|---|
| bias_settle_ns, bias_on to the sink current within 1% of its final value, into the column at the post-reset level | 500 ns at most | 179.5, 225.5, 147.5 ns | tt, slow, fast | signoff/column_bias.toml (drawn column_bias, schematic pixels) |
| hold_droop_mv, the largest difference between the changes of one pixel's two holds from their own samples to the read, both orders | 0.3 mV at most | 0.059, 0.053, 0.096 mV | tt, slow, fast | signoff/sample_hold.toml |
| read_memory_mv, one pixel's output difference after a dark and after a full-scale slot | 0.5 mV at most | 0.007, 0.018, 0.012 mV | tt, slow, fast | signoff/sample_hold.toml |
| DRC and LVS of each block | zero errors, a match | 0 errors, a match | | both |

With all three blocks extracted the reconstruction error at tt is 0.81%, against 0.83% in the CI run of commit 7dd0b1e with the readout as schematics, and the worst seed at fast is 2.04% against 2.12%. The five-check mode reads 1.12% at tt against 1.09% then, and fast at 1.08 V 3.43% against 3.33%. The drawn sample_hold cost two layout mends on the way. Its first drawing gave each row of holds its own riser length, and so its own readout gain, and recon read 1.69% at tt (failure note "Each row of holds read with its own gain"). With equal risers it still read 1.18%, because vrst_out's stubs crossed the vsig track and the outputs differed by 0.4 fF, so the first slot of a frame kept a share of the idle outputs' level (failure note "Outputs of unequal capacitance kept a share of the cleared level"). The power per pixel rose from 0.64 to 0.69 nW at tt with the readout's wiring. The model rows take their parameters from block runs in the same CI run. The parameter files in `model/params/` and the model's records of both modes (doc/model_records.md) come from block runs on all three drawn blocks (`make model-params` at commit 3f64323), which give the sense node 25.0 fF at tt.

The recon bench also prints post_reset_spread_mv (0.33 mV) and select_kick_mv (3.1 mV) at tt, and vth_trim_v (from 0.888 to 0.907 V over the corners and seeds of the CI run). Power at fast is printed too (5.4 to 6.2 nW), but the specification binds power at tt alone. The faults check replayed four planted faults, each caught by its row on a short bench: the column bias resistor drawn short in the cell and its layout script (swing, 172 to 276 mV at the three corners), pixel 2's reset hold drawn a tenth as wide in the cell and its layout script (read_memory_mv in signoff/sample_hold.toml, 40.3 to 42.6 mV), each exponent write decoded two clocks late (sequencer_bench, 58 failures) and, in signoff/pixel.toml, the input pair's dummies tied to the tail (LVS). No fault replays a column run.

The whole `.ci/run` took 8.7 minutes on 8 cores and 60.1 CPU-minutes (user 59 min 51 s and system 13 s, from `time bash .ci/run`, which the run also prints with the shell's `times`), against the 30 minutes and 2 CPU-hours aimed for. The model_five bench, new in this run, adds one block run and one recon_five run. The analysis times in the table are the time that ngspice reports for its analyses in one run, with up to eight runs sharing the machine. In signoff/tidal_snap.toml the plain decks add up to about 2,820 s, 1,280 s of it in the eleven recon runs (the locked rows with their seeds and the fast 1.08 V row), 520 s in recon_five and the mode change, 370 s in drx and drx_five, 230 s in margin's nine runs and 180 s in the offset bench's 30 seeds. The model and model_five benches run ngspice themselves and are not in that count. The CI run of commit 4500c96 took 9.5 minutes and 64.6 CPU-minutes with the same figures to the fourth digit, and earlier CI runs took 30 to 46 minutes, with analysis times for the same benches two to three times longer, more than the changes below account for. doc/step_comparison.md counts where a column run's time points go (68% in the check cycles and the readout, which a longer largest step cannot remove) and records the changes made for CPU time: offset's search in 7 runs a seed in place of 11 and margin at ngspice's default chgtol, each with the same figures, and the narrow-hold fault on a short bench in place of a whole recon run. Every co-simulated deck keeps its 50 ns step: 500 ns moved a slow recon seed by 0.16 points, and drx_five at slow stopped at it once (failure note "drx_five stalled at slow on the co-simulation's first output").

CI runs seeds 1 to 3 at each corner in the three-check mode. Outside CI, `make recon-seeds` runs 30 seeds at each corner and `make recon-five-seeds` 10 seeds of recon_five at each corner, both with all three blocks drawn and extracted and the column driven by the sequencer RTL. Their records (doc/recon_seeds_extracted.md and doc/recon_five_seeds.md, made at commit 9d8820b, which has the column of the CI run below) hold every one of the 90 and 30 runs. None stopped and none saturated a pixel. The worst errors were 1.02%, 0.90% and 2.25% at tt, slow and fast in the three-check mode (seeds 3, 29 and 24) and 1.40%, 1.46% and 2.60% in the five-check mode (seeds 5, 5 and 6), against 5%. Earlier records on the schematic are doc/recon_seeds_schematic.md and doc/recon_five_seeds_schematic.md. On the schematic with estimated wire loads 2 of 30 seeds stopped with 'timestep too small' at tt and 2 of 30 at slow, and the cause of those stops is still open on the pending list.

![recon at tt](doc/recon.png)

The plot is made from the CI run's recon folder at tt by `python3 benches/plot_recon.py build/signoff/tidal_snap/spec/recon/tt`. It shows the four sense nodes of frame 1, with their conditional resets and the clearing cycle at 57.4 us, and the error of every reconstructed current with its five exponent bits.

## The drawn pixel

![pixel layout](doc/pixel_layout.png)

The pixel is 2899 um2 (41.8 by 69.3 um), the same outline as the three-bit pixel, with 188 transistors in nine rows, counting the input pair's fingers and dummies. Exponent bit 4 and most of bit 5 sit right of the comparator, and bit 5's PMOS sit in the reset row, more than 9 um from the sense track. It passes the kit's KLayout DRC and signoff's LVS, and its extraction (`signoff extract signoff/pixel.toml pixel` on the layout of commit 7dd0b1e, read from build/extracted/pixel.spice) adds 2.64 fF of wiring to the sense node (1.66 fF of it to vss, 0.41 fF to vdd and 0.39 fF to vth). The sense node runs on one short track with an empty level on each side. Nets that step for good (flag, flag_n, e1 to e5 and each bit's inverted output) keep their risers 5 um from it and never run a track beside it, so the extraction writes no capacitor from sense to flag, e1 to e5, update or write1 to write5, 5 aF to flag_n and 7 aF to strobe. The whole pixel carries 455 fF of wiring, and the comparator's above output couples 1 aF to sense. The comparator's input pair is drawn vth-sense-sense-vth with a dummy at each end, and its cascodes, cross-coupled pairs and precharge devices are mirrored about one axis. The dummy load of the comparator's below output sits beside that output's buffer, so below carries 5 fF of wiring (doc/failures/layout-below-load.md). `make layout` builds build/layout/pixel.gds in about 4 s, and `make layout-plot` redraws the plot above.

## The drawn readout

![column_bias layout](doc/column_bias_layout.png)

column_bias is drawn in three rows. The mirror's diode and sink (8/8 um each, drawn as two 4/8 um halves) form a common-centroid pair over the lower two rows, diode and sink in the bottom row and sink and diode above them, with a 4/8 um dummy at each row end. The top row holds the enables, the pull-down, the keeper, the PMOS pair in its own well and the rhigh reference, one serpentine of ten 20 um stripes between two dummy stripes. The block is 38.3 by 41.2 um (1577 um2), and its extraction puts 10.3 fF of wiring on the column and 36.1 fF on the mirror's gate (`signoff extract signoff/column_bias.toml column_bias` on the layout of commit 4500c96, failure note "Column bias wider than the column pitch").

The row on the block alone is bias_settle_ns, from bias_on rising to the sink current within 1% of its final value (the mean from 2.8 to 3.0 us after bias_on). Its bench (`benches/bias_settle.sp`) loads the drawn block with the real column at the post-reset level: four pixels (schematic, since the configuration holds column_bias alone) with their sense nodes at 1.0 V and pixel 1 selected, the 40 fF column wire and sample_hold. The first signal sample starts 0.8 us after bias_on, so a sink still settling then would give pixel 1 alone an offset. In the CI run of commit c49e850 it settled in 179.5, 225.5 and 147.5 ns at tt, slow and fast, with the sink's final current at about 1.5 uA at tt, against 500 ns, and the block passed DRC and LVS.

The eight 234 fF holds (cap_cmim, 12.5 um square) form two columns of four rows, so that the block fits under the pixel's 41.8 um pitch. Each row holds one pixel's signal and reset side by side, and the pairs swap sides from row to row:

| row | left | right |
|---|---|---|
| 4 (top) | reset4 | signal4 |
| 3 | signal3 | reset3 |
| 2 | reset2 | signal2 |
| 1 | signal1 | reset1 |

The signal holds and the reset holds therefore share one centroid in both directions. A TopMetal1 vss grid surrounds every hold, because 1.0 fF between neighbouring top plates was enough to break read memory (failure note "Neighbouring holds coupled through their top plates"). Each top plate drops to a Metal5 island cut out of the common bottom plate, and a Metal4 riser takes it down under the bottom plate to its switch pair, with a vss strip between every two risers. The 17 switches sit in one row below the array, each column's four pairs under that column and the output clear between them, and every track runs below the switch row. vsig and vrst_out run the block's full width between two vss tracks.

The block is 36.9 by 92.2 um (3402 um2). In the CI run of commit c49e850 it passed DRC and LVS and gave hold_droop_mv of 0.059, 0.053 and 0.096 mV and read_memory_mv of 0.007, 0.018 and 0.012 mV at tt, slow and fast, and the narrow-reset-hold fault moved read_memory_mv to 40.3 to 42.6 mV. Every hold's riser runs up to the top row's island, past its own where it is shorter, because risers of their own row's length gave the rows 7.7 to 16.6 fF of wiring and so four readout gains 0.7% apart (failure note "Each row of holds read with its own gain"). Each vsig stub also runs on past its track to the vrst_out track's level, because vrst_out's stubs cross the vsig track on their way down, and outputs 0.4 fF apart kept a share of the cleared level (failure note "Outputs of unequal capacitance kept a share of the cleared level"). The block's extraction (`signoff extract signoff/sample_hold.toml sample_hold` on the layout of commit 4500c96) puts 16.55 to 17.01 fF of wiring on the eight holds, 10.18 fF on vsig and 10.17 fF on vrst_out. The largest coupling between two holds is 0.006 fF, between neighbouring switch pairs (failure note "Hold risers coupled between neighbouring switch pairs").

![sample_hold layout](doc/sample_hold_layout.png)

### Areas

| block | width x height | area |
|---|---|---|
| pixel | 41.82 x 69.31 um | 2899 um2 |
| column_bias | 38.26 x 41.22 um | 1577 um2 |
| sample_hold | 36.88 x 92.23 um | 3402 um2 |
| vth decoupling capacitor (cap_cmim, 18 x 18 um, not drawn) | 18 x 18 um plate | 324 um2 |
| column: four pixels, the readout and the capacitor, as a sum | | 16,897 um2 |
| column, the blocks stacked at the pixel's pitch | 41.8 x about 430 um | about 18,000 um2 |

The areas of the drawn blocks are signoff's area figures (CELL.area_um2) of the layouts of this commit. The column has not been assembled, so its rows are a sum and an outline of the blocks stacked below one another with the capacitor's plate, before any wiring between them.

## The sequencer

`rtl/sequencer.sv` makes every control line of the column from clk (10 MHz), rst_n, start and checks5. A start seen at a clock edge while idle is registered together with checks5, and the next edge raises the frame reset, which is t = -1.0 us of the timing tables. A start during a frame is ignored, and so is a change of checks5 until the next start. With checks5 low the frame follows `benches/frame_timing.toml` (three checks and the clearing cycle), and with checks5 high it follows `benches/frame_timing_five.toml`. One frame counter drives a decoder of clock windows, and every output, valid included, comes from its own register.

| port | dir | function |
|---|---|---|
| clk, rst_n, start | in | 10 MHz clock, asynchronous reset (low), frame start |
| checks5 | in | mode of the next frame (1 for five checks), registered with start |
| sleep, strobe, update, write[5:1], cond_reset | out | checks and exponent writes, all pixels |
| row_reset[4:1], select[4:1] | out | frame and delta resets, row selects |
| bias_on, sample_signal[4:1], sample_reset[4:1], clear, read[4:1], valid | out | readout |

After reset every output is at its idle level (sleep high, every other line low).

The testbench (`tb/sequencer_tb.sv`) takes its reference from both timing tables through `tb/frame_reference.py`, which writes an include file into the run folder. The bench compares every output with the table of the frame's mode after every clock edge, so an edge one clock off, a missing pulse and an extra one each count as a failure. It also checks that the outputs move only on clock edges, that read[p] rises exactly 100 ns after clear falls, that valid is the OR of the read lines, and the check times. It runs six frames: a three-check frame with starts in its middle and last clock and checks5 raised inside it, a five-check frame from a start held for three clocks with checks5 dropped one clock after it was taken, a three-check frame, a five-check frame reset inside check 4 while strobe and write4 are high (every output must be known and idle at once and stay idle), and one frame in each mode after that reset. `make sequencer` runs it.

`make flow` (`flow/run.sh`) runs the stock ORFS ihp-sg13g2 platform on the RTL in build/flow. It repairs at the slow and fast corners, with a 100 ns clock, a 5% derate, start, checks5 and rst_n arriving up to 50 ns after the clock and every output settled within 5 ns into 50 fF. It then times the routed result with each corner loaded alone, checks that every output port is driven from a register through buffers or inverters at most, and adds the router's violations to the markers of the kit's DRC deck. The deck runs without its global density rules, as a block's sign-off DRC does, because they are met by the fill of the chip.

| row | limit | result | run |
|---|---|---|---|
| sequencer bench failures, both modes | 0 | 0 | the CI run of commit c49e850 |
| worst setup and hold slack at slow and fast | 0 ns at least | 0.108 ns, hold at fast (setup 3.51 ns at slow) | the same run |
| routing violations and DRC markers | 0 | 0 | the same run |

## Using it

| command | what it does |
|---|---|
| `make test` | builds the layout, runs the unit tests and then `signoff run` on every configuration in `signoff/`, as CI does |
| `make recon`, `make recon-five`, `make recon-five-to-three` | quick PWL-driven runs of the whole column for two frames at one corner (`CORNER=tt` by default), in the three-check mode, the five-check mode and the mode change; CI runs the co-simulated decks instead |
| `make bench BENCH=recon CORNER=slow` | runs any one bench of `signoff/tidal_snap.toml` at one corner, the co-simulated recon included |
| `make datasheet` | the datasheet's figure table from the values of the last `make test` (`RUN="..."` names the run) |
| `make layout`, `make layout-plot` | draws the three blocks into build/layout/ (`make layout-pixel` draws one), and plots them into doc/BLOCK_layout.png |
| `make recon-seeds` | recon over 30 mismatch seeds at tt, slow and fast, recorded in doc/recon_seeds_extracted.md (96 recon runs with each corner's nominal and 1.08 V runs; `SEED_JOBS=2` gives each corner two cores, `SEED_CORNERS=tt,slow` runs some corners, `SEED_COLLECT=--collect` only remakes the record); it fails on an error over 5%, a saturated pixel or a stop |
| `make recon-five-seeds` | recon_five with 10 seeds at tt, slow and fast, recorded in doc/recon_five_seeds.md; it fails on an error over 5%, a saturated pixel or a stop |
| `make drx-bisection` | both modes' extension limits by bisection with the PWL drivers, outside CI, against the two-frame figure of drx and drx_five (doc/drx.md) |
| `make crossings` | the short benches and recon at the crossings of the specification's ranges, for doc/corners.md |
| `make margin-edge` | pixel 4 placed 1 mV short of its own trip point at check 3, at slow |
| `make sequencer`, `make flow` | the sequencer's testbench in both modes, and its stock ORFS flow with slack and violations |
| `make model-params`, `make model-records` | the model's block runs at tt, slow and fast into `model/params/`, and the model's records of both modes in doc/model_records.md and its two plots from them |
| `make sensor-table-runs`, `make sensor-table` | the noise bench and the dark-current bench (27 and 85 C) at tt, and the datasheet's sensor figures from them and `model/params/tt.json` |
| `make leakage-sweep`, `make timing` | the off-current sweep in doc/leakage_sweep.md, and the generated timing files of both modes and the mode change from their tables |

The project needs ngspice with its Icarus Verilog bridge (`ivlng.so` and `ivlng.vpi`), KLayout with its Python module, Icarus Verilog, OpenROAD-flow-scripts with its ihp-sg13g2 platform under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy, pytest and matplotlib, and the `signoff` command. `signoff` is the project's sign-off tool: it runs the benches at the typical, slow and fast corners, with fixed-seed mismatch where a row asks for it, checks the drawn pixel's DRC and LVS, simulates its extraction, and holds each figure to the locked limits. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the pending list, which is not a sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | pixel, column_bias, sample_hold and the column that joins them |
| `layout/` | the klayout.db script of each drawn block and the plot script |
| `rtl/`, `tb/` | the sequencer, its testbench and the generator of its reference |
| `flow/` | the sequencer's ORFS configuration, constraints and timing script |
| `benches/` | one ngspice deck per bench, the shared column, drx and droop bodies, the model bench and its block decks, the trim, the co-simulation top and its ngspice side, the photodiode bench model, both modes' timing tables and their generator, the recon post script, the seed record, the crossing configuration |
| `model/` | the reconstruction (exponent, integration time, two-point fit), the error and noise model, its parameter files (doc/model.md) |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | pytest, with hand-written inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, corners and trim, the extension benches, seed records, off-current sweep, notes on each design failure |

## Photodiode bench model

The photodiode is a bench model, not part of the IP. It is the area and perimeter parts of the kit's p+/n-well diode (dparea and dpperim of a 5.6 um square dpantenna) with the n-well on the sense node, 20.0 fF at 1.0 V and 27 C, and a PWL photocurrent. We do not use the kit's n+ antenna diode, because its soft-breakdown fit leaks 77 pA at 1.0 V and 27 C, close to full scale (`doc/failures/photodiode-dark-current.md`). The corner part of dpantenna is left out because its node without capacitance stalled the simulator (`doc/failures/pixel-timestep.md`).

## Simulator options

Every bench runs with gmin = 1e-15 (the default 1e-12 across the photodiode discharges the sense node by several mV an exposure), gear integration, reltol = 1e-4, abstol = 1e-14 (the sense node carries pA) and the KLU solver. The noise bench alone goes back to Sparse, because KLU breaks .noise. The drx decks let ngspice use a trtol of 3 with the co-simulation, which cut their analysis by about a fifth and moved no limit by more than 0.01% (doc/drx.md). Some recon seeds still stop with 'timestep too small'. The cause is a Newton iterate that runs away on a stack node outside the rails, where the MOS model has no voltage limiting (`doc/failures/pixel-timestep.md`), and the seed records list every stop.

## Sequencer co-simulation

The recon, recon_five, recon_five_to_three, drx and drx_five benches take their control lines from `rtl/sequencer.sv`, through ngspice's d_cosim model and Icarus Verilog. The recon decks include the same column, light, trim and measures (`benches/recon_column.spice`) and the same line checks (`benches/recon_lines.spice`), and differ only in the mode of each frame and the light. `benches/sequencer_cosim.spice` holds the d_cosim instance, its bridges and the table breakpoints, and `benches/cosim_top.sv` wraps the sequencer with one input and one output vector and makes its 10 MHz clock. The include compiles it with iverilog into the run's own folder before the first run. d_cosim gives the first node that a vector port lists its leftmost bit, so the top builds each vector as a concatenation in the order of the instance.

| port | bits | nodes in the d_cosim instance, first to last |
|---|---|---|
| controls (in) | 3 | rst_n, start, checks5 |
| lines (out) | 32 | sleep, strobe, update, write1 to write5, cond_reset, row_reset1 to row_reset4, select1 to select4, bias_on, sample_signal1 to sample_signal4, sample_reset1 to sample_reset4, clear, read1 to read4, valid |

A deck sets `.param checks5_frame1` and `checks5_frame2` before it includes `benches/sequencer_cosim.spice`: 0 0 for three checks (recon, drx), 1 1 for five (recon_five, drx_five) and 1 0 for the mode change. checks5 sits at the first value from t = 0 and moves to the second 30 us into frame 1, so in the mode-change run it is dropped inside the first frame and takes effect at the second start. The same two values pick the generated table whose edges become the run's breakpoints, and any other pair stops the run.

Each column line has its own dac_bridge (0 to the corner's vdd, 1 ns edges) and 2 kOhm into the column, as the PWL sources of the other benches have, and the power figure takes each line's current from its resistor. valid stays digital. start is high across the clock edge one clock before each frame reset, and rst_n is released 0.5 us into the run, or 200 ns before the first start when the output delay puts that start earlier (at 0.19 us in the drx decks). d_cosim holds every output change for 10 ns more than the run's largest time step, because a shorter delay cut steps short and left ngspice behind the Verilog time, which the Icarus shim reports as an error. The clock rises one output delay before each 100 ns mark, so the lines still move on the marks of the table. Each co-simulated deck sets its largest time step, cosim_max_step, before it includes `benches/sequencer_cosim.spice`, and the output delay and the clock's phase follow it, because the include builds the sequencer with iverilog in the run's folder with that delay. The reconstruction decks run at 50 ns (a 60 ns delay) and drx and drx_five at 500 ns (a 510 ns delay). A 500 ns step moved recon at tt by 0.02 points of error_pct and drx by 0.001 dB, but recon at slow, seed 2 by 0.16 points, and it removes only the quiet parts' time points, because the check cycles and the readout hold most of them at any largest step (Step comparison of the co-simulated runs, which names its runs). Until its first output arrives, d_cosim drives every line low, so sleep sits low for the first delay of the run, before the first frame reset at 1 us. The table's own PWL sources sit in the deck, tied to nothing, so that every table edge is a breakpoint as in the other benches (`doc/failures/cosim-time-reversal.md`).

Icarus can run one simulation in a process, so d_cosim is placed in the final run alone. The trim's short runs end before the first frame reset, where the sequencer idles, and get its idle levels from plain sources (sleep at vdd, every other line at 0).

The run prints each line's first-edge difference from the table of its mode and reads each line's high level at the column, and `benches/cosim_lines.py` turns them into three figures. cosim_edge_ns is the largest difference of a first edge from the table, cosim_high_v the lowest high level, and cosim_high_error_mv the largest difference of a high level from vdd. The project rows cosim_first_edges (5 ns at most) and cosim_high_levels (5 mV at most) hold them on every recon run. The recon post script reads each frame's exponent on the table of that frame's mode and counts every 1 in a bit that the frame has no check for (e4_e5_ones), which the rows unwritten_bits_three_check and unwritten_bits_five_to_three hold at 0.

A co-simulated run first cost 2.7 times the PWL run at tt and did not finish at fast. The cause was a zero-volt current probe after each bridge, which made Newton take about 30 iterations a time point (`doc/failures/cosim-run-time.md`). Without the probes a co-simulated recon run took 1.28 to 1.44 times its PWL run on the schematic in single runs outside CI, because ngspice holds trtol at 1 once XSPICE devices are present.

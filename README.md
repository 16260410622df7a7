# tidal-snap

tidal-snap is a four-pixel snapshot wide-dynamic-range pixel column for a machine-vision sensor on IHP SG13G2. Every pixel integrates for the same 64 us exposure, checks its own sense node against a threshold at T/2, 3T/4 and 7T/8, and resets itself at a check when it would otherwise saturate before the end. The number of resets is a three-bit thermometer exponent, and the delta-reset mantissa scaled by its integration time gives back the photocurrent.

```
               vrst  vth                         controls (cond_reset, sleep, strobe, update,
                 |    |                          write1..3, row_reset[p], select[p])
   +-------------+----+------------------------------------------+
   | pixel p (x4, drawn)                                          |
   |  photodiode --- sense --+-- own reset PMOS -- mid -- vrst    |
   |                         |      (mid held at vrst while the   |
   |                         |       enable is on)                |
   |                         +-- follower --- row select ------------+---- column
   |                         +-- StrongARM comparator (vs vth)    |  |
   |                                  |                           |  |
   |                     F, e1, e2, e3 latch --> reset enable     |  |
   +--------------------------------------------------------------+  |
                                                                     |
   column_bias: 1 uA sink while bias_on  ----------------------------+
   sample_hold: signal and reset holds per pixel, clear, read[p] ----+--> vsig, vrst_out
```

The column is hand-written SPICE in sg13_lv MOS with the kit's cap_cmim and rhigh. Each block is one file in `cells/`, with the reason for every device size beside it. The pixel is drawn by `layout/pixel.py`, a short klayout.db script that places the kit's PCells, and every column bench simulates its extraction. column_bias and sample_hold stay schematics. A reset ends when the pixel's enable falls (row_reset, or cond_reset with F set). A short PMOS holds the mid node of the reset pair at vrst until then, so there is no global reset device and no reset_n line.

The control lines come from `rtl/sequencer.sv`, a synthesisable SystemVerilog sequencer on a 10 MHz clock with every output registered. It passes its Icarus testbench against the timing table and the stock ORFS flow on ihp-sg13g2, and the recon_cosim bench drives the column from it through d_cosim. The Python model in `model/` predicts the exponent, mantissa, reconstruction, threshold rule and SNR of any photocurrent from block runs at the same corner (doc/model.md, doc/model_records.md).

A chip is trimmed once. At 27 C and 1.2 V the four comparators' trip points are found against their own post-reset levels, and vth is set so that the pixel with the largest trip-point drop sits at V_t = 100 mV. The recon, drx and margin benches run that trim inside the deck for each corner's process and mismatch sample and then hold vth at the corner's own supply and temperature (doc/corners.md). The frame timing is a table (`benches/frame_timing.toml`) that `benches/frame_timing.py` turns into the PWL sources of the other benches. The recon bench drives the column from the sequencer RTL (`rtl/sequencer.sv`) through ngspice's d_cosim and Icarus Verilog instead, and checks every control line against the table (see Sequencer co-simulation below). The reconstruction that the benches use is `model/reconstruction.py`.

## Results

The figures are from the CI run of 2026-12-21 on commit efabc01 (`.ci/run` in a fresh clone, which calls `signoff run` on `signoff/tidal_snap.toml` and `signoff/pixel.toml`; both ended in SIGNOFF PASS). "Extracted" means the drawn pixel's capacitance extraction with column_bias and sample_hold as schematics. The datasheet (doc/datasheet.md) lists every row at every corner.

| row | limit | result | where | view | bench, longest analysis time in CI |
|---|---|---|---|---|---|
| reconstruction, eight currents from 0.25 to 7 times full scale | 3% at most | 0.99% | tt | extracted | recon, 318 s |
| the same with mismatch, three fixed seeds at each corner | 5% at most | 1.55% worst | fast, seed 2 (0.53 to 1.55% over the nine runs) | extracted | recon |
| saturated pixels, the same runs | 0 | 0 in every run | tt, slow, fast with their seeds | extracted | recon |
| average power per pixel | 2 nW at most | 0.58 nW | tt | extracted | recon |
| dynamic-range extension | 17 dB at least | 18.33 dB worst | fast (up to 18.34 dB) | extracted | drx, 630 s |
| sense-node swing followed linearly | 300 mV at least | 485 mV worst | slow (up to 551 mV at fast) | extracted | swing, 33 s |
| dark droop over one exposure | 15 mV at most | 3.93 mV | fast | extracted | droop, 17 s |
| wake-up to a correct decision | 200 ns at most | 50.5 ns worst | slow | extracted | wakeup, 59 s |
| net shift of a check cycle (column configuration) | 5 mV at most | 1.49 mV worst | fast | extracted | shift, 92 s |
| net shift of a check cycle (signoff/pixel.toml, drawn pixel alone) | 5 mV at most | 1.49 mV worst | fast | extracted | shift |
| sleep current per pixel | 5 nA at most | 3.27 nA | fast | extracted | sleep, 22 s |
| model against transistors on the reconstructed value, eight recon currents | 2% at most | 0.63% | tt | model, extracted | model, 32 s of block runs and one recon run |
| sequencer testbench failures, CHECKS 1 to 5 | 0 | 0 | | RTL | sequencer |
| worst setup and hold slack at slow and fast, 5% derate | 0 ns at least | 0.102 ns (hold at fast) | | routed | flow |
| routing violations and DRC markers | 0 | 0 | | routed | flow |
| end drop of a pixel at its own trip point at check 3 (project row) | 300 mV at most | 257 mV worst | slow, seed 2 (229 mV at best) | extracted | margin, 213 s |
| reconstruction at fast, 85 C and 1.08 V (project row) | 5% at most | 2.85% | fast, 1.08 V | extracted | recon |
| swing at fast, 85 C and 1.08 V (project row) | 300 mV at least | 578 mV | fast, 1.08 V | extracted | swing |
| dark droop at fast, 85 C and 1.08 V (project row) | 15 mV at most | 11.6 mV | fast, 1.08 V | extracted | droop |
| reconstruction with the sequencer RTL in the loop (project row) | 3% at most | 0.91, 0.52, 1.25% | tt, slow, fast | extracted | recon_cosim, 452 s |
| saturated pixels, the same runs (project row) | 0 | 0 | tt, slow, fast | extracted | recon_cosim |
| control lines' first edges against the table, and high levels (project rows) | 5 ns, 5 mV at most | 0.5 ns, 0.04 mV worst | tt, slow, fast | extracted | recon_cosim |
| read noise at the sense node, .noise estimate (stretch) | 0.8 mV at most | 0.75, 0.82, 0.89 mV, missed at tt and fast | slow, tt, fast | extracted | noise, 60 s |
| comparator offset sigma before trim (stretch) | 5 mV at most | 9.3 mV, missed | tt, 30 seeds | extracted | offset, 44 s a seed |
| pixel DRC and LVS (signoff/pixel.toml) | zero errors, a match | 0 DRC errors, LVS match, SIGNOFF PASS | | drawn | make layout and signoff |

The recon bench also prints post_reset_spread_mv (0.11 mV) and select_kick_mv (2.9 mV) at tt, and vth_trim_v (from 0.887 to 0.895 V over the corners and seeds of the CI run). Power at fast is printed too (4.9 to 5.6 nW), but the specification binds power at tt alone. The faults check replayed three planted faults, each caught by its row: the column bias resistor drawn short (swing), pixel 2's reset hold drawn a tenth as wide (reconstruction_typical) and each exponent write decoded two clocks late (sequencer_bench). signoff/pixel.toml replayed the fourth, the input pair's dummies tied to the tail (LVS).

The analysis time is the time ngspice reports for its analyses, summed over one run and taken with up to eight runs sharing the machine, so it is an upper bound on the CPU time. The whole `.ci/run` took 34 minutes on 8 cores, over the 30 minutes aimed for. A second CI run, on commit 0ffcd3f after the recon post script and the model's block runs came to share one waveform reader, gave the same values for every row and took 34 minutes again.

CI runs seeds 1 to 3 at each corner, and none of them stopped. Outside CI, `make recon-seeds` runs 30 seeds at each corner. On the schematic with estimated wire loads (doc/recon_seeds_schematic.md) 2 of 30 seeds stopped with 'timestep too small' at tt and 2 of 30 at slow, With the drawn pixel's extraction (doc/recon_seeds_extracted.md, stopped after 49 of the 90 seeds) none stopped, the worst errors were 1.29% at tt, 1.25% at slow and 1.86% at fast with no saturated pixel, and seed 10 gave no figure at tt and fast because the trim's bracket missed one of its pixels. The stops and the bracket are on the pending list.

![recon at tt](doc/recon.png)

The plot is made from the CI run's recon folder at tt by `python3 benches/plot_recon.py build/signoff/tidal_snap/spec/recon/tt`. It shows the four sense nodes of frame 1, with their conditional resets, and the error of every reconstructed current with its exponent.

## The drawn pixel

![pixel layout](doc/pixel_layout.png)

The pixel is 2899 um2 (41.8 by 69.3 um), with 148 transistors in nine rows, counting the input pair's fingers and dummies. It passes the kit's KLayout DRC and signoff's LVS, and its extraction adds 2.64 fF of wiring to the sense node (1.59 fF of it to vss, 0.48 fF to vdd and 0.39 fF to vth, in the extracted netlist of the CI run). The sense node runs on one short track with an empty level on each side, so the extraction writes no capacitor from it to flag, e1 to e3, update or write1 to 3, 0.005 fF to flag_n and 0.0014 fF to strobe. The whole pixel carries 349 fF of wiring. The comparator's input pair is drawn vth-sense-sense-vth with a dummy at each end, and its cascodes, cross-coupled pairs and precharge devices are mirrored about one axis. `make layout` builds build/layout/pixel.gds, and `make layout-plot` redraws the plot above.

## The sequencer

`rtl/sequencer.sv` makes every control line of the column from clk (10 MHz), rst_n and start. A start seen at a clock edge while idle is registered, and the next edge raises the frame reset, which is t = -1.0 us of the timing table. A start during a frame is ignored. One frame counter drives a decoder of clock windows, and every output, valid included, comes from its own register. CHECKS (1 to 5, 3 by default) sets the number of checks, at T (1 - 2^-k) with T = 64 us. With five checks the fifth conditional reset is cut to 500 ns, so that it ends before bias_on rises at 63.0 us.

| port | dir | function |
|---|---|---|
| clk, rst_n, start | in | 10 MHz clock, asynchronous reset (low), frame start |
| sleep, strobe, update, write[CHECKS:1], cond_reset | out | checks, all pixels |
| row_reset[4:1], select[4:1] | out | frame and delta resets, row selects |
| bias_on, sample_signal[4:1], sample_reset[4:1], clear, read[4:1], valid | out | readout |

After reset every output is at its idle level (sleep high, every other line low).

The testbench (`tb/sequencer_tb.sv`) takes its reference from the timing table through `tb/frame_reference.py`, which writes an include file for each CHECKS into the run folder, extending the table's check pattern to four and five checks. The bench compares every output with the table after every clock edge, so an edge one clock off, a missing pulse and an extra one each count as a failure. It also checks that the outputs move only on clock edges, that read[p] rises exactly 100 ns after clear falls, that valid is the OR of the read lines, the check times and the end of the last conditional reset. It runs four frames: one with a second start in its middle and another in its last clock, one from a start held for three clocks, one reset inside check 1 while strobe and write1 are high (every output must be known and idle at once and stay idle), and one after that reset. `make sequencer` runs it at CHECKS 1 to 5 and also checks that CHECKS 0 and 6 stop at elaboration.

`make flow` (`flow/run.sh`) runs the stock ORFS ihp-sg13g2 platform on the RTL in build/flow. It repairs at the slow and fast corners, with a 100 ns clock, a 5% derate, start and rst_n arriving up to 50 ns after the clock and every output settled within 5 ns into 50 fF. It then times the routed result with each corner loaded alone, checks that every output port is driven from a register through buffers or inverters at most, and adds the router's violations to the markers of the kit's DRC deck. The deck runs without its global density rules, as a block's sign-off DRC does, because they are met by the fill of the chip.

| row | limit | result | run |
|---|---|---|---|
| sequencer bench failures, CHECKS 1 to 5 | 0 | 0 | `signoff sim signoff/tidal_snap.toml sequencer -j 1`, 7 s |
| worst setup and hold slack at slow and fast | 0 ns at least | 0.102 ns, hold at fast (setup 3.46 ns at slow) | `signoff sim signoff/tidal_snap.toml flow -j 1` |
| routing violations and DRC markers | 0 | 0 | the same run |

## Using it

| command | what it does |
|---|---|
| `make test` | builds the layout, runs the unit tests and then `signoff run` on every configuration in `signoff/`, as CI does |
| `make recon` | runs the whole column for two frames at one corner (`CORNER=tt` by default) and prints its figures |
| `make recon-cosim` | the same column driven by the sequencer RTL through d_cosim, at one corner |
| `make datasheet` | the datasheet's figure table from the values of the last `make test` (`RUN="..."` names the run) |
| `make bench BENCH=offset CORNER=fast` | runs any one bench at one corner |
| `make layout`, `make layout-plot` | draws the pixel into build/layout/pixel.gds, and plots it into doc/pixel_layout.png |
| `make recon-seeds` | recon over 30 mismatch seeds at tt, slow and fast, recorded in doc/recon_seeds_extracted.md (about 90 recon runs; `SEED_JOBS=2` gives each corner two cores) |
| `make crossings` | the short benches and recon at the crossings of the specification's ranges, for doc/corners.md |
| `make margin-edge` | pixel 4 placed 1 mV short of its own trip point at check 3, at slow |
| `make sequencer`, `make flow` | the sequencer's testbench at CHECKS 1 to 5, and its stock ORFS flow with slack and violations |
| `make model-params`, `make model-records` | the model's block runs at tt, slow and fast into `model/params/`, and the model's records in doc/model_records.md from them |
| `make leakage-sweep`, `make timing` | the off-current sweep in doc/leakage_sweep.md, and benches/frame_timing.spice from its table |

The project needs ngspice with its Icarus Verilog bridge (`ivlng.so` and `ivlng.vpi`), KLayout with its Python module, Icarus Verilog, OpenROAD-flow-scripts with its ihp-sg13g2 platform under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy, pytest and matplotlib, and the `signoff` command. `signoff` is the project's sign-off tool: it runs the benches at the typical, slow and fast corners, with fixed-seed mismatch where a row asks for it, checks the drawn pixel's DRC and LVS, simulates its extraction, and holds each figure to the locked limits. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the pending list, which is not a sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | pixel, column_bias, sample_hold and the column that joins them |
| `layout/` | the pixel's klayout.db script and its plot script |
| `rtl/`, `tb/` | the sequencer, its testbench and the generator of its reference |
| `flow/` | the sequencer's ORFS configuration, constraints and timing script |
| `benches/` | one ngspice deck per bench, the model bench and its block decks, the trim, the co-simulation top and its ngspice side, the photodiode bench model, the timing table and its generator, the recon post script, the seed record, the crossing configuration |
| `model/` | the reconstruction (exponent, integration time, two-point fit), the error and noise model, its parameter files (doc/model.md) |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | pytest, with hand-written inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review table, corners and trim, seed records, off-current sweep, notes on each design failure |

## Photodiode bench model

The photodiode is a bench model, not part of the IP. It is the area and perimeter parts of the kit's p+/n-well diode (dparea and dpperim of a 5.6 um square dpantenna) with the n-well on the sense node, 20.0 fF at 1.0 V and 27 C, and a PWL photocurrent. We do not use the kit's n+ antenna diode, because its soft-breakdown fit leaks 77 pA at 1.0 V and 27 C, close to full scale (`doc/failures/photodiode-dark-current.md`). The corner part of dpantenna is left out because its node without capacitance stalled the simulator (`doc/failures/pixel-timestep.md`).

## Simulator options

Every bench runs with gmin = 1e-15 (the default 1e-12 across the photodiode discharges the sense node by several mV an exposure), gear integration, reltol = 1e-4, abstol = 1e-14 (the sense node carries pA) and the KLU solver. The noise bench alone goes back to Sparse, because KLU breaks .noise. Some recon seeds still stop with 'timestep too small'. The cause is a Newton iterate that runs away on a stack node outside the rails, where the MOS model has no voltage limiting (`doc/failures/pixel-timestep.md`), and the seed records list every stop.

## Sequencer co-simulation

The recon_cosim bench runs the recon column with its control lines from `rtl/sequencer.sv`, through ngspice's d_cosim model and Icarus Verilog. Both recon decks include the same column, light, trim and measures (`benches/recon_column.spice`) and differ only in their drivers: recon takes the PWL table, and recon_cosim takes `benches/sequencer_cosim.spice`. `benches/cosim_top.sv` wraps the sequencer with one input and one output vector and makes its 10 MHz clock, and the deck compiles it with iverilog into its own run folder before the first run. d_cosim gives the first node that a vector port lists its leftmost bit, so the top builds each vector as a concatenation in the order of the instance.

| port | bits | nodes in the d_cosim instance, first to last |
|---|---|---|
| controls (in) | 2 | rst_n, start |
| lines (out) | 30 | sleep, strobe, update, write1 to write3, cond_reset, row_reset1 to row_reset4, select1 to select4, bias_on, sample_signal1 to sample_signal4, sample_reset1 to sample_reset4, clear, read1 to read4, valid |

Each column line has its own dac_bridge (0 to the corner's vdd, 1 ns edges) and 2 kOhm into the column, as the PWL sources of the other benches have, and the power figure takes each line's current from its resistor. valid stays digital. rst_n is released at 0.5 us, and start is high across the clock edge one clock before each frame reset. d_cosim holds every output change for 60 ns, longer than the run's largest time step, because a shorter delay cut steps short and left ngspice behind the Verilog time, which the Icarus shim reports as an error. The clock rises 60 ns before each 100 ns mark, so the lines still move on the marks of the table. The table's own PWL sources sit in the deck, tied to nothing, so that every table edge is a breakpoint as in the other benches (`doc/failures/cosim-time-reversal.md`).

Icarus can run one simulation in a process, so d_cosim is placed in the final run alone. The trim's short runs end before the first frame reset, where the sequencer idles, and get its idle levels from plain sources (sleep at vdd, every other line at 0).

The run prints each line's first-edge difference from the table and reads each line's high level at the column, and `benches/cosim_lines.py` turns them into three figures. cosim_edge_ns is the largest difference of a first edge from the table, cosim_high_v the lowest high level, and cosim_high_error_mv the largest difference of a high level from vdd. The project rows reconstruction_cosim (3% at most), no_saturation_cosim, cosim_first_edges (5 ns at most) and cosim_high_levels (5 mV at most) hold them at tt, slow and fast.

A co-simulated run first cost 2.7 times the PWL run at tt and did not finish at fast. The cause was a zero-volt current probe after each bridge, which made Newton take about 30 iterations a time point (`doc/failures/cosim-run-time.md`). Without the probes a co-simulated run takes about 1.6 times the PWL run, because ngspice holds trtol at 1 once XSPICE devices are present. The locked reconstruction rows still read the PWL recon, with its mismatch seeds, and recon_cosim runs each corner without mismatch in CI, which the pending list records. Outside CI, `signoff sim signoff/tidal_snap.toml recon_cosim --corner tt,slow,fast --samples 3 -j 8` (extracted pixel, after the second CI run) ran the co-simulated column with seeds 1 to 3 at every corner: all nine runs finished, none saturated, every first edge was 0.5 ns from the table, and the worst error was 1.60% at fast, seed 2 (0.26 to 1.60% over the nine runs, against 0.53 to 1.55% for the PWL recon of the CI run).

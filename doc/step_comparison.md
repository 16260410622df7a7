# Step comparison of the co-simulated runs

Each co-simulated column bench (recon, recon_five, recon_five_to_three, drx and drx_five) sets its largest time step, cosim_max_step, before it includes `benches/sequencer_cosim.spice`. d_cosim holds every output change for 10 ns more than that step, so that no change arrives inside a step and cuts it short, and the include builds the sequencer with the same delay, so that its clock rises one delay ahead of each 100 ns mark and the lines still move on the marks of the timing table. The decks first ran at 50 ns with a 60 ns delay, which puts a floor of about 3,000 steps under the 152.5 us of a two-frame recon run. This record counts where a recon run's time points go, compares runs at 50, 200 and 500 ns, and gives the reasons why the drx decks now run at 500 ns and the reconstruction decks stay at 50 ns.

Unless a section says otherwise, every run below was made on this machine with `signoff sim signoff/tidal_snap.toml BENCH --corner tt --samples 0`, on the drawn pixel's extraction with column_bias and sample_hold as schematics, with up to three simulations at once on 8 cores that other work shared. The runs are repeatable: the same deck run twice gave the same figures, points and iterations. Their analysis times are not. recon at tt at 500 ns took 138.4 s in one run and 92.5 s when repeated, and recon at tt at 50 ns 134.1 and 114.5 s, so a difference in analysis time below about 30% between two single runs means little here. Time points and Newton iterations do not depend on the load and are the measure of the work used below.

## Where a recon run's time points go

The recon deck prints ngspice's accepted and rejected points and iterations after its final run and writes the accepted times (recon_steps.txt), and the trip search prints the points of each trim run. `benches/step_count.py` splits the accepted points by the parts of each frame, taken from the timing table of that frame's mode: the frame reset (-1.0 to 0.1 us from the release), the exposure to the first check, the check cycles (the merged pulses of sleep, strobe, update, the writes and cond_reset, so three checks and the clearing cycle), the quiet time between them, the readout (bias_on rising to read4 falling) and the rest of the frame. A step counts as held at the largest step when it is at least 99% of it.

Run at commit ab05a63 with the 50 ns step (build/step50):

| part | length, each frame | points, frame 1 | points, frame 2 | held at 50 ns, both frames |
|---|---|---|---|---|
| start to frame 1's reset | 1.0 us | 276 | | 6 |
| frame reset | 1.1 us | 139 | 106 | 34 |
| exposure to check 1 | 31.6 us | 721 | 712 | 1,257 |
| check cycles | 4.6 us | 1,912 | 1,856 | 81 |
| between checks and up to the readout | 26.7 us | 847 | 821 | 1,046 |
| readout | 9.5 us | 2,233 | 2,123 | 181 |
| after the readout | 2.5 and 2.0 us | 114 | 68 | 80 |
| whole final run | 152.5 us | 11,928 | | 2,685 |

The final run took 11,930 accepted and 2,116 rejected points and 43,274 Newton iterations, in 146.0 s of analysis. The six trim runs before it took 214 to 217 points each and 20.6 s together. The check cycles and the readout cover 28 us of the run and hold 8,124 of its points, and almost none of their steps reach the largest step, because every table edge is a breakpoint and every latch decision and sample edge is followed by a run of short steps. Only the quiet parts are held at the largest step, and their 2,685 steps are all that a longer step can remove. Those steps are also the cheap ones, at about two iterations each.

## Runs at 200 and 500 ns

The runs at 200 and 500 ns were made at commit c9b5fa9, where cosim_max_step first set the step, the delay and the clock phase, with the parameter set to 200n and 500n (500 ns is the value of commit 2985dfd). Each `signoff sim` of recon at tt also runs the project row at 1.08 V, so both runs are listed. The mantissa column is the largest change of any of the eight mantissas of the recon post script against the 50 ns run of the same supply.

| step (delay) | run | error_pct | change | largest mantissa change | cosim_edge_ns | cosim_high_error_mv | accepted points | iterations | analysis, final run | analysis with trim |
|---|---|---|---|---|---|---|---|---|---|---|
| 50 ns (60 ns) | 1.2 V | 0.8287 | | | 0.5 | 0.04 | 11,930 | 43,274 | 146.0 s | 166.6 s |
| 50 ns (60 ns) | 1.08 V | 0.7453 | | | 0.5 | 0.04 | 11,694 | 42,342 | 145.7 s | 167.1 s |
| 200 ns (210 ns) | 1.2 V | 0.8168 | -0.012 | 0.03 mV | 0.5 | 0.04 | 9,930 | 39,096 | 149.6 s | 168.5 s |
| 200 ns (210 ns) | 1.08 V | 0.7464 | +0.001 | 0.05 mV | 0.5 | 0.04 | 9,674 | 38,215 | 152.1 s | 170.9 s |
| 500 ns (510 ns) | 1.2 V | 0.8086 | -0.020 | 0.04 mV | 0.5 | 0.04 | 9,562 | 38,456 | 138.4 s | 160.5 s |
| 500 ns (510 ns) | 1.08 V | 0.7463 | +0.001 | 0.05 mV | 0.5 | 0.04 | 9,306 | 37,452 | 137.4 s | 158.9 s |

User and system time of each `signoff sim` (both runs and their post scripts): 350.8 s at 50 ns, 356.5 s at 200 ns, 338.1 s at 500 ns. Every run kept e4_e5_ones and saturated at 0.

Both steps meet the comparison (0.1 points on error_pct, 0.5 mV on every mantissa, and the line checks). The step count of the 500 ns run shows why the gain is small: the quiet parts (the exposure and the time between checks) fall from 3,101 points to 1,046, but the check cycles and the readout still hold 7,916, and the iterations fall by 11% only.

| part, both frames | 50 ns | 200 ns | 500 ns |
|---|---|---|---|
| exposure to check 1 | 1,433 | 490 | 305 |
| check cycles | 3,768 | 3,699 | 3,680 |
| between checks and up to the readout | 1,668 | 891 | 741 |
| readout | 4,356 | 4,234 | 4,236 |
| the rest | 703 | 614 | 598 |

recon_five at tt, at commit 2985dfd (500 ns) and at the same commit with cosim_max_step at 50n (build/five500 and build/ref50/build/five50):

| step | error_pct | largest mantissa change | cosim_edge_ns | cosim_high_error_mv | accepted points | analysis, final run | analysis with trim | user and system |
|---|---|---|---|---|---|---|---|---|
| 50 ns | 1.089 | | 0.5 | 0.04 | 13,046 | 168.6 s | 189.1 s | 197.3 s |
| 500 ns | 1.165 | 0.05 mV | 0.5 | 0.04 | 10,708 | 158.0 s | 175.5 s | 184.3 s |

The five-check run moves further on error_pct for the same mantissa change, because pixel 1 of frame 1, reset at all five checks, integrates for 0.7 us only and its mantissa is scaled by about 91. Its 0.05 mV change (51.43 to 51.48 mV) moves the reconstructed value by 0.1%.

## drx at the new step

drx at tt at commit 4a01515, with cosim_max_step at 50n and at 500n:

| step | extension_db | limit_checked_pa | limit_plain_pa | analysis, final run | analysis with trim | user and system |
|---|---|---|---|---|---|---|
| 50 ns | 18.3596 | 967.68 | 116.88 | 71.5 s | 86.2 s | 91.8 s |
| 500 ns | 18.3602 | 967.76 | 116.89 | 62.8 s | 77.5 s | 82.4 s |

The extension moved by 0.0006 dB against the 0.01 dB allowed, and the final run took 12% less analysis time in this single pair of runs.

## The other decks at 500 ns

drx_five and recon_five_to_three at tt, at commit 237ca42 (500 ns) and at commit 2985dfd with cosim_max_step at 50n:

| bench | figure at 50 ns | at 500 ns | change | largest mantissa change | accepted points, 50 and 500 ns | analysis, final run, 50 and 500 ns |
|---|---|---|---|---|---|---|
| drx_five | extension_db 30.5701 | 30.5706 | +0.0005 dB | | | 60.0 and 56.7 s |
| recon_five_to_three | error_pct 1.069 | 1.117 | +0.048 | 0.02 mV | 12,626 and 10,274 | 139.7 and 145.0 s |

The comparison asks for tt alone, but CI judges recon at slow and fast with seeds 1 to 3 as well, so recon was also run at slow with its seeds at 500 ns (`signoff sim signoff/tidal_snap.toml recon --corner slow --samples 3 -j 2`, commit 237ca42, build/slow500) against the 50 ns runs of the same command (commit 2985dfd with cosim_max_step at 50n, build/ref50/build/seeds50):

| run | error_pct, 50 ns | 500 ns | change | largest mantissa change | cosim_edge_ns | cosim_high_error_mv | analysis, 50 ns | 500 ns |
|---|---|---|---|---|---|---|---|---|
| slow | 0.4219 | 0.4399 | +0.018 | 0.11 mV | 0.5 | 0.02 | 136.4 s | 138.1 s |
| slow_sample_1 | 0.7023 | 0.6332 | -0.069 | 0.10 mV | 0.5 | 0.02 | 135.9 s | 131.6 s |
| slow_sample_2 | 0.4564 | 0.6157 | +0.159 | 0.21 mV | 0.5 | 0.02 | 140.6 s | 125.1 s |
| slow_sample_3 | 0.7892 | 0.7396 | -0.050 | 0.12 mV | 0.5 | 0.02 | 135.9 s | 123.2 s |
| slow_vdd_1.08 | 0.4219 | 0.4399 | +0.018 | 0.11 mV | 0.5 | 0.02 | 129.1 s | 105.6 s |

Seed 2 moved by 0.159 points, more than the comparison allows, with no mantissa change above 0.21 mV. error_pct is the largest relative error of the six inner currents after a fit through the smallest and the largest, so a shift of a few hundredths of a mV in the smallest current's mantissa (about 43 mV) tilts the fit for every other pixel. In this run the smallest current's mantissa moved by 0.07 mV and the second smallest's by 0.21 mV. For the same reason two 50 ns decks that differ only in how the delay is written (commit ab05a63 and commit 2985dfd with cosim_max_step at 50n) gave 0.8287 and 0.8311 at tt, with the same points, 50 iterations apart and mantissas up to 0.04 mV apart.

## Chosen step

Each co-simulated deck sets its own cosim_max_step before it includes the sequencer (commit 2348891), and the delay and the clock phase follow it.

| deck | largest step | output delay | reason |
|---|---|---|---|
| recon, recon_five, recon_five_to_three | 50 ns | 60 ns | 500 ns moved recon at slow, seed 2 by 0.159 points of error_pct |
| drx, drx_five | 50 ns | 60 ns | 500 ns moved extension_db by 0.0006 and 0.0005 dB at tt, but drx_five at slow later stopped at the co-simulation's first output at 0.51 us (see "After the record" below) |

At commit 2348891, recon at tt gave 0.8311 and 0.7454 (1.2 and 1.08 V) and drx 18.3602 dB, the figures of the runs above at the same steps (build/final_recon, build/final_drx).

200 ns removed almost as many points as 500 ns and took no analysis time off recon at tt, so it was not tried further. The PWL decks (recon_pwl and its kin, drx_bisection, droop) keep their 50 ns, because the comparison does not cover them.

With a 510 ns delay the first start is taken at 0.39 us, so rst_n is now released 200 ns before the first start (at 0.19 us) where it was released at 0.5 us (see the failure note "A long output delay put the first start inside the sequencer's reset"). d_cosim drives every line low until its first output arrives, so in the drx decks sleep is low for the first 510 ns of the run. In a recon deck at that step the last 10 ns of it would fall inside the frame-energy window that begins at 0.5 us. In the 500 ns run of recon at tt, frame_energy rose from 26.51 to 26.67 pJ and pixel_power_nw from 0.6365 to 0.6371.

The largest step is therefore a small lever. The cost of a column run lies in the check cycles and the readout, where the step follows the latch events and the sample edges. Around check 1's strobe, for example, the steps stay between 10 and 230 ps for about 100 points, and each edge of a check cycle or of the readout takes 50 to 130 points at any largest step.

## trtol at 3 as well

ngspice holds trtol at 1 once XSPICE devices are present, where the PWL decks run at 7, and the drx decks allow 3. With 3 as well as the 500 ns step, recon at tt took 28,892 iterations instead of 43,274 and 109.3 s of analysis instead of 146.0 s, and recon_five 102.4 s instead of 168.6 s. We therefore compared it over the runs that CI makes of recon (`signoff sim signoff/tidal_snap.toml recon --corner slow,tt,fast --samples 3 -j 2`, at commit 2985dfd with `.option xtrtol=3` added to the deck, build/trtol3_seeds) against the same command at 50 ns and trtol 1 (commit 2985dfd with cosim_max_step at 50n, build/ref50/build/seeds50). The slow runs at 1.08 V repeat the nominal slow run, because slow is already at 1.08 V.

| run | error_pct, 50 ns and trtol 1 | 500 ns and trtol 3 | change | largest mantissa change | cosim_edge_ns | cosim_high_error_mv | analysis, 50 ns and trtol 1 | 500 ns and trtol 3 |
|---|---|---|---|---|---|---|---|---|
| fast | 1.572 | 1.558 | -0.014 | 0.05 mV | 0.5 | 0.05 | 129.1 s | 95.2 s |
| fast_sample_1 | 1.626 | 1.642 | +0.016 | 0.05 mV | 0.5 | 0.05 | 114.8 s | 96.6 s |
| fast_sample_2 | 2.127 | 2.116 | -0.011 | 0.05 mV | 0.5 | 0.05 | 106.5 s | 88.0 s |
| fast_sample_3 | 1.677 | 1.714 | +0.037 | 0.04 mV | 0.5 | 0.05 | 118.2 s | 88.6 s |
| fast_vdd_1.08 | 3.328 | 3.308 | -0.020 | 0.08 mV | 0.5 | 0.05 | 118.1 s | 86.1 s |
| slow | 0.4219 | 0.5292 | +0.107 | 0.43 mV | 0.5 | 0.02 | 136.4 s | 91.1 s |
| slow_sample_1 | 0.7023 | 0.7253 | +0.023 | 0.52 mV | 0.5 | 0.02 | 135.9 s | 108.3 s |
| slow_sample_2 | 0.4564 | 0.6393 | +0.183 | 0.41 mV | 0.5 | 0.02 | 140.6 s | 94.7 s |
| slow_sample_3 | 0.7892 | 0.8006 | +0.011 | 0.43 mV | 0.5 | 0.02 | 135.9 s | 103.2 s |
| slow_vdd_1.08 | 0.4219 | 0.5292 | +0.107 | 0.43 mV | 0.5 | 0.02 | 129.1 s | 91.0 s |
| tt | 0.8311 | 0.7763 | -0.055 | 0.12 mV | 0.5 | 0.04 | 134.1 s | 94.4 s |
| tt_sample_1 | 0.8167 | 0.8335 | +0.017 | 0.08 mV | 0.5 | 0.04 | 132.0 s | 104.5 s |
| tt_sample_2 | 0.6487 | 0.6319 | -0.017 | 0.10 mV | 0.5 | 0.04 | 133.2 s | 99.0 s |
| tt_sample_3 | 0.9773 | 0.9272 | -0.050 | 0.14 mV | 0.5 | 0.04 | 126.3 s | 96.1 s |
| tt_vdd_1.08 | 0.7454 | 0.736 | -0.009 | 0.13 mV | 0.5 | 0.04 | 121.0 s | 90.6 s |

Every run finished, with no 'timestep too small', and the iterations over the 15 runs fell from 649,865 to 432,775 (33%) and the analysis from 2,171 to 1,725 s. But three slow runs missed the comparison, on error_pct or on a mantissa, and recon_five at tt moved by 0.20 points (1.089 to 0.887, with a 0.21 mV mantissa change, commit 618a78e with the option added, build/refx/build/five500x). The column decks keep trtol at 1 (failure note "Column runs moved by up to 0.2 points of error_pct with trtol at 3").

## Short benches

### offset

offset bisects the light's drop for each seed. Each run is a 1.1 us transient of one pixel with its own operating point, of about 325 accepted points and 1,490 iterations, about 1 s of analysis on this machine. A smaller step count per run moved the figure: with a 50 ns largest step (the default is the 10 ns print step) seed 1's offset_mv moved from 38.0696 to 38.4987 mV, so the step was kept.

The cut is in the number of runs. The search ran one run at each end of a 0 to 250 mV bracket and nine bisection steps. The bisection of that bracket reaches the 31.25 to 93.75 mV span after its third step for any trip point inside it, so the search now starts there and runs seven bisection steps, and its last bracket is that of the whole search. A bracket end that no decision reached is run after the bisection, and a wrong decision there fails the search. Over the 30 seeds at tt no end run was needed, and the lowest trip point (seed 21, trip_mv 31.48 mV) still lay inside the bracket.

| run | commit | runs a seed | analysis a seed | offset_mv, seeds 1, 2, 3 | sigma over 30 seeds |
|---|---|---|---|---|---|
| before (`--samples 3`, build/offset_base) | ab05a63 | 11 | 10.2 to 11.9 s | 38.0696, 40.1494, 49.6990 | 8.408 mV (datasheet, CI run of commit 7dd0b1e) |
| after (`--samples 3`, build/offset_new, and 30 seeds, build/offset30) | 4a01515 | 7 | 6.9 to 7.9 s, 7.16 s on average over 30 seeds | 38.0696, 40.1494, 49.6990 | 8.407904 mV |

The figures are the same to the last printed digit. Against CI's 42 s a seed the cut of 35% gives about 27 s, still over the 20 s aim. offset also holds chgtol at 1e-15, and without it the 30 seeds took 4.3 s a seed instead of 7.2 s, but offset_mv moved by up to 1 mV (seed 1 from 38.0696 to 38.5508 mV, build/refm/build/offset_nochg), so the option stays.

### margin

margin at tt at commit ab05a63 (build/margin_base) gave end_drop_mv = 242.71 in 56.3 s of analysis over ten runs, about 5.5 s each: the trim's six runs of about 380 points and the search at the corner's four, of which the last, which also takes the select kick, ran to 566 points and 7.8 s. Within one trim run (0 to 0.95 us) the points fall at the start from rest (103 in the first 50 ns), at the reset release at 0.3 us (84), at the sleep edge at 0.55 us (61) and at the strobe at 0.85 us (93), with few in between, so the largest step (1 us) is not the lever. The same trim run takes 215 points in recon, whose deck leaves chgtol at its default, where margin set it to 1e-15 against a time-step stall of its trim runs at slow. The deck has since started its sense nodes at the reset reference, which cleared the stall of its search at slow (failure note "Trim and margin runs stopped by the time step").

Without the option, margin at tt gave the same 242.71 mV in 24.1 s, and slow and fast ran through (250.29 and 233.69 mV). Over the nine seed runs that CI makes (`signoff sim signoff/tidal_snap.toml margin --corner slow,tt,fast --samples 3 -j 3`, commit 2348891 as it is, build/m_base_seeds, and with the option removed, build/refm/build/m_nochg_seeds):

| run | end_drop_mv, chgtol 1e-15 | default chgtol | change | trim and search points, 1e-15 | default | analysis, 1e-15 | default |
|---|---|---|---|---|---|---|---|
| fast, seed 1 | 237.972 | 237.838 | -0.134 | 4,115 | 2,445 | 43.1 s | 26.0 s |
| fast, seed 2 | 230.816 | 230.711 | -0.105 | 4,125 | 2,423 | 48.3 s | 25.0 s |
| fast, seed 3 | 235.544 | 235.426 | -0.118 | 4,086 | 2,425 | 41.6 s | 25.7 s |
| slow, seed 1 | 247.489 | 247.482 | -0.007 | 4,646 | 2,609 | 49.3 s | 30.0 s |
| slow, seed 2 | 259.827 | 259.854 | +0.027 | 4,564 | 2,595 | 51.0 s | 31.0 s |
| slow, seed 3 | 265.092 | 265.078 | -0.014 | 4,612 | 2,613 | 49.6 s | 28.4 s |
| tt, seed 1 | 246.737 | 246.713 | -0.024 | 4,243 | 2,483 | 44.0 s | 27.3 s |
| tt, seed 2 | 239.360 | 239.381 | +0.021 | 4,295 | 2,444 | 46.7 s | 29.4 s |
| tt, seed 3 | 244.129 | 244.161 | +0.032 | 4,159 | 2,472 | 41.7 s | 28.9 s |

Every run finished with no 'timestep too small', end_drop_mv moved by 0.14 mV at most (0.03 mV at tt, against the 0.2 mV allowed there), the row's worst stayed at slow, seed 3 (265.09 and 265.08 mV), and the points fell by 42%. margin runs at the default chgtol from commit 9eb65ea. Of the other decks that held chgtol at 1e-15, drx and drx_five were changed as the next section says, and drx_bisection and model_offset, which CI does not run, were not.

### drx and drx_five

The drx decks also held chgtol at 1e-15, for the same stall. Without it (commit 2348891 with the option removed, build/refm/build/drx_nochg and drxfive_nochg) against the decks as they were at 500 ns (build/final_drx, build/drx_base_sf, build/drxfive500, build/drxfive_base_sf), every corner that CI runs:

| bench | corner | extension_db, chgtol 1e-15 | default chgtol | analysis, final run, 1e-15 | with trim | default chgtol, final run | with trim | stops |
|---|---|---|---|---|---|---|---|---|
| drx | tt | 18.3602 | 18.3602 | 39.1 s | 50.0 s | 23.7 s | 30.1 s | 0 |
| drx | slow | 18.3622 | 18.3623 | 40.8 s | 52.6 s | 24.2 s | 31.0 s | 0 |
| drx | fast | 18.3139 | 18.3139 | 38.2 s | 49.0 s | 24.2 s | 30.2 s | 0 |
| drx_five | tt | 30.5706 | 30.5705 | 56.7 s | 68.7 s | 29.8 s | 36.3 s | 0 |
| drx_five | slow | 30.5685 | 30.5686 | 49.5 s | 61.5 s | 28.0 s | 34.8 s | 0 |
| drx_five | fast | 30.5512 | 30.5511 | 46.0 s | 57.1 s | 30.3 s | 36.5 s | 0 |

The extension moved by 0.0001 dB at most, and the analysis fell by about 40%, more than the spread of this machine. drx and drx_five run at the default chgtol from commit 42e9b54. The 1e-15 runs of drx at tt took 62.8 s and 39.1 s in two runs of the same deck, so the drx times of the earlier sections carry the same spread.

## After the record

The drx decks ran at 500 ns and the default chgtol in the CI run of commit a3cf72b, which passed. In the CI run of commit 128aa03, which differed from it only in the wiring of sample_hold's output stubs, drx_five at slow stopped with 'timestep too small' at 0.51 us, when d_cosim's first outputs arrive after the 510 ns delay and every line steps at once. With chgtol at 1e-15 again it stopped at the same instant, and at 50 ns with chgtol at 1e-15 both decks ran through at every corner. The drx decks are therefore back at 50 ns and 1e-15, and what this record gained there is given back. The estimate below predates that.

## What CI gains

recon, recon_five and recon_five_to_three are unchanged. drx and drx_five take about 40% less analysis at the default chgtol and lose the quiet parts' points to the 500 ns step, so about 450 of their 1,037 s in the CI run of commit 5e84a64. offset needs 7 runs a seed instead of 11, about 255 of its 730 s, and margin 42% fewer points, about 440 of its 1,055 s. That is about 19 of CI's 181 CPU-minutes, an estimate from these single runs, not a CI run. The reconstruction runs, at 5,927 s, are where the budget is, and their time goes into the edges of the frame, not into the quiet parts.


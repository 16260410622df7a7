# Corners, trim and threshold margin

A chip is trimmed once, at 27 C and 1.2 V, and then runs over the whole supply and temperature range with that vth. The trim finds the trip point of each of the four comparators against its own post-reset level, and sets one vth so that the pixel with the largest trip-point drop sits at the target V_t. The drift between the trim point and the corner therefore stays in every figure.

## Trim in the benches

The recon, drx and margin benches include `benches/trim.spice`, which runs the trim inside the deck before the bench's own runs. It moves the supply to 1.2 V with alterparam, sets the temperature to 27 C after every reset (a reset reloads the corner's own `.temp`), and bisects all pixels at once, each on its own drop. Each trim run is a frame reset from t = 0, a photocurrent from 0.15 us after the release, a wake-up 300 ns before the strobe and one decision, with the sense level read 1 ns before the strobe and the decision 95 ns after it, as update would take it. The runs end before the frame timing's own frame reset at 1 us, so the trim sources sit in series with the timing's drivers and are 0 V in the main run. The trim then puts back the corner's supply, sets vth and resets, so the bench runs at the corner's own supply and temperature with the trimmed vth. Every bench prints `vth_trim_v` and `vt_target_mv`.

The search itself is `benches/trim_search.spice`, a control block that the margin bench includes a second time for its search at the corner. A shared control block has to be an include, because ngspice's `source` command replaces the loaded circuit. A search whose pixel did not decide both ways inside its bracket stops the run, and so does a trim list of one pixel, because ngspice cannot index a vector of length one. drx therefore trims both of its comparators.

The trim search bisects a drop asked of the light from 40 to 232 mV in six runs, so the trimmed V_t is within about 1.5 mV of its target. The bracket was 55 to 151 mV in five runs until it missed a pixel of seed 10 (see the note on the trim's bracket). The margin deck starts its sense nodes at 1.0 V, because its trim runs stalled the time step at slow otherwise (see the note on trim time-step stops). It and the drx decks set chgtol to 1e-15 against the same stall until their CI runs were shown to finish without it, within 0.14 mV of end_drop_mv and 0.0001 dB of extension_db (Step comparison of the co-simulated runs, sections margin and drx and drx_five).

## Target V_t

The ceiling on the trip-point drop at check k comes from the pixel that was reset at every check before k and lies just under its own trip point at check k. It is not reset there, so it ends with its drop times (ts(4) - tr(k-1)) / (tk - tr(k-1)) at pixel 4's signal sample (ts(4) = 64.9 us). The table gives that ratio for every check of both modes, and the ceiling with about 5 mV of select kick and check shift.

| mode | check | tk | tr(k-1) | ratio | ceiling, (300 - 5) mV / ratio |
|---|---|---|---|---|---|
| both | 1 | 32.0 us | 0.1 us | 2.03 | 145 mV |
| both | 2 | 48.0 us | 33.0 us | 2.13 | 139 mV |
| both | 3 | 56.0 us | 49.0 us | 2.27 | 130 mV |
| five-check | 4 | 60.2 us | 57.0 us | 2.47 | 119 mV |
| five-check | 5 | 62.4 us | 60.7 us | 2.47 | 119 mV |

vth is an analog input, and the host could move it inside a five-check frame, while the mode changes only at a start. We therefore keep one target for both modes, set by the tighter five-check ceiling. The trim measures each comparator's own trip point, so the offset spread does not need the 4 sigma of the plan. It enters as its largest sample, which is how the datasheet's procedure (vth set at the trim point from the comparator offset spread) is carried out. What is still needed is margin for the drift of the trip point from the trim point to each corner, for the select kick and check shift, and for the search's resolution. We set V_t = 94 mV, 25 mV under the five-check ceiling. With the earlier target of 100 mV the largest trip-point drop moved to about 110 mV at slow in the CI run of commit efabc01, which at ratio 2.47 would leave only about 20 mV to 300 mV. Lowering V_t costs a little SNR in the three-check mode, because a pixel is then reset a little earlier, and it never saturates a pixel.

## Evidence that the trim does what it says

The ngspice log of each margin run shows its five trim runs at `TEMP = 27` and its search at the corner's own temperature (-20 C at slow, 85 C at fast), so the temperature set inside the deck takes effect. The trip point moves with it: the largest drop is 107 to 110 mV at slow against 100 mV at the trim point.

The mismatch sample is the same in the trim and in the main run. At tt the search at the corner repeats the trim point with the trimmed vth, and in each seed it finds the largest drop at 99.5 to 102.0 mV, while the four pixels of one seed lie up to 37 mV apart. A new draw at each reset would put the largest drop anywhere in that spread. For tt seed 2, for example, the trim found the pixels' drops 37 mV apart and set vth 18.5 mV above its start, and the search at the corner found 82.1, 93.7 and 99.5 mV for three of them, within the searches' resolution of their trim drops less 18.5 mV. The same seed also gives nearly the same vth in different benches (0.8791 V in margin and 0.8795 V in recon at slow, seed 1, whose trims differ only in the light at the strobe).

## Trim and reconstruction

All figures below are from the schematic view, in `signoff sim signoff/tidal_snap.toml recon --corner C --samples N -j 1` runs of this configuration (N = 0 at tt, 3 at slow and fast, each of which also runs the corner without mismatch and at 1.08 V), and every one has zero saturated pixels. These recon runs were made before the trim light was kept on through the decision, with the light stopping 20 ns before the strobe, and the tt run also used a wider trim bracket (40 to 168 mV). They were not repeated with the final trim. The limits are 3% for tt without mismatch, and 5% for the seeds and the 1.08 V row.

| corner | seed | vth_trim_v (V) | error_pct (%) | select_kick_mv |
|---|---|---|---|---|
| tt | none | 0.87794 | 0.84 | 3.71 |
| slow | none | 0.87358 | 0.58 | 4.55 |
| slow | 1 | 0.87947 | 1.16 | 4.33 |
| slow | 2 | 0.88818 | 0.80 | 4.43 |
| slow | 3 | 0.87061 | 0.78 | 4.45 |
| fast | none | 0.87943 | 1.16 | 3.76 |
| fast | 1 | 0.88822 | 2.63 | 3.61 |
| fast | 2 | 0.89983 | 2.21 | 3.79 |
| fast | 3 | 0.87652 | 1.24 | 3.72 |
| fast, 1.08 V | none | 0.87943 | 3.72 | 3.42 |
| tt, 1.08 V | none | 0.87794 | 0.42 | 3.73 |

The target is 100 mV in every run.

## Threshold margin

The margin bench (`benches/margin.sp`) trims like the other column benches and then searches each pixel's trip point again at the corner's own supply and temperature, with the trimmed vth. Each pixel's bracket is centred on its own trim result less the vth step and is 48 mV wide, bisected in four runs. The bench prints:

| figure | meaning |
|---|---|
| trip_drop_mv | largest trip-point drop of the four pixels at the corner |
| end_drop_three_mv, end_drop_five_mv | largest over the pixels of its drop times the worst check's ratio of the mode, plus the select kick and the check shift |
| end_drop_mv | the larger of the two, which the row holds |
| end_ratio_three, end_ratio_five | the worst check's ratio of each mode, (ts(4) - tr(k-1)) / (tk - tr(k-1)) |
| worst_check_three, worst_check_five | the check that gives it |
| select_kick_mv | sense-node step of pixel 4 over 51 ns after its select rises, less the light's own fall over 51 ns before the strobe |

The ratios are read from both modes' timing tables, which the deck holds as reference copies tied to nothing. For each mode the bench pairs every strobe with the conditional reset that follows it before the next strobe, so the three-check frame's clearing cycle, which resets nothing, is not a check. It then takes tr(0) from pixel 4's frame reset release and ts(4) from the fall of sample_signal4. The worst checks are check 3 (2.271) and check 5 (2.471, check 4 gives 2.469), so a change of either table moves the figures. The trip point is the same comparator's at every check, because every check wakes it 300 ns before its strobe. The select kick is taken in the last search run, with bias_on raised 0.5 us before the strobe and select4 100 ns after it, once the decision has been read. The check shift is not simulated in this bench. It is bounded by the check_shift row, 5 mV at every corner, which the shift bench holds, and the bench adds those 5 mV.

On the schematic at slow without mismatch (`signoff sim build/schematic.toml margin --corner slow`, build/schematic.toml being the configuration without the drawn pixel), the largest trip-point drop was 100.7 mV with the 94 mV target, and the end drops were 235.6 mV in the three-check mode and 255.6 mV in the five-check mode.

The row end_drop_margin holds end_drop_mv to 300 mV at tt, slow and fast with three seeds.

### In the CI run with both modes

In the CI run of 2026-12-21 on commit 7dd0b1e the column benches simulated the drawn five-bit pixel's extraction with the 94 mV target. The margin row gave the figures below (three seeds at each corner, every one with check 3 and check 5 as the worst checks), and recon met its rows with vth_trim_v from 0.890 to 0.907 V.

| corner | trip_drop_mv | end_drop_three_mv | end_drop_five_mv | select_kick_mv |
|---|---|---|---|---|
| tt | 93.1 to 96.1 | 220.8 to 227.6 | 239.4 to 246.7 | 3.9 to 4.3 |
| slow | 97.9 to 104.9 | 228.0 to 244.2 | 247.5 to 265.1 | 0.6 to 1.0 |
| fast | 89.7 to 92.6 | 213.0 to 219.5 | 230.8 to 238.0 | 4.1 to 4.3 |

The longest margin run took 188 s of analysis (slow, seed 1). The largest trip-point drop moved from its 94 mV target at the trim point to up to 104.9 mV at slow and down to 89.7 mV at fast, so the five-check mode keeps 35 mV to 300 mV at its worst.

### In the CI run on the three-bit pixel

In the CI run of 2026-12-21 on commit efabc01 the column benches simulated the drawn three-bit pixel's extraction with the earlier target of 100 mV, the global reset device gone, the 6/1 um row select and the decision read 95 ns after the strobe. The margin row then read the three-check mode alone and gave the figures below (three seeds at each corner), and recon met its rows with vth_trim_v from 0.887 to 0.895 V.

| corner | trip_drop_mv | end_drop_mv | select_kick_mv |
|---|---|---|---|
| tt | 100.5 to 100.8 | 237.1 to 237.5 | 3.1 to 3.7 |
| slow | 110.3 to 110.7 | 256.1 to 256.6 | 0.2 to 0.5 |
| fast | 96.9 to 97.2 | 229.1 to 229.5 | 3.7 to 4.0 |

The longest margin run took 176 s of analysis (slow, seed 3). The largest trip-point drop moved from its 100 mV target at the trim point to about 110 mV at slow and 97 mV at fast. drx gave 18.33 dB at tt, 18.34 dB at slow and 18.33 dB at fast.

## Crossings

The specification asks for each block's shortest bench to be run once at the crossings of its ranges beyond the three corners. `benches/crossings.toml` includes the locked limits and adds four corners named for what they are: ff_hot_low (ff, 85 C, 1.08 V, passives bcs), ss_hot_low (ss, 85 C, 1.08 V, passives wcs), ff_mos_wcs_passives (ff MOS, 85 C, 1.32 V, resistors and capacitors wcs) and ss_mos_bcs_passives (ss MOS, -20 C, 1.08 V, resistors and capacitors bcs). Slow and cold is the slow corner itself. The pixel is covered by droop, sleep and wakeup, column_bias and sample_hold by swing, and the column by recon with the trim. `make crossings` runs them (schematic). The table below is from one such run on 2026-12-21, started as `signoff sim benches/crossings.toml droop sleep wakeup swing recon --corner ff_hot_low,ss_hot_low,ff_mos_wcs_passives,ss_mos_bcs_passives --samples 0 -j 1` so that it shared the machine with one other run. Its recon runs used the trim as it was before the light was kept on through the decision.

The limits are the specification's. The 3% reconstruction limit and the 2 nW power limit bind at tt alone, so recon is held here to the 5% of the corner rows and its power is only printed.

| crossing | bench | figure | value | limit | met |
|---|---|---|---|---|---|
| ff_hot_low | droop | droop_mv | 19.7 | 15 at most | no |
| ss_hot_low | droop | droop_mv | 0.02 | 15 at most | yes |
| ff_mos_wcs_passives | droop | droop_mv | 4.21 | 15 at most | yes |
| ss_mos_bcs_passives | droop | droop_mv | 0.85 | 15 at most | yes |
| ff_hot_low | sleep | sleep_na | 2.73 | 5 at most | yes |
| ss_hot_low | sleep | sleep_na | 0.16 | 5 at most | yes |
| ff_mos_wcs_passives | sleep | sleep_na | 3.47 | 5 at most | yes |
| ss_mos_bcs_passives | sleep | sleep_na | 0.08 | 5 at most | yes |
| ff_hot_low | wakeup | wake_ns | 24.7 | 200 at most | yes |
| ss_hot_low | wakeup | wake_ns | 24.6 | 200 at most | yes |
| ff_mos_wcs_passives | wakeup | wake_ns | 22.9 | 200 at most | yes |
| ss_mos_bcs_passives | wakeup | wake_ns | 25.2 | 200 at most | yes |
| ff_hot_low | swing | swing_mv | 166 | 300 at least | no |
| ss_hot_low | swing | swing_mv | 496 | 300 at least | yes |
| ff_mos_wcs_passives | swing | swing_mv | 621 | 300 at least | yes |
| ss_mos_bcs_passives | swing | swing_mv | 453 | 300 at least | yes |
| ff_hot_low | recon | error_pct, saturated | 3.72%, 0 | 5%, 0 | yes |
| ss_hot_low | recon | error_pct, saturated | 0.57%, 0 | 5%, 0 | yes |
| ff_mos_wcs_passives | recon | error_pct, saturated | 1.11%, 0 | 5%, 0 | yes |
| ss_mos_bcs_passives | recon | error_pct, saturated | 0.44%, 0 | 5%, 0 | yes |

Both misses are at ff, 85 C and 1.08 V, where the post-reset level sits highest against the supply (the note on reconstruction at fast and 1.08 V).

### Again on the drawn pixel

The column then changed: the global reset device went, the drawn pixel's extraction replaced its schematic, and the row select was widened to 6/1 um after the swing miss above (see the note on the swing and the row select). The short benches were run again at the four crossings on that column, on 2026-12-21, with `signoff sim benches/crossings.toml droop sleep wakeup swing --corner ff_hot_low,ss_hot_low,ff_mos_wcs_passives,ss_mos_bcs_passives --samples 0 -j 2` (extracted pixel, schematic readout). recon was not run again at the crossings.

| crossing | droop_mv | sleep_na | wake_ns | swing_mv |
|---|---|---|---|---|
| ff_hot_low | 11.6 | 2.65 | 40.7 | 578 |
| ss_hot_low | 0.31 | 0.18 | 52.0 | 493 |
| ff_mos_wcs_passives | 3.92 | 3.27 | 33.6 | no figure |
| ss_mos_bcs_passives | 0.65 | 0.06 | 50.5 | 444 |

Every figure meets its limit. At ff_mos_wcs_passives the gain held within 90% to the end of the swing bench's ramp, about 590 mV below the post-reset level, so the bench printed no figure and the swing there is larger than that. Both cases at ff, 85 C and 1.08 V are now project rows of the column's configuration (swing_fast_low_supply and dark_droop_fast_low_supply).

### On the five-bit pixel

With exponent bits 4 and 5, the three-check frame's clearing cycle and the five-check frame, the short benches were run once more at the four crossings on 2026-12-21, with `signoff sim benches/crossings.toml droop droop_five sleep wakeup swing --corner ff_hot_low,ss_hot_low,ff_mos_wcs_passives,ss_mos_bcs_passives --samples 0 -j 2` (drawn five-bit pixel extracted, schematic readout, the commit after 7dd0b1e). recon was not run at the crossings.

| crossing | droop_mv | droop_five_mv | sleep_na | wake_ns | swing_mv |
|---|---|---|---|---|---|
| ff_hot_low | 12.64 | 13.19 | 3.14 | 40.5 | 578 |
| ss_hot_low | 0.35 | 0.37 | 0.23 | 46.7 | 493 |
| ff_mos_wcs_passives | 5.18 | 5.74 | 3.90 | 33.5 | no figure |
| ss_mos_bcs_passives | 0.75 | 0.74 | 0.07 | 45.8 | 444 |

Every figure meets its limit, and the five-check droop at ff, 85 C and 1.08 V (the row dark_droop_five_fast_low_supply) is the tightest. At ff_mos_wcs_passives the swing bench again printed no figure, because the gain held within 90% to the end of its ramp.

| corner | seed | vth_trim_v (V) | trip_drop_mv | end_drop_mv | select_kick_mv | analysis time (s) |
|---|---|---|---|---|---|---|
| tt | 1 | 0.88196 | 102.0 | 244.3 | 7.7 | 90 |
| tt | 2 | 0.89352 | 99.5 | 238.5 | 7.4 | 80 |
| tt | 3 | 0.87317 | 101.7 | 243.6 | 7.6 | 97 |
| slow | 1 | 0.87908 | 109.7 | 256.5 | 2.2 | 98 |
| slow | 2 | 0.88776 | 107.1 | 250.3 | 2.0 | 129 |
| slow | 3 | 0.87025 | 109.5 | 255.6 | 1.9 | 121 |
| fast | 1 | 0.88777 | 90.1 | 217.3 | 7.7 | 108 |
| fast | 2 | 0.89934 | 91.0 | 218.8 | 7.1 | 88 |
| fast | 3 | 0.87614 | 91.4 | 219.7 | 7.2 | 76 |

Every run met the row, with 44 mV to spare at slow. The analysis time is the sum over the nine transients of a run, taken while the machine ran eight ngspice processes, and is above the 60 s we aim for a short bench.

The select kick here is larger than recon's select_kick_mv at tt and fast (about 3.7 mV), because the margin bench selects pixel 4 right after its strobe at a sense level near 0.9 V, with the column bias on for only 0.55 us. It is kept as measured, which errs on the safe side.

## Edge run

`make margin-edge` runs the margin bench once at slow with edge_run = 1 (`signoff sim signoff/tidal_snap.toml margin --corner slow --samples 0 --at edge_run=1 -j 1`, schematic, no mismatch). After the trim and the search at the corner, pixel 4 is lit with a constant current through a whole frame of the real timing, so it is reset at checks 1 and 2. The first run aims its check-3 drop 1 mV short of the trip point that the search found (106.6 mV), and the current is then bisected between runs that kept the pixel and runs that reset it at check 3. The drop at check 3 is taken from the sense level at the enable's end of the second conditional reset.

| run | current (pA) | drop at check 3 (mV) | reset at check 3 | drop at the signal sample (mV) |
|---|---|---|---|---|
| 0 | 340.9 | 100.65 | no | 236.6 |
| 4 | 342.2 | 101.04 | no | 237.5 |
| 5 | 342.8 | 101.24 | yes | 119.4 |
| 3 | 343.5 | 101.43 | yes | 119.6 |

The pixel that sits 0.2 mV short of its own trip point in the frame ends at 237.5 mV, 62 mV under full scale. In the frame pixel 4 trips at a drop about 5.4 mV smaller than the margin search finds, mostly because the frame's drop is counted from the level at the enable's edge and the search's from 100 ns after the release. The margin figure therefore errs on the safe side.

## Dynamic-range extension with the trim

drx trims both of its comparators and then runs its bisections with that vth (`signoff sim signoff/tidal_snap.toml drx --corner C --samples 0 -j 1`, schematic). It gave 18.35 dB at tt (vth 0.87279 V) and 18.35 dB at fast (vth 0.87581 V) with the trim light stopping before the strobe, and 18.36 dB at slow (vth 0.86944 V) with the final trim, against 17 dB.

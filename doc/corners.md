# Corners, trim and threshold margin

A chip is trimmed once, at 27 C and 1.2 V, and then runs over the whole supply and temperature range with that vth. The trim finds the trip point of each of the four comparators against its own post-reset level, and sets one vth so that the pixel with the largest trip-point drop sits at the target V_t. The drift between the trim point and the corner therefore stays in every figure.

## Trim in the benches

The recon, drx and margin benches include `benches/trim.spice`, which runs the trim inside the deck before the bench's own runs. It moves the supply to 1.2 V with alterparam, sets the temperature to 27 C after every reset (a reset reloads the corner's own `.temp`), and bisects all pixels at once, each on its own drop. Each trim run is a frame reset from t = 0, a photocurrent that stops 20 ns before the strobe, a wake-up 300 ns before the strobe and one decision. The runs end before the frame timing's own frame reset at 1 us, so the trim sources sit in series with the timing's drivers and are 0 V in the main run. The trim then puts back the corner's supply, sets vth and resets, so the bench runs at the corner's own supply and temperature with the trimmed vth. Every bench prints `vth_trim_v` and `vt_target_mv`.

The search itself is `benches/trim_search.spice`, a control block that the margin bench includes a second time for its search at the corner. A shared control block has to be an include, because ngspice's `source` command replaces the loaded circuit. A search whose pixel did not decide both ways inside its bracket stops the run, and so does a trim list of one pixel, because ngspice cannot index a vector of length one. drx therefore trims both of its comparators.

The trim search bisects a drop from 55 to 151 mV in five runs, so the trimmed V_t is within about 1.5 mV of its target.

## Target V_t

The ceiling on the trip-point drop comes from the pixel that is reset at checks 1 and 2 and lies just under its trip point at check 3. It ends with its drop times (ts(4) - tr(2)) / (t3 - tr(2)). With tr(2) = 49.0 us (cond_reset falls 1.0 us after the strobe), t3 = 56.0 us and ts(4) = 64.9 us, that ratio is 2.27, and with about 5 mV of select kick and check shift the ceiling is (300 - 5) / 2.27, about 130 mV.

The trim measures each comparator's own trip point, so the offset spread does not need the 4 sigma of the plan. It enters as its largest sample, which is how the datasheet's procedure (vth set at the trim point from the comparator offset spread) is carried out. What is still needed is margin for the drift of the trip point from the trim point to each corner, for the select kick and check shift, and for the search's resolution. We set V_t = 100 mV, 30 mV under the ceiling. Without mismatch the largest trip-point drop moved from 100 mV at the trim point to 106 mV at slow and 94 mV at fast.

## Evidence that the trim does what it says

The ngspice log of each margin run shows its five trim runs at `TEMP = 27` and its search at the corner's own temperature (-20 C at slow, 85 C at fast), so the temperature set inside the deck takes effect. The trip point moves with it: the largest drop is 106 mV at slow against 100 mV at the trim point.

The mismatch sample is the same in the trim and in the main run. At tt the search at the corner repeats the trim point with the trimmed vth, and in each seed it finds the largest drop at 99.5 to 102.0 mV, while the four pixels of one seed lie up to 37 mV apart. A new draw at each reset would put the largest drop anywhere in that spread. The same seed also gives the same vth in different benches (0.87947 V in recon and margin at slow, seed 1).

## Trim and reconstruction

All figures below are from the schematic view, in single `signoff sim signoff/tidal_snap.toml recon --corner C --samples N` runs of this configuration, and every one has zero saturated pixels. The tt run used a trim bracket of 40 to 168 mV, and the slow and fast runs the final 55 to 151 mV. The limits are 3% for tt without mismatch, and 5% for the seeds and the 1.08 V row.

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

# Dynamic-range extension benches

drx and drx_five measure the extension on pixel 4, the pixel read last, in the three-check and the five-check mode. Each deck holds two copies of the pixel on pixel 4's lines, each with its own column bias, sample-and-hold and 40 fF of column wire. The checked pixel has its conditional reset, and the plain pixel has cond_reset held at 0 V through 2 kOhm. Both comparators are trimmed in the deck as in the other column benches, and the final run is driven by the sequencer RTL through d_cosim, with checks5 low in both frames for drx and high in both frames for drx_five (`benches/drx.sp`, `benches/drx_five.sp`, both including `benches/drx_column.spice`).

A pixel is saturated when its sense node at the signal sample (ts(4) = 64.9 us) lies more than 300 mV below its post-reset level. The post-reset level is read 80 ns after the pixel's last release: the frame reset's release at 0.1 us for the plain pixel, and the last conditional reset's release for the checked pixel (57.0 us with three checks, 62.9 us with five).

## Two frames instead of a bisection

Frame 1 lights each pixel just below its limit and frame 2 just above it, so one co-simulated run of two frames gives two drops for each pixel. The limit is the current at which the drop, interpolated linearly between the two frames, reaches 300 mV, and the extension is 20 log10 of the checked limit over the plain one.

| deck | checked pixel, frame 1 and 2 | plain pixel, frame 1 and 2 |
|---|---|---|
| drx | 820 and 1120 pA | 100 and 135 pA |
| drx_five | 3.4 and 4.6 nA | 100 and 135 pA |

The brackets hold the limits of the drawn pixel's extraction at tt, slow and fast with at least 13% to spare on each side. They were moved up by about 10% once the five-bit pixel was drawn, because its extraction raised both limits (the schematic figures below and the CI run of commit 7dd0b1e used 740 to 1020 pA, 3.0 to 4.2 nA and 90 to 125 pA). The run gives no figure, and says why, when a pixel's two drops do not lie on both sides of 300 mV, when the checked pixel's last exponent bit (e3 or e5) is clear in a frame, or when the interpolation bound exceeds 1%. The bound treats the change of drop per current between the two frames as a square term of the drop and gives the error in current that such a term would leave at the interpolated point. It came out at 0.10 to 0.14% in every run below.

## Results

In the CI run of 2026-12-21 on commit 7dd0b1e, on the drawn five-bit pixel's extraction with column_bias and sample_hold as schematics, with up to eight runs on the machine:

| bench | corner | checked limit | plain limit | extension | bound | analysis time |
|---|---|---|---|---|---|---|
| drx | tt | 967.4 pA | 116.82 pA | 18.36 dB | 0.05% | 278 s |
| drx | slow | 948.2 pA | 114.48 pA | 18.36 dB | 0.06% | 299 s |
| drx | fast | 980.6 pA | 119.05 pA | 18.32 dB | 0.06% | 274 s |
| drx_five | tt | 3946.1 pA | 116.82 pA | 30.57 dB | 0.06% | 274 s |
| drx_five | slow | 3866.2 pA | 114.48 pA | 30.57 dB | 0.07% | 271 s |
| drx_five | fast | 4011.8 pA | 119.03 pA | 30.55 dB | 0.07% | 249 s |

The extracted pixel carries more capacitance on its sense node than the schematic, so both limits rise by about 10% against the schematic figures below, and the extension stays where it was. In that run the plain limit at fast, 119.05 pA, lay only 5% under the bracket's upper current of 125 pA, and the five-check limit at fast 4.5% under 4.2 nA, so the brackets were then centred on these limits. With the centred brackets the CI run of commit 36ae15e gave 18.36, 18.36 and 18.31 dB for drx and 30.57, 30.57 and 30.55 dB for drx_five at tt, slow and fast, within 0.003 dB of the figures above, with interpolation bounds of 0.08 to 0.11% and 202 to 233 s of analysis a run.

Before the five-bit pixel was drawn, the benches were run on the schematic view (`build/schematic.toml`, tidal_snap.toml without its `[[cell]]` pixel block), one run a corner with `signoff sim build/schematic.toml drx --corner C --samples 0` and the same for drx_five. The analysis time is the sum that ngspice reports for the trim's six runs and the final run, with a load of three to four runs on the machine.

| bench | corner | checked limit | plain limit | extension | bound | analysis time |
|---|---|---|---|---|---|---|
| drx | tt | 875.5 pA | 105.90 pA | 18.35 dB | 0.11% | 210 s |
| drx | slow | 856.3 pA | 103.58 pA | 18.35 dB | 0.10% | 213 s |
| drx | fast | 888.6 pA | 108.21 pA | 18.29 dB | 0.14% | 178 s |
| drx_five | tt | 3574.8 pA | 105.90 pA | 30.57 dB | 0.12% | 245 s |
| drx_five | slow | 3494.3 pA | 103.59 pA | 30.56 dB | 0.11% | 214 s |
| drx_five | fast | 3638.9 pA | 108.18 pA | 30.54 dB | 0.14% | 236 s |

The decks allow ngspice a trtol of 3 in place of the 1 that it sets once XSPICE devices are present. With trtol at 1 the same runs took 275 to 330 s at a load of four to five runs and gave the same limits to 0.01%. Side by side at tt, drx_five took 325 s with trtol at 1 and 267 s with 3, for 30.567 and 30.568 dB.

The decks ran for a while with a largest step of 500 ns and ngspice's default chgtol, which gave the same extension within 0.001 dB at every corner in less analysis time (Step comparison of the co-simulated runs). In the CI run of commit 128aa03 drx_five at slow then stopped on the co-simulation's first output at 0.51 us, so both decks are back at 50 ns and chgtol at 1e-15 (failure note "drx_five stalled at slow on the co-simulation's first output").

The locked row asks 17 dB of drx at every corner, and the project row dr_extension_five asks 29 dB of drx_five.

## Against a bisection

`make drx-bisection` runs the earlier form of the bench outside CI: the same two pixels driven by the PWL table of the mode, with the trim, and a bisection of each limit from the two frames' currents, eleven runs, to a bracket of 0.1% (`benches/drx_bisection.toml`). At tt on the schematic:

| mode | pixel | bisection | interpolation | difference |
|---|---|---|---|---|
| five checks | checked | 3571.9 pA (3570.7 to 3573.1) | 3574.8 pA | +0.08% |
| five checks | plain | 105.90 pA (105.86 to 105.93) | 105.90 pA | 0.00% |
| three checks | checked | 874.90 pA (874.87 to 874.93) | 875.5 pA | +0.07% |
| three checks | plain | 105.90 pA (105.86 to 105.93) | 105.90 pA | 0.00% |

The bisections give 18.34 and 30.56 dB against 18.35 and 30.57 dB from the two frames. The three-check bisection from 740 to 1020 pA stopped at its fifth run (doc/failures/drx-bisection-clearing-stop.md), so its checked limit was found again from 860 to 890 pA in a copy of the deck with only that bracket changed. The PWL-driven and the co-simulated runs see the same control edges to 0.5 ns, and the two frames' drops agree with the bisection's first two runs, at the same currents, to 0.51 mV.

# Error and noise model

The model in `model/` predicts what the column does with a photocurrent, from a few parameters that short block runs measure on transistors at one corner. It gives the exponent, the integration time, the output mantissa and the reconstructed value of any current on any pixel, the threshold rule, the SNR and the dynamic range. It works in both modes. The three-check and the five-check mode share every block parameter and differ only in their timing tables, so a model is made for a mode by giving it that mode's table. It is cheap enough for the long sweeps of the page "Model records", and the model benches hold it to the whole column in each mode at the typical corner.

## Using it

```python
from model.parameters import load_parameters
from model.pixel import PixelModel
from model.reconstruction import mode_timing

five = PixelModel(load_parameters("model/params/tt.json"), timing=mode_timing("five"))
five.resets(1.5e-9, 1)          # 5
five.integration_us(1.5e-9, 1)  # 0.7
five.threshold_rule()           # ceiling 122.1 mV at check 5, pixel 4, margin 28.1 mV
```

The values in the comments are those of the tt parameter file of commit 3f64323.

`mode_timing("three")` and `mode_timing("five")` read `benches/frame_timing.toml` and `benches/frame_timing_five.toml`. `load_timing(path)` reads any table, and `PixelModel(parameters, timing=load_timing(path))` is the same model. A missing or unreadable table raises an error that names it, and `mode_timing` refuses an unknown mode name and a table whose number of checks is not the mode's, so a model never falls back to the other mode. A model made without a timing argument uses the three-check table.

| method | result |
|---|---|
| `resets(I, p)` | exponent, the number of conditional resets |
| `integration_us(I, p)` | t_int in us |
| `reading(I, p)` | exponent, signal drop, mantissa, scaled mantissa and saturation |
| `fit(pairs)`, `reconstructed(I, p, fit)` | two-point fit on the model's own mantissas, and the reconstructed current |
| `ceiling()`, `ceiling_v()`, `threshold_rule()` | ceiling on the trip-point drop, the check and pixel that set it, and the margin to V_t |
| `end_drop(drop, p, check=None)` | drop at the signal sample of a pixel that sits at a trip-point drop at a check (the mode's worst by default) |
| `largest_current(p, n)`, `extension_db(p)` | largest current within 300 mV after n resets, and the extension by timing |
| `boundary_current(k)`, `segments(p)` | current that trips check k, and the current range of each reset count |
| `noise_electrons(I, p)`, `snr_db(I, p)` | temporal noise at the sense node in electrons, and the SNR |
| `darkest_current(p)`, `dynamic_range_db(p)`, `largest_snr_db(p)` | current at an SNR of 1, the dynamic range and the largest SNR |

## Frame timing of the two modes

Times are in us from the frame reset release. The model takes the checks tk, the releases tr(n), the end of each signal sample ts(p) and dt(p), from the end of the delta reset to the end of its reset sample, from the mode's table. tr(0) is where row_reset ends the frame reset and tr(k) where cond_reset ends check k's reset. Checks 4 and 5 run a 0.5 us cycle from strobe to release, not the 1 us of the first three checks.

| | three checks | five checks |
|---|---|---|
| checks tk | 32.0, 48.0, 56.0 | 32.0, 48.0, 56.0, 60.2, 62.4 |
| releases tr(0) to tr(n) | 0.1, 33.0, 49.0, 57.0 | 0.1, 33.0, 49.0, 57.0, 60.7, 62.9 |
| signal samples ts(1) to ts(4) | 64.0, 64.3, 64.6, 64.9 | the same |
| dt(p) | 0.4 | 0.4 |

t_int = ts(p) - tr(n) - dt(p) then follows for each pixel and reset count. In the five-check mode pixel 1 integrates only 0.7 us after its fifth reset, so an edge that lands 10 ns late moves its reading by 1.4%.

| pixel | 0 | 1 | 2 | 3 | 4 | 5 resets |
|---|---|---|---|---|---|---|
| 1 | 63.5 | 30.6 | 14.6 | 6.6 | 2.9 | 0.7 |
| 2 | 63.8 | 30.9 | 14.9 | 6.9 | 3.2 | 1.0 |
| 3 | 64.1 | 31.2 | 15.2 | 7.2 | 3.5 | 1.3 |
| 4 | 64.4 | 31.5 | 15.5 | 7.5 | 3.8 | 1.6 |

The three-check mode uses the first four columns.

## Equations

The sense node falls from its post-reset level V_0 along the discharge table of the pixel run, which gives the level L(Q) left after a charge Q has been taken off. A current I integrated for a time t leaves

    V(I, t) = L(Q(V_0) + I t) + d(t)

where Q is the inverse of L and d(t) is the dark drift after a release. Because the table is measured, the junction's capacitance rises as the node falls, as it does in the column.

At check k a pixel that was reset at every check before is reset again when its drop since its last release, V_0 - V(I, tk - tr(k-1)), is larger than its trip-point drop V_t. The count n of resets is the exponent. A chip is trimmed once for both modes, so V_t is the trim's own target (`vt_target` in `benches/trim.spice`, 94 mV) in both modes and at every corner. The model therefore leaves out the drift of the trip point from the trim point, which the margin bench measures, and the net shift of each check cycle (the shift bench's figure, up to 1.5 mV a check), which lands on a pixel that is not reset.

The reset sample holds V(I, dt(p)) and the signal sample V(I, ts(p) - tr(n)). The held transfer H, measured on the column's own sampling switch and hold, and the read ratio r, the share of the held difference that reaches the converter input after the clear, give the mantissa

    m = r (H(V(I, dt(p))) - H(V(I, ts(p) - tr(n))))

and with the exposure T = 64 us the reconstructed value is y = g (m T / t_int) - o, with g and o from the two-point fit of `model/reconstruction.py`, the same code as the recon benches'.

## Threshold rule

A pixel that sits exactly at its trip point at check k is not reset there, and because the exponent is a thermometer code it is not reset at any later check either. It keeps integrating from tr(k-1) to its signal sample, so its charge grows by

    R(k, p) = (ts(p) - tr(k-1)) / (tk - tr(k-1))

The model finds, for every check and pixel, the trip-point drop whose end drop through the discharge table, with the select kick, is 300 mV. The lowest of these is the ceiling and the margin is the ceiling less V_t. R is largest at the last check of each mode, 2.27 at check 3 of three and 2.471 at check 5 of five on pixel 4, so those set the ceilings. Note that check 4 of five follows closely at 2.469, which is why the model searches every check and does not assume the last. With one V_t the five-check mode has the smaller margin. The figures below are from `make model-records` (`python3 benches/model_records.py`) on 2026-12-21 at commit f739d2c, on the tt parameter file of `make model-params` at commit 3f64323.

| at tt | three checks | five checks |
|---|---|---|
| ceiling | 132.7 mV (check 3, pixel 4) | 122.1 mV (check 5, pixel 4) |
| margin to V_t = 94 mV | 38.7 mV | 28.1 mV |

## Noise, SNR and dynamic range

The noise at the sense node, in electrons, is

    N^2 = (I + I_d) t_int / q + 2 (C v_reset / q)^2 + 2 (C v_chain / q)^2

with the shot noise of the signal and the dark current I_d, the two resets' noise (the one that starts the integration and the delta reset) and the readout chain's noise of two samples. v_reset and v_chain come from the noise bench. Where it was not run, v_reset is kT/C of the measured C and v_chain is left out. The SNR is 20 log10(I t_int / (q N)), so it drops where t_int does, at each reset boundary, three times in the three-check mode and five times in the five-check one. With R the ratio of the two integration times the dip lies between 10 log10 R, where shot noise dominates, and 20 log10 R, where the reset and chain noise do.

The dynamic range follows EMVA 1288: the largest unsaturated current after the mode's last reset over the current at which the SNR is 1 with the whole exposure. The SNR rises with the current within every reset count, so the largest SNR is the highest of the SNRs at the top of each count.

## Parameters

Every parameter comes from a block run at the corner, and the model bench writes them to `model_params.json` in its run folder. `model.parameters.load_parameters` refuses a missing, truncated or garbled file.

| parameter | block run | how |
|---|---|---|
| post-reset level V_0 | pixel | sense 80 ns after the frame reset's release, as the recon post script reads it |
| dark drift d(t), leakage | pixel | sense level in the dark for 20 us after the release, continued by a + b ln t + c t; the leakage is the slope at 64 us times C |
| discharge table L(Q), sense capacitance | pixel | 1.2 nA for 10 us with the pixel deselected and asleep, as in an exposure; C is the slope at the top |
| held transfer H, swing | pixel | 0.9 nA while sample_signal1 takes the column every 300 ns with its 200 ns window, as the swing bench does; the swing is the swing bench's definition |
| read ratio r, readout gain | pixel | pair 2 holds one reset and one signal sample, read out through clear and read2 into the 50 fF loads; the readout gain is r times the slope of H over the top 150 mV |
| select kick | pixel | sense step at select-on, 300 ns after a release, slope taken off |
| offset spread | offset | trip-point drop against the post-reset level of eight pixels, each with its own mismatch draw (kit mismatch sections of the corner, seed 11), bisected by `benches/trim_search.spice`; the spread is their standard deviation |
| v_reset, v_chain | noise | the noise bench, `benches/noise.sp`, by reference |
| V_t, full scale | design inputs | `vt_target` of `benches/trim.spice` and `full_scale` of `benches/recon_column.spice` |

The parameter files of tt, slow and fast are in `model/params/`, and each names the run that made it (command, date and commit). The pixel run (`benches/model_pixel.sp`) simulates one pixel with column_bias and sample_hold, loaded as in the column, and with all three blocks drawn it runs on their extracted netlists. The offset run (`benches/model_offset.sp`) and the noise bench are part of `make model-params` only, which keeps the model benches to the pixel run (about 8 s of CPU at tt, against 70 s with the offset run and the noise bench). The files now in `model/params/` come from `make model-params` on 2026-12-21 at commit 3f64323 with all three blocks extracted. At tt the sense node carries 25.02 fF, and the read ratio is 0.791 against the 0.810 of the schematic sample_hold that the earlier files held.

## Model benches

The `model` and `model_five` benches of `signoff/tidal_snap.toml` run `benches/model_bench.py`, the second with `--mode five`. The bench writes its decks with the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` included under each title line, runs the pixel run and then one recon run of the column in its mode, and prints `agreement_pct`. That is the largest difference over the eight recon currents between the model's reconstructed value and the transistors', each fitted on its own two points, relative to the photocurrent. It also prints the parameters, the mode's ceiling with its check and pixel, margin and extension, `exponent_mismatches`, the recon run's `recon_error_pct` and `block_cpu_s`, and it exits non-zero when a run or a parse fails. A mode other than three or five is refused before any run.

The recon run is the one that the configuration runs. The bench takes the deck and the post command of the `recon` or `recon_five` bench from `signoff/tidal_snap.toml`, reads the deck at run time, replaces its title line with the title and the two includes, drops any include of a library cell and expands `$ROOT` in the deck and its includes. It then runs the post command (`python3 benches/recon_post.py --cosim`) in the recon folder as signoff would, and reads only what the post script prints: the table under `frame pixel current_pa exponent mantissa_mv drop_mv scaled_mv`, the figures under it and the control-line section. Any line it cannot read fails the run. The recon decks must therefore keep writing `recon_values.txt`, `recon_waves.txt` and `cosim_lines.txt`, and the post script must keep its printout.

The three-check agreement is a locked row (2% at most at tt). The five-check agreement is the project row `model_agreement_five`, 2% at most at tt. Both were run at tt on 2026-12-21 at commit fa5d6be, with all three blocks extracted and one ngspice thread:

| bench, command | agreement_pct | exponent mismatches | largest difference | recon error | analysis time |
|---|---|---|---|---|---|
| model, `signoff sim signoff/tidal_snap.toml model --corner tt --samples 0 -j 1 --out build/model_three` | 0.41% | 0 of 8 | model 0.41% low at 408.78 pA (frame 1, pixel 3) | 0.81% | 7 s pixel run, 118 s recon |
| model_five, `signoff sim signoff/tidal_snap.toml model_five --corner tt --samples 0 -j 1 --out build/model_five` | 0.60% | 0 of 8 | model 0.60% high at 683.59 pA (frame 2, pixel 4) | 1.12% | 7 s pixel run, 136 s recon_five |

Before the fit, the model's mantissas lie 0.5 to 2.3% below the transistors' in both runs, and each side's two-point fit takes out the common share. In the five-check run pixel 1's mantissa after its fifth reset (2632 pA) is 0.988 of the transistors', inside the 0.977 to 0.994 of the other seven, so its 0.7 us integration is read alike on both sides and does not set the agreement.

## Records

`make model-records` writes the page "Model records" and its two plots from `model/params/`. They cover both modes at tt, slow and fast: the reconstruction error over 200 currents on pixel 4 up to each mode's extension limit, fitted at the recon bench's points (0.25 and 7 full scale for three checks, 0.25 and 28 for five), the SNR curve with its three and five dips, the dynamic range and the largest SNR, each mode's ceiling and margin, and the trim over 1000 offset draws at the one V_t. Below 0.25 full scale the fit extrapolates, so the largest reconstruction error there (up to 2.13% at 0.1 full scale in the five-check mode at fast) lies outside the recon benches' range. At tt the records (`make model-records` on 2026-12-21 at commit f739d2c) give:

| at tt, pixel 4 | three checks | five checks |
|---|---|---|
| extension limit | 971 pA | 3834 pA |
| extension by timing | 18.27 dB | 30.19 dB |
| dynamic range | 69.7 dB | 81.6 dB |
| largest SNR | 45.3 dB | 44.3 dB |
| trimmed columns over 300 mV, 1000 draws | 0.0% | 0.0% |

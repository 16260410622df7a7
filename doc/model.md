# Error and noise model

The model in `model/` predicts what the column does with a photocurrent, from a few parameters that short block runs measure on transistors at one corner. It gives the exponent, the integration time, the output mantissa and the reconstructed value of any current on any pixel, the threshold rule, and the SNR. It is cheap enough for the long sweeps in doc/model_records.md, and the model bench holds it to the whole column at the typical corner. The model covers the three-check mode. The five-check mode's checks 4 and 5, its t_int and its agreement with recon_five are not modelled yet, and the pending list says so.

## Equations

Times are in the frame timing table (`benches/frame_timing.toml`), which `model/reconstruction.py` reads: the checks tk, the releases tr(n) (tr(0) when row_reset ends the frame reset, tr(k) when cond_reset ends check k's reset), the end of each signal sample ts(p) and dt(p), from the end of the delta reset to the end of its reset sample.

The sense node falls from its post-reset level V_0 along the discharge table of the pixel run, which gives the level L(Q) left after a charge Q has been taken off. A current I integrated for a time t leaves

    V(I, t) = L(Q(V_0) + I t) + d(t)

where Q is the inverse of L and d(t) is the dark drift after a release. Because the table is measured, the junction's capacitance rises as the node falls, as it does in the column.

At check k a pixel that was reset at every check before is reset again when its drop since its last release, V_0 - V(I, tk - tr(k-1)), is larger than its trip-point drop V_t. The count n of resets is the exponent. The trimmed V_t is the trim's own target (`vt_target` in `benches/trim.spice`, 94 mV) at every corner, so the model leaves out the drift of the trip point from the trim point, which the margin bench measures. It also leaves out the net shift of each check cycle (the shift bench's figure, up to 1.5 mV a check), which lands on a pixel that is not reset.

The reset sample holds V(I, dt(p)) and the signal sample V(I, ts(p) - tr(n)). The held transfer H, measured on the column's own sampling switch and hold, and the read ratio r, the share of the held difference that reaches the converter input after the clear, give the mantissa

    m = r (H(V(I, dt(p))) - H(V(I, ts(p) - tr(n))))

and with t_int = ts(p) - tr(n) - dt(p) and the exposure T = 64 us the reconstructed value is y = g (m T / t_int) - o, with g and o from the two-point fit of `model/reconstruction.py`, the same code as the recon bench's.

The ceiling on the trip-point drop comes from a pixel reset at checks 1 and 2 whose drop at check 3 lies at its trip point. Its charge grows by (ts(p) - tr(2)) / (t3 - tr(2)) until its signal sample, and the model finds the trip-point drop whose end drop, through the discharge table and with the select kick, is 300 mV. The smallest over the four pixels (pixel 4, sampled last) is the ceiling, and the margin is the ceiling less V_t.

The noise at the sense node, in electrons, is

    N^2 = (I + I_d) t_int / q + 2 (C v_reset / q)^2 + 2 (C v_chain / q)^2

with the shot noise of the signal and the dark current I_d, the two resets' noise (the one that starts the integration and the delta reset) and the readout chain's noise of two samples. v_reset and v_chain come from the noise bench. Where it was not run, v_reset is kT/C of the measured C and v_chain is left out. The SNR is 20 log10(I t_int / (q N)), so it drops where t_int does, at each reset boundary. With R the ratio of the two integration times the dip lies between 10 log10 R, where shot noise dominates, and 20 log10 R, where the reset and chain noise do.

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
| offset spread | offset | trip-point drop against the post-reset level of eight pixels, each with its own mismatch draw (kit mismatch sections of the corner, seed 11), bisected by `benches/trim_search.spice` in six runs from 30 to 190 mV; the spread is their standard deviation |
| v_reset, v_chain | noise | the noise bench, `benches/noise.sp`, by reference |
| V_t, full scale | design inputs | `vt_target` of `benches/trim.spice` and `full_scale` of `benches/recon_column.spice` |

The parameter files of tt, slow and fast are in `model/params/`, and doc/model_records.md lists their values. The pixel run (`benches/model_pixel.sp`) simulates one drawn pixel with column_bias and sample_hold, loaded as in the column. The offset run (`benches/model_offset.sp`) and the noise bench are part of `make model-params` only, because the model bench has two CPU-minutes for its block runs and the offset run alone takes about three.

## Model bench

The `model` bench of `signoff/tidal_snap.toml` runs `benches/model_bench.py`. It writes its decks from `benches/model_pixel.sp` and `benches/recon.sp`, with the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` included under each title line, runs the pixel run and then one recon run of the column, and prints `agreement_pct`. That is the largest difference over the eight recon currents between the model's reconstructed value and the transistors', each fitted on its own two points, relative to the photocurrent. It also prints the parameters, `exponent_mismatches` and `block_cpu_s`, and it exits non-zero when a run or a parse fails.

The recon run follows `benches/recon.sp` and `benches/recon_post.py` as they are. The bench reads recon.sp at run time, replaces its title line with the title and the two includes, drops any include of a library cell and expands `$ROOT`. It then runs recon_post.py in the recon folder as signoff would, and reads only what the post script prints: the table under `frame pixel current_pa exponent mantissa_mv drop_mv scaled_mv` and the `error_pct = ...` line. recon.sp must therefore keep writing `recon_values.txt` and `recon_waves.txt` for the post script, and the post script must keep that table. Nothing else of the recon bench is read.

At tt the pixel run took 32 s of CPU and the recon run 230 to 270 s of analysis in two runs (`signoff sim signoff/tidal_snap.toml model --corner tt --samples 0 -j 2`, drawn pixel extracted, column_bias and sample_hold schematic). The model and the transistors gave the same exponent for all eight currents, and agreement_pct = 0.63%, against 2%. The CI run of 2026-12-21 on commit efabc01 gave the same 0.6275%. The largest difference was on the 409 pA pixel of frame 1, whose transistors read 1.0% high.

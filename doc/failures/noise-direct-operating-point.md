# Noise bench without an operating point of its own

**Symptom.** With all three blocks extracted, every one of the noise bench's six operating points (the reset run's op, ac and noise, and the chain run's op and two noise runs) was found by dynamic gmin stepping at tt, slow and fast. Newton alone never converged, and in earlier runs the chain run at slow had fallen back on a transient. The bench's nodesets covered only flag, flag_n and e1 to e3, and gmin stepping left the exponent latches at their metastable point (0.527 V at tt).

**Cause.** We ran scratch copies of the bench's operating points with gmin stepping, source stepping and the transient op turned off (`optran 1 0 0 0 1u 0`). From zero, Newton's first steps ran away to NaN at every corner. itl1 up to 5000, KLU, gmin 1e-12, gshunt 1e-15 and node damping did not help at tt. A nodeset on every net of the solution converged, and nodesets on the pixel's own nets at their logic levels were enough for the reset run. The chain run failed as long as the reset path's nets (reset_enable, reset_enable_n, reset_hold_n) were held at the reset run's levels, because the chain run drives them the other way. Setting the exponent bits to zero failed at every corner, and ones converged. At slow the chain run then still failed, with every net settled except the seven holds that the bench does not sample, which Newton swung by about 10 uV from one iteration to the next. They sit behind open switches with no DC path but gmin, the island described in the failure note "Read-noise bench operating point at slow".

**Fix.** The bench now sets 34 of the pixel's own nets and e1 to e5 to their levels by design, asleep and deselected with F set and the bits at one. A parameter chain_run selects the run: it sets the three switched resistors and the nodesets of sense and the reset path. The control block switches it with `alterparam chain_run = 1` and `reset` before the chain run. The seven unsampled holds get a noiseless 1 GOhm bleed to vss. Gmin stepping, source stepping and the transient op are turned off in both runs, so a point that Newton does not find now fails the run instead of resting on a fallback. The test `tests/test_noise_deck.py` pins the order of the control block and the nets that the nodesets name.

The figures did not move beyond the fifth digit. Before is the unchanged bench, after is the fixed one, both with `signoff sim signoff/tidal_snap.toml noise --corner C --samples 0 -j 1` on the three drawn blocks' extractions:

| corner | read_noise_mv before | after | reset_noise_mv before | after | chain_noise_mv before | after |
|---|---|---|---|---|---|---|
| tt | 0.81235 | 0.81235 | 0.53512 | 0.53512 | 0.20880 | 0.20881 |
| slow | 0.75018 | 0.75018 | 0.49742 | 0.49742 | 0.18429 | 0.18429 |
| fast | 0.88461 | 0.88462 | 0.57895 | 0.57895 | 0.23682 | 0.23683 |

The direct solution is sensitive to its start. In the scratch runs, nodesets moved at random by up to 10 mV failed in about one case of three, all at slow, either in NaN or with the nested nets of exponent bits 4 and 5 not settling. A nodeset cannot name those nets in both the schematic and the extraction. A change to the pixel can therefore make the bench fail, and it will fail loudly.

# tidal-snap

tidal-snap is a four-pixel snapshot wide-dynamic-range pixel column for a machine-vision sensor on IHP SG13G2. Every pixel integrates for the same 64 us exposure, checks its own sense node against a threshold at T/2, 3T/4 and 7T/8, and resets itself at a check when it would otherwise saturate before the end. The number of resets is a three-bit thermometer exponent, and the delta-reset mantissa scaled by its integration time gives back the photocurrent.

```
            vrst  vth                           controls (reset_n, cond_reset, sleep, strobe,
              |    |                            update, write1..3, row_reset[p], select[p])
   +----------+----+--------------------------------------------+
   | pixel p (x4)                                               |
   |  photodiode --- sense --+-- reset pair (global, own) -- vrst
   |                         +-- follower --- row select ----------+---- column
   |                         +-- StrongARM comparator (vs vth)  |  |
   |                                  |                         |  |
   |                     F, e1, e2, e3 latch --> reset enable   |  |
   +------------------------------------------------------------+  |
                                                                   |
   column_bias: 1 uA sink while bias_on  --------------------------+
   sample_hold: signal and reset holds per pixel, clear, read[p] --+--> vsig, vrst_out
```

The column is hand-written SPICE in sg13_lv MOS with the kit's cap_cmim and rhigh. Each block is one file in `cells/`, with the reason for every device size beside it. The frame timing is a table (`benches/frame_timing.toml`) that `benches/frame_timing.py` turns into the PWL sources of the benches. The reconstruction that the benches use is `model/reconstruction.py`.

## Results

All figures are from the schematic view, in the CI run of `signoff run signoff/tidal_snap.toml` on 2026-12-20 unless the text says otherwise. No block is drawn yet, so no figure is from an extracted layout.

| row | limit | result | where | bench, analysis time |
|---|---|---|---|---|
| reconstruction, eight currents from 0.25 to 7 times full scale | 3% at most | 0.84% | tt | recon, 150 s |
| the same with mismatch (three fixed seeds) | 5% at most | 1.40% worst | tt | recon |
| saturated pixels | 0 | 0 in every run | tt and its samples | recon |
| average power per pixel | 2 nW at most | 0.48 nW | tt | recon |
| dynamic-range extension | 17 dB at least | 18.35 dB worst | fast (18.35 at tt, 18.36 at slow) | drx, 182 s for its nine runs |
| sense-node swing followed linearly | 300 mV at least | 487 mV worst | slow (559 mV at fast) | swing, 21 s |
| dark droop over one exposure | 15 mV at most | 4.2 mV | fast | droop, 7 s |
| wake-up to a correct decision | 200 ns at most | 25.2 ns worst | slow | wakeup, 27 s |
| net shift of a check cycle | 5 mV at most | 1.46 mV worst | fast | shift, 20 s |
| sleep current per pixel | 5 nA at most | 3.47 nA | fast | sleep, 8 s |
| reconstruction at fast, 85 C and 1.08 V (project row) | 5% at most | 3.71% | fast, 1.08 V | recon |
| read noise at the sense node, .noise estimate (stretch) | 0.8 mV at most | 0.78, 0.86, 0.94 mV | slow, tt, fast | noise, 50 s |
| comparator offset sigma before trim (stretch) | 5 mV at most | 8.1 mV, missed | tt, 30 seeds | offset, 19 s a seed |
| model agreement, sequencer bench and flow | | not built yet | | |

The recon bench also prints post_reset_spread_mv (0.15 mV) and select_kick_mv (3.7 mV) at tt. The comparator's trip point sits 68 mV above vth on average over the 30 seeds of the CI run (72 mV without mismatch, in a `signoff sim` offset run at tt), so vth = 0.875 V puts it about 92 mV below the post-reset level at tt. The recon rows with mismatch run at tt alone in signoff. We ran recon once at slow and once at fast outside CI (`signoff sim` of this configuration, `recon --corner slow`, then fast, without mismatch, just before the KLU solver was selected), with 0.58% at slow and 1.16% at fast and no saturated pixel, using the same vth.

The analysis time is the time ngspice reports for its analyses, summed over the analyses of one run and taken in the CI run with up to eight runs sharing the machine, so it is an upper bound on the CPU time. The whole `.ci/run` took 5.5 minutes on 8 cores. The noise bench (50 s at slow) is above the 30 s we aim for a one-pixel bench, because its operating point falls back to a transient one there.

![recon at tt](doc/recon.png)

The plot is made from the CI run's recon folder by `python3 benches/plot_recon.py build/signoff/tidal_snap/spec/recon/tt`. It shows the four sense nodes of frame 1, with their conditional resets, and the error of every reconstructed current with its exponent.

The rows that are not met, and the parts that are not built yet, are listed in `signoff/pending`, which CI prints.

## Using it

Two commands cover a fresh machine with the tools below installed:

| command | what it does |
|---|---|
| `make recon` | runs the whole column for two frames at the typical corner and prints its figures (about 2.5 CPU-minutes) |
| `make test` | runs the unit tests and then `signoff run` on every configuration in `signoff/`, as CI does |

`make bench BENCH=offset CORNER=fast` runs any one bench at one corner, `make leakage-sweep` redoes the off-current sweep in `doc/leakage_sweep.md`, and `make timing` regenerates `benches/frame_timing.spice` from its table.

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy, pytest and matplotlib, and the `signoff` command. `signoff` is the project's sign-off tool: it runs the benches at the typical, slow and fast corners, with fixed-seed mismatch where a row asks for it, and holds each figure to the locked limits. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the pending list, which is not a sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | pixel, column_bias, sample_hold and the column that joins them |
| `benches/` | one ngspice deck per bench, the photodiode bench model, the timing table and its generator, the recon post script |
| `model/` | the reconstruction (exponent, integration time, two-point fit) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest, with hand-written inputs in `tests/cases/` |
| `doc/` | design review table, off-current sweep, notes on each design failure |

## Photodiode bench model

The photodiode is a bench model, not part of the IP. It is the area and perimeter parts of the kit's p+/n-well diode (dparea and dpperim of a 5.6 um square dpantenna) with the n-well on the sense node, 20.0 fF at 1.0 V and 27 C, and a PWL photocurrent. We do not use the kit's n+ antenna diode, because its soft-breakdown fit leaks 77 pA at 1.0 V and 27 C, close to full scale (`doc/failures/photodiode-dark-current.md`). The corner part of dpantenna is left out because its node without capacitance stalled the simulator (`doc/failures/pixel-timestep.md`).

## Simulator options

Every bench runs with gmin = 1e-15 (the default 1e-12 across the photodiode discharges the sense node by several mV an exposure), gear integration, reltol = 1e-4, abstol = 1e-14 (the sense node carries pA) and the KLU solver, which ran through the latch edges where Sparse 1.3 stopped. The noise bench alone goes back to Sparse, because KLU breaks .noise.

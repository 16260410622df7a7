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

Schematic view, all from the CI run of `signoff run signoff/tidal_snap.toml` unless the row says otherwise. No block is drawn yet, so no figure is from an extracted layout. CPU is the user time of one ngspice run of the bench on this machine.

RESULTS_TABLE

The rows that are not met, and the parts that are not built yet, are listed in `signoff/pending`, which CI prints.

## Using it

Two commands cover a fresh machine with the tools below installed:

| command | what it does |
|---|---|
| `make recon` | runs the whole column for two frames at the typical corner and prints its figures (about 3 CPU-minutes) |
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

The photodiode is a bench model, not part of the IP. It is the kit's p+/n-well diode (dpantenna, 5.6 um square) with its n-well on the sense node, 20.0 fF at 1.0 V and 27 C, and a PWL photocurrent. We do not use the kit's n+ antenna diode, because its soft-breakdown fit leaks 77 pA at 1.0 V and 27 C, close to full scale (`doc/failures/photodiode-dark-current.md`).

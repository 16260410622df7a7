# Column bias wider than the column pitch

## Symptom

The first drawing of column_bias passed DRC and LVS but was 79.88 x 23.70 um. The pixel is 41.82 um wide and the readout sits below the column, so a block of almost twice that width did not fit the column pitch.

## Cause

Every device sat in one row. The mirror alone took about 56 um of it, because each 8/8 um device is drawn as two 4/8 um halves, each 8.68 um long, and the row held four such halves, two dummies and a tie at its centre. The enables, the small devices, the PMOS pair and the serpentine came after them in the same row.

## Fix

The block is now folded into three rows. The mirror is a common-centroid pair over the lower two rows, diode and sink halves side by side in the bottom row and the same row turned about the centre above it (sink, diode), each row with a dummy at either end. The top row holds the enables, the small devices, the PMOS pair in its own well and the serpentine between its two dummy stripes. The rows are stacked with one track pitch between the routing channels of neighbouring rows, and a net that has terminals in several channels is joined by one Metal4 riser.

A mirror row is short enough for substrate ties at its ends alone, so the centre tie is gone. The middle of the row is 18.8 um from the ties, against 20 um for LU.b, so a longer mirror device would need the centre tie back.

The block is now 38.26 x 41.22 um (1577.1 um2), with zero DRC errors and an LVS match. The extraction gives 87.6 fF of wiring in all, against 108.2 fF before, with 36.1 fF on reference (50.1 fF before) and 10.3 fF on column (10.6 fF before). `signoff run signoff/column_bias.toml -j 2` ended in SIGNOFF PASS with bias_settle_ns at 179.5, 225.5 and 147.5 ns at tt, slow and fast, against 182.5, 231.5 and 149.5 ns for the one-row block. `signoff sim signoff/tidal_snap.toml swing --corner slow` gave 484.8 mV on the folded block, and 275.5 mV in a copy of the project with the short bias resistor fault applied, which still misses the 300 mV limit.

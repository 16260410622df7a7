# bias_settle operating point

## Symptom

The first version of the bias_settle bench gave 183.5 ns at tt, but its log showed that dynamic and true gmin stepping and source stepping had all failed, and ngspice had found the operating point only by its transient fallback. The figure therefore rested on an unsettled point.

## Cause

The bench loads the column with the sample_hold schematic, every switch open. The converter outputs and the eight holds behind them then have no DC path but gmin, the case described in the failure note "Read-noise bench operating point". We gave vsig and vrst_out a 1 GOhm bleed to vss as that bench does, and set the four pixels' latches with nodesets. The operating point then converged, but gmin stepping settled every latch at its metastable point (flag, flag_n and e1 to e5 all at 0.527 V at tt), and the transient stopped with "timestep too small" at 12 ns when they fell apart.

## Fix

The latch states (flag high, flag_n and e1 to e5 low, as after a frame reset) are set with .ic in place of .nodeset, so that they are held through the operating point and released at the start of the transient. The operating point now converges by dynamic gmin stepping at tt, slow and fast, and the figure at tt is the same 183.5 ns as before. The runs were `signoff sim signoff/column_bias.toml bias_settle --corner tt`, on the drawn column_bias with the pixels and sample_hold as schematics.

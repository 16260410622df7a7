# Hold benches started from an unsettled operating point

## Symptom

The first `signoff run signoff/sample_hold.toml` passed, with a note on both benches that an operating point converged only by ngspice's transient fallback.

## Cause

At t = 0 every sampling, read and clear switch is off, so the eight holds and both outputs have no DC path but gmin (1e-15). They started at about 0.14 V. The read-memory bench compared pixel 2's read in its first frame, which followed those start levels, with its read in the second frame, which followed the first frame's outputs. The clear level before pixel 1's slot therefore differed between the two reads, and part of that difference passed on to pixel 2's read as if it were memory of pixel 1.

## Fix

The shared readout stimulus sets every hold and both outputs to the dark level with .ic, and the operating point converges without the fallback. The read-memory bench now runs three frames and compares the second and the third, so both reads follow a frame that ended with the same levels. read_memory_mv at tt went from 0.095 mV (first version) to 0.184 mV with the initial conditions alone and to 0.128 mV with the added frame. The column also idles at about one threshold below vdd outside bias_on, as the column's keeper holds it, in place of keeping its last level. hold_droop_mv moved from 0.082 to 0.091 mV at tt with these changes.

The figures come from `signoff sim signoff/sample_hold.toml read_memory --corner tt` and `signoff sim signoff/sample_hold.toml hold_droop --corner tt` on the drawn block.

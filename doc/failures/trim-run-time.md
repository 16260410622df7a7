# Trim search run time

## Symptom

The first margin bench ran for 7.8 minutes at tt (`signoff sim signoff/tidal_snap.toml margin --corner tt --samples 0`, schematic), against 60 s for a short bench. It made 21 column transients of 2.95 us, each of about 20 s.

## Cause

Every bisection step is a fresh transient of the whole column from rest, because the operating point of the sixteen undecided latches is not found at gmin 1e-15. A step of the column costs about 30 ms (about 4.5 Newton iterations over some 400 PSP devices), so the count of time points sets the time. That first version used a 5 ns maximum step, waited for the timing's own frame reset at 1 us, and ran 10 steps for each of its two searches.

## Fix

The trim now runs its own frame reset from t = 0 and ends before the timing's frame reset, with a 1 us maximum step, so a step has about 140 time points. The light stops 20 ns before the strobe, so a coarse step does not bias the sense level that the comparator sees. The trim bisects a 96 mV bracket in five steps, and the margin bench's search at the corner bisects 48 mV around the target in four. The select kick is taken in the last of those runs instead of in a run of its own. A search whose pixels did not decide both ways inside the bracket fails.

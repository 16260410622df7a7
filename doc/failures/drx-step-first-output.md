# drx_five stalled at slow on the co-simulation's first output

## Symptom

In the CI run of commit 128aa03, drx_five at slow stopped with 'timestep too small' at 0.51 us, reported at the checked pixel's photodiode junction, and dr_extension_five gave no figure there, so signoff/tidal_snap.toml failed. The drx decks then ran at a 500 ns largest step and ngspice's default chgtol. The CI run of commit a3cf72b, whose drx decks were the same and whose sample_hold differed only in the wiring of the output stubs, had passed at every corner, and so had the runs of the step comparison record.

## Cause

At a 500 ns step d_cosim's output delay is 510 ns, and d_cosim holds every line low until its first output arrives. At 0.51 us every control line of both pixels therefore steps at once, from the sequencer's reset levels to its idle ones, on a step that had just grown towards 500 ns. At slow that event sat at the edge of stalling, and the small change in the readout's extraction tipped it. chgtol was not the cause: with chgtol at 1e-15 again and the 500 ns step, drx_five at slow stopped at the same instant (`signoff sim signoff/tidal_snap.toml drx_five drx --corner slow,tt,fast`, build/check_drx). One run that went through at each corner had been no proof that the step was safe.

## Fix

drx and drx_five set their largest step back to 50 ns, as every co-simulated deck had before, and chgtol back to 1e-15. The same command then gave 18.3133 to 18.3619 dB for drx and 30.5512 to 30.5703 dB for drx_five at tt, slow and fast with no stop, against 18.3139 to 18.3624 and 30.5512 to 30.5706 dB in the CI run of commit a3cf72b.

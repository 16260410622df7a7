# recon at slow, seed 2 moved by 0.16 points of error_pct at a 500 ns step

## Symptom

A 500 ns largest step, with d_cosim's output delay at 510 ns, met the step comparison in recon at tt (0.020 points of error_pct, 0.04 mV in any mantissa) and in recon_five and recon_five_to_three at tt. recon at slow with seeds 1 to 3 (`signoff sim signoff/tidal_snap.toml recon --corner slow --samples 3 -j 2`, commit 237ca42, build/slow500) then gave 0.6157% for seed 2 against 0.4564% at 50 ns (commit 2985dfd with cosim_max_step at 50n, build/ref50/build/seeds50), a change of 0.159 points against the 0.1 allowed. No mantissa moved by more than 0.21 mV, and the other slow runs moved by 0.018 to 0.069 points.

## Cause

error_pct is the largest relative error of the six inner currents after a two-point fit through the smallest and the largest, so the smallest current's mantissa (about 43 mV) sets the fit's offset for every other pixel. In seed 2 it moved by 0.07 mV and the second smallest current's by 0.21 mV, the largest change of the run, which tilted the fit by 0.16 points. The longer step removes time points in the quiet parts of the frame, while the sense nodes integrate, and which mantissa moves by how much does not follow from the step alone. Even the way the 60 ns delay was written moved recon at tt by 0.0024 points, so the figure is sensitive to any change in the run's time points.

## Fix

The reconstruction decks (recon, recon_five, recon_five_to_three) set their own cosim_max_step and stay at 50 ns, and drx and drx_five, whose figure moved by 0.0006 dB at most, ran at 500 ns until drx_five at slow stopped on the co-simulation's first output in a later CI run (failure note "drx_five stalled at slow on the co-simulation's first output"); they are back at 50 ns. The step comparison record lists every run.

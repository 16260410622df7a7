# A drx bisection run stopped at the end of the clearing cycle

**Symptom.** The PWL-driven bisection of the three-check mode (`make drx-bisection` at tt, schematic pixel) stopped in its fifth run, with the checked pixel at 904.35 pA, with "timestep too small ... timestep = 6.25e-20" at 59.80 us, named at xdiode_checked's area junction. That is 57.8 us into the frame, where the clearing cycle's strobe falls and sleep rises, 0.8 us after the checked pixel's third release. The runs at 868.8 and 941.4 pA on either side went through, and so did the five-check bisection and every co-simulated drx and drx_five run at tt, slow and fast.

**Cause.** Not traced to the device. It has the signature of the stops at latch events in the note on the photodiode junction stops (the smallest step, the brightest junction named, a strobe and sleep edge), which come from a Newton iterate thrown out on an off stack's internal node.

**Fix.** None at the cause, which stays on the pending list with the other time-step stops. The bisection deck voids its figure after a stopped run, as it should, because the failed measures keep the values of the run before. The record was made again from a narrower bracket, 860 to 890 pA, that does not land on 904.35 pA (doc/drx.md).

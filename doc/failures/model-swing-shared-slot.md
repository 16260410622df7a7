# Model's swing cut short at slow by a shared sample slot

**Symptom.** The model's pixel run gave a swing of 147 mV at slow, where the swing bench gives 485 mV (`signoff sim signoff/tidal_snap.toml model_params --corner slow --samples 0 -j 1`, extracted).

**Cause.** Pair 2 took its signal sample in the same 200 ns window as one sample of the swing train on signal 1, so the column drove two holds at once. At slow that sample settled slower, the gain from its neighbour to it dropped from 0.86 to 0.81, and the swing's 90% rule stopped there, 147 mV below the top.

**Fix.** The swing train is two pulse sources in series that leave out slot 12, which pair 2's signal sample takes alone, and the gain is taken between the samples that remain. The same run then gives 475 mV at slow.

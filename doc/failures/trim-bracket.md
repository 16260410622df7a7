# The trim's bracket missed one pixel of seed 10

**Symptom.** In the 30-seed recon record on the drawn pixel's extraction, seed 10 gave no figure at tt and at fast. The trim stopped with "trip search: pixel 0 decided 5 times above and 0 times below".

**Cause.** The search asks the trim light for a drop computed at 22.6 fF, and reads the real drop from the sense node. The light's drop runs above the real one, and pixel 1 of seed 10 trips at a real drop of 134 mV (tt) and 136 mV (fast), which the light reached only above the bracket's 151 mV top. Every run of the search then came out the same way.

**Fix.** The bracket runs from 40 to 232 mV in six steps, so its step stays at 3 mV. The run decks of seed 10 from the record, with only the bracket changed and stopped after the trim, trimmed all four pixels at both corners (pixel 1 at 133.6 mV at tt and 136.2 mV at fast, vth_trim 0.909 and 0.911 V). The whole recon run of seed 10 was not repeated.

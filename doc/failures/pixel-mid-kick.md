# Pixel shift from the reset mid node

**Symptom.** shift_mv was 9.4 mV at tt. The sense node of a pixel with F = 0 rose by about 10 mV when reset_n rose at the end of a conditional reset.

**Cause.** The global reset device was 2 um long. When reset_n rose its channel charge lifted the mid node from 1.0 V to 1.54 V, above vdd, so the pixel's own device conducted from mid into sense even with its gate at vdd.

**Fix.** The global device is now short (0.15/0.13 um) and the own device long (0.15/2 um). Mid now rises only to about 1.15 V, the own device stays off, and shift_mv is 0.27 mV at tt. The long own device injects more charge at its own turn-off, which lifts the post-reset level to about 81 mV above vrst at tt (the offset bench prints it as post_reset_mv).

The figures in this note come from `signoff sim` runs of the schematic and from plain ngspice decks in a scratch folder, run while the block was designed. None is from the CI run or from an extracted layout.

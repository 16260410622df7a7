# Pixel shift from the reset mid node

**Symptom.** shift_mv was 9.4 mV at tt. The sense node of a pixel with F = 0 rose by about 10 mV when reset_n rose at the end of a conditional reset.

**Cause.** The global reset device was 2 um long. When reset_n rose its channel charge lifted the mid node from 1.0 V to 1.54 V, above vdd, so the pixel's own device conducted from mid into sense even with its gate at vdd.

**Fix.** The global device is now short (0.15/0.13 um) and the own device long (0.15/2 um). Mid now rises only to about 1.15 V, the own device stays off, and shift_mv is 0.27 mV at tt. The long own device injects more charge at its own turn-off, which lifts the post-reset level to about 81 mV above vrst at tt (the offset bench prints it as post_reset_mv).

The figures in this note come from `signoff sim` runs of the schematic and from plain ngspice decks in a scratch folder, run while the block was designed. None is from the CI run or from an extracted layout.

**Later.** Once the mid-node hold device existed (see the note on reconstruction at fast and 1.08 V), the global device had no function left, because the hold ties mid to vrst whenever the enable is on. A droop run at fast with reset_n pulsing at every check gave 4.21 mV, and the same run with reset_n low only at the frame reset gave 4.23 mV, with mid between 1.085 and 1.10 V in both (scratch copies of the `signoff sim` droop deck, schematic). The global device and the reset_n line were then removed. shift at fast stayed at 1.46 mV.

# Swing limited by the row select

## Symptom

The swing bench gave 147 mV at tt, 53 mV at slow and 236 mV at fast against the specification's 300 mV. The gain from sense node to held sample was 0.70 to 0.78 at the post-reset level and rose to 0.83 about 450 mV lower.

## Cause

The pixel's row select (W 0.5 um, L 2 um) drops 54 mV at the top of the swing at tt and 25 mV after a 300 mV drop. Its on-resistance grows as the column rises, because its gate drive falls, so the drop follows the signal and eats about 15% of the gain near the post-reset level. The sink's current (1.4 uA at tt) sets the size of that drop. Note that the review's limit for this device is 30 mV at slow.

## Fix

The row select belongs to the pixel. With a local copy of the pixel whose select is 3 um by 1 um, and the same column_bias and sample_hold, the bench gave 577 mV at tt, 535 mV at slow and 606 mV at fast. The sampling switches and the sink were not the limit in any of these runs.

The figures in this note come from `signoff sim` runs of the schematic and from plain ngspice decks in a scratch folder, run while the block was designed. None is from the CI run or from an extracted layout.

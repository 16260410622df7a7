# Swing limited by the row select

## Symptom

The swing bench gave 147 mV at tt, 53 mV at slow and 236 mV at fast against the specification's 300 mV. The gain from sense node to held sample was 0.70 to 0.78 at the post-reset level and rose to 0.83 about 450 mV lower.

## Cause

The pixel's row select (W 0.5 um, L 2 um) drops 54 mV at the top of the swing at tt and 25 mV after a 300 mV drop. Its on-resistance grows as the column rises, because its gate drive falls, so the drop follows the signal and eats about 15% of the gain near the post-reset level. The sink's current (1.4 uA at tt) sets the size of that drop. Note that the review's limit for this device is 30 mV at slow.

## Fix

The row select belongs to the pixel. With a local copy of the pixel whose select is 3 um by 1 um, and the same column_bias and sample_hold, the bench gave 577 mV at tt, 535 mV at slow and 606 mV at fast. The sampling switches and the sink were not the limit in any of these runs.

The figures in the sections above come from `signoff sim` runs of the schematic and from plain ngspice decks in a scratch folder, run while the block was designed. None is from the CI run or from an extracted layout.

**At fast, 85 C and 1.08 V.** The crossing run of the specification's ranges (doc/corners.md) gave 166 mV of swing at ff, 85 C and 1.08 V on the schematic, and the merged column with the drawn pixel gave 223 mV there (`signoff sim signoff/tidal_snap.toml swing --corner fast --at vdd=1.08`). Printing the gain along the ramp (a scratch copy of that run's deck) showed the top of the range compressed, 0.75 at a 14 mV drop against 0.84 in the middle, while the bottom was linear. Fast's post-reset level sits about 40 mV from a 1.08 V supply, so the row select and the sampling switch, both NMOS with their gates at vdd, have little overdrive at the top. In the same scratch deck a 4/0.5 um sampling switch gave 161 mV, because it raised the middle's gain more than the top's, and a 6/1 um row select gave 578 mV. The row select is now 6/1 um in the schematic and the layout, the drawn pixel is 3.5 um taller, and the project row swing_fast_low_supply holds that case. Swing at slow with the wider select is 485 mV (extracted pixel, `signoff sim` at slow).

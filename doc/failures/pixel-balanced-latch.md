# Pixel comparator stuck balanced

**Symptom.** With a 20 um long sleep device limiting the tail current, some offset runs ended with both latch outputs at about 0.78 V for the whole strobe.

**Cause.** The long device limited the tail to about 1 uA. At that current the cross-coupled pairs had a loop gain below one around the balanced point, so the latch settled there instead of regenerating. The long device also shared a large drain capacitance with the tail at strobe, which did not reduce the kick.

**Fix.** The tail is made of short devices again (xtail, xsleep_top, xsleep_bottom), and the kick is handled as in pixel-kickback.md.

The figures in this note come from `signoff sim` runs of the schematic and from plain ngspice decks in a scratch folder, run while the block was designed. None is from the CI run or from an extracted layout.

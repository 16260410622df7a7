# Pixel shift from input-pair gate current

**Symptom.** shift_mv was 4.9 mV at fast against a 1.5 mV budget, with the dark level worst. The sense node fell steadily by about 4 mV during the 400 ns that strobe is high.

**Cause.** After the decision the tail went to ground and the 0.72 um2 sense device sat in strong inversion with about 0.84 V across its oxide. The kit's thin oxide then conducts about 0.28 nA at fast, 85 C (0.23 nA at 0.8 V, 0.06 nA at 0.6 V for this device), which is taken from the sense node.

**Fix.** Two series NMOS gated by the latch outputs (xtail_cut_dec, xtail_cut_dec_n) cut the tail once one output falls. The pair then stays in moderate inversion for the rest of the hold. The losing output stops near 0.2 V, so the exponent logic reads it through buffers (above, below). shift_mv fell to 1.9 mV at fast, 0.28 mV at tt and 0.11 mV at slow. The remaining 1.9 mV at fast is still above the 1.5 mV budget and comes from the same gate current while the tail creeps down through the cut devices.

The figures in this note come from `signoff sim` runs of the schematic and from plain ngspice decks in a scratch folder, run while the block was designed. None is from the CI run or from an extracted layout.

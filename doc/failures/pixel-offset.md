# Pixel comparator offset spread

**Symptom.** With a 0.5 um2 input pair the offset bench gave 11.4 mV sigma over 8 samples against 8 mV.

**Cause.** Runs with mismatch on one group of devices at a time gave 6.0 mV from the pair, 4.4 mV from the cross-coupled devices (0.5/0.3 um), 1.8 mV from the cascodes and 0.6 mV from the precharge devices.

**Fix.** The pair was enlarged to 1.2/0.6 um and the cross-coupled devices to 0.6/0.6 um. The bench then gave 6.8 mV sigma over 12 samples at tt. The 5 mV stretch goal is not met.

The figures in this note come from `signoff sim` runs of the schematic and from plain ngspice decks in a scratch folder, run while the block was designed. None is from the CI run or from an extracted layout.

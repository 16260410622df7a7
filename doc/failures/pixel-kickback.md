# Pixel comparator kickback

**Symptom.** In the first pixel the sense node fell by 160 to 230 mV when strobe rose, and the trip point moved by 12 mV between two benches that differed only in how they started.

**Cause.** While asleep the tail and the pair drains floated, pumped above vdd by earlier edges. At strobe the tail fell from about 1.1 V to ground and the sense device went from off to strong inversion, taking its channel charge from the 22 fF sense node. The size of the step depended on where the floating nodes had drifted.

**Fix.** The tail is held at vdd while asleep (xtail_hold) and the pair drains are precharged with the latch nodes. The pair is then fully off between checks and every check starts from the same state. The kick before the decision is still about 70 mV at tt, and the offset bench reports it as a systematic offset (offset_mv near +72 mV with vth at 0.93 V), which the trim removes with the rest of the trip point. A current-starved tail was tried to reduce the kick and failed (see pixel-balanced-latch.md).

The figures in this note come from `signoff sim` runs of the schematic and from plain ngspice decks in a scratch folder, run while the block was designed. None is from the CI run or from an extracted layout.

# Comparator trip point moved by the drawn pixel's wiring

**Symptom.** With the first drawn pixel in the column's offset bench (`signoff sim signoff/tidal_snap.toml offset --corner tt --samples 0`), offset_mv was -39.3 mV, against 71.6 mV for the schematic in the same bench. The comparator tripped 111 mV lower than the vth trim assumes.

**Cause.** The comparator's two sides were wired differently. The tracks were packed left to right and every riser sat wherever a slot was free, so the sense side and the vth side of each node pair had tracks of different length, on different levels and beside different neighbours. The decision buffers and the tail cut devices sat three rows away, which put 32 fF on dec and 36 fF on dec_n and 3.8 fF against 7.0 fF on regen_sense and regen_vth.

**Fix.** The cascode, latch, precharge, decision-buffer and tail-cut devices sit in the comparator's rows, mirrored about one axis. The three node pairs (drain, regen and dec) have mirrored risers and tracks of the same length, and where a pair's two tracks overlap they take two levels between two empty ones and swap places from half channel to half channel. The shared nets (vdd, vss, tail and strobe) have a riser on each side of the axis. In the pair, each sense finger's drain sits beside a vth finger's drain, so that both drains see one tail and one drain as neighbours. The pairs now differ by 1 to 2.6% in total capacitance (drain 8.99 and 9.18 fF, regen 4.70 and 4.83 fF, dec 11.47 and 11.60 fF), and offset_mv is 43.3 mV in the same bench.

**Remaining difference.** The 28 mV that remain against the schematic are systematic, not an imbalance. In scratch copies of that offset run's deck, with the extracted devices but no wiring capacitance the figure was 62.8 mV (the drawn junctions differ from the ones the MOS wrappers compute), with the wiring on sense alone 59.0 mV, and with all wiring but that on tail 45.9 mV. The rest comes from the wiring on the comparator's internal nodes. The vth trim therefore has to be taken from the extracted pixel.

The figures in this note are from `signoff extract signoff/pixel.toml pixel` on each version of layout/pixel.py and from the offset bench at tt without mismatch, seed 1. The scratch runs were plain ngspice runs of the deck that `signoff sim` wrote, with capacitors removed from the extracted netlist, outside the project.

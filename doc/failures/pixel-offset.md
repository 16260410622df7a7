# Pixel comparator offset spread

**Symptom.** With a 0.5 um2 input pair the offset bench gave 11.4 mV sigma over 8 samples against 8 mV.

**Cause.** Runs with mismatch on one group of devices at a time gave 6.0 mV from the pair, 4.4 mV from the cross-coupled devices (0.5/0.3 um), 1.8 mV from the cascodes and 0.6 mV from the precharge devices.

**Fix.** The pair was enlarged to 1.2/0.6 um and the cross-coupled devices to 0.6/0.6 um. The bench then gave 6.8 mV sigma over 12 samples at tt. The 5 mV stretch goal is not met.

The figures in this note come from `signoff sim` runs of the schematic and from plain ngspice decks in a scratch folder, run while the block was designed. None is from the CI run or from an extracted layout.

## Stretch attempts on the drawn pixel's sizes

With the global reset device removed, the same sizes gave 9.5 mV sigma over 30 seeds at tt (`signoff sim signoff/tidal_snap.toml offset --corner tt --samples 30`, schematic). Three larger comparators were then tried in scratch copies of the project, each over the same 30 seeds at tt on the schematic, with the bench's vth lowered so that the larger kickback stayed inside its bracket.

| attempt | input pair | cross-coupled pairs | cascodes | sigma | mean offset |
|---|---|---|---|---|---|
| 1 | 2.0/0.9 um | 0.6/0.6 um | 1/0.13 um | 7.0 mV | 118 mV |
| 2 | 2.4/1.2 um | 1.2/1.0 um | 1.5/0.3 um | 5.5 mV over 28 seeds | 148 mV |
| 3 | 3.2/1.6 um | 1.6/1.2 um | 1.5/0.3 um | 4.4 mV over 28 seeds | 194 mV |

From the first two rows, about 8.3 mV of the 9.5 mV comes from the input pair and 4.6 mV from the rest of the comparator. In attempts 2 and 3 two seeds gave no figure. In attempt 2 their trip points left the bracket, and in attempt 3 the larger latch had not settled 90 ns after strobe near its balance point.

Attempt 3 meets 5 mV at tt, and the drawn pixel with its sizes passed DRC (after the row's pSD box was raised to the PCells' own 0.3 um), LVS and check_shift (0.77 mV at fast). It is not used, because its kickback moves with supply and temperature. The trip point's drop below the post-reset level moved as follows from the trim point (27 C and 1.2 V on the corner's own process) to the corner itself, extracted pixel, no mismatch:

| sizes | slow process | fast process |
|---|---|---|
| today's (1.2/0.6 um pair) | 56.3 to 67.5 mV | 59.6 to 55.3 mV |
| attempt 3 | 75.0 mV to outside the bench's range (a move of more than 75 mV) | 61.0 to 34.9 mV |

A trim at 27 C and 1.2 V cannot hold that drift, so the threshold margin that the end-drop and reconstruction rows need would be spent. The comparator keeps its 1.2/0.6 um pair, and the stretch row stays unmet.

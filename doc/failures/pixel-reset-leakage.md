# Pixel reset leakage at low supply

**Symptom.** At fast, 85 C and 1.08 V, with sense 300 mV below vrst, the reset pair leaks 2.3 pA into the sense node. The aim was well under 1 pA (a quarter-scale photocurrent is 23.5 pA).

**Cause.** The off gates sit at vdd, only 80 mV above vrst, so both PMOS are barely off. The floating mid node is also charged by its junctions to near vrst, which leaves the own device with little reverse gate bias. Its drain junction and gate current alone give about 0.5 pA.

**Tried.** The current into sense with sense at 0.7 V (and at 1.0 V) was swept for several sizes. Every device is 0.15 um wide.

| global L (um) | own L (um) | 0.7 V (pA) | 1.0 V (pA) |
|---|---|---|---|
| 0.13 | 0.13 | 17.1 | 0.19 |
| 2 | 0.13 | 2.8 | 0.28 |
| 2 | 2 | 1.5 | 0.19 |
| 0.13 | 2 | 2.3 | 0.11 |
| 0.13 | 4 | 1.4 | 0.10 |

A third series PMOS gave 1.9 pA. The chosen 0.13/2 pair trades 0.8 pA against the mid-node kick described in pixel-mid-kick.md. At fast, 1.32 V the same pair leaks 0.64 pA at 0.7 V and 0.33 pA at 1.0 V, which is the case the droop row binds. The recon failure at that crossing had a different cause, the post-reset level above the supply, and was fixed with a hold device on the mid node (see the note on reconstruction at fast and 1.08 V). The 2.3 pA into a low sense node is unchanged, and recon at fast and 1.08 V now meets its 5% row.

The figures in this note come from `signoff sim` runs of the schematic and from plain ngspice decks in a scratch folder, run while the block was designed. None is from the CI run or from an extracted layout.

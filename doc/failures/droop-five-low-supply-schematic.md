# Five-check droop at 1.08 V on the schematic

On the schematic of the five-bit pixel the droop_five bench gave 22.9 mV at fast, 85 C and 1.08 V, against the 15 mV of the dark droop row. The same bench on the drawn pixel's extraction gave 13.3 mV, and the three-check droop bench gave 12.8 mV there. Both runs were `signoff sim` of droop_five at fast, the first on a configuration without the pixel's layout key and the second on signoff/tidal_snap.toml.

The difference is in the post-reset level, not in the checks. At 1.08 V the own reset device's gate (at vdd) sits only 30 to 50 mV above sense after the frame reset, so its subthreshold current from sense toward mid and vrst sets the droop, and that current grows steeply with the level of sense. On the schematic sense starts at 1.0505 V. On the extraction it starts at 1.0313 V, because the drawn pixel carries 16.2 fF of wiring on reset_enable_n and 14.1 fF on reset_hold_n, which slow the enable's and the hold's edges, so the own device's turn-off puts less charge on sense. We checked this with the schematic and four capacitors taken from the extraction (2.59 fF on sense, 0.98 fF on mid, 16.21 fF on reset_enable_n, 14.05 fF on reset_hold_n), in a copy of the bench outside the project.

| view, fast, 85 C, 1.08 V | post-reset level | droop_five |
|---|---|---|
| schematic | 1.0505 V | 22.9 mV |
| schematic, 2.59 fF on sense | 1.0461 V | 19.6 mV |
| schematic, sense, mid, enable and hold wiring | 1.0304 V | 13.5 mV |
| extraction | 1.0313 V | 13.3 mV |

The row is judged on the extraction, where it is met with 1.7 mV to spare. Nothing in the pixel was changed for this. Note that the margin rests on the slow edges of the reset enable and the hold, so a layout change that shortens those two nets will raise the droop at 1.08 V, and the schematic alone is no guide to this row.

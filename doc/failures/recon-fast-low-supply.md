# Reconstruction at fast and 1.08 V

## Symptom

The recon bench at fast, 85 C and 1.08 V gave 7.8% against the 5% of the project's row for that crossing, while fast at 1.32 V gave 1.1%. The dark pixels read high. The 23.5 pA pixel dropped 96 mV over its exposure against 72 mV at 1.32 V, so about 9 pA more left its sense node. The post-reset level sat 97 mV above vrst, at 1.097 V.

## Cause

The global reset device turns off 100 ns before the own device, so the mid node floats while the own device releases its channel charge, and all of that charge ends on the sense node. The sense node then starts above the own device's off gate, which is at vdd, and leaks through the reset pair towards vrst until it has fallen some tens of mV. The leak is a current offset for the dark part of the range only, so the two-point fit cannot take it out.

## Attempts

1. The reset pair was swept at fast, 85 C and 1.08 V with the sense node 300 mV below vrst (global and own lengths from 0.13 to 4 um, and a third series device). The chosen pair (global 0.15/0.13 um, own 0.15/2 um) leaks 2.3 pA there. That sweep did not cover a sense node above vdd, which is the case that failed.
2. A half-size dummy PMOS on the sense node (0.15/1 um, gate on the inverted enable) lowered the post-reset level to 43 mV above vrst, but it added 1.6 fF to the sense node (4.2 fF in all, against 3 fF) and drew enough gate current to give 37 mV of droop at fast. It was dropped.
3. A short hold PMOS (xreset_hold, 0.15/0.13 um) now ties mid to vrst and is released two inverter delays after the own device, so about half of the own device's charge goes to vrst. Every reset still ends the same way, and in a pixel that is not being reset the hold device stays off.

The runs below are single `signoff sim` runs of the schematic without mismatch, with the project's simulator options.

| figure | corner | before | dummy | hold |
|---|---|---|---|---|
| post_reset_mv | tt | 81.0 | 34.4 | 39.2 |
| post_reset_mv | fast | 92.9 | 39.9 | 46.0 |
| post_reset_mv | fast, 1.08 V | 96.5 | 42.8 | 47.6 |
| shift_mv | tt | 0.28 | 0.18 | 0.20 |
| shift_mv | fast | 1.89 | 1.27 | 1.46 |
| sleep_na | fast | 3.24 | 3.30 | 3.47 |
| droop_mv | fast | 5.5 | 37.1 | 4.2 |
| added sense capacitance (fF) | tt | 2.56 | 4.19 | 2.61 |

The post-reset level is now about 42 mV lower, so vth was trimmed again from 0.915 V to 0.875 V, which puts the trip point about 95 mV below the post-reset level at tt as before. The recon error with the hold device was then:

| corner | vth 0.915 V (%) | vth 0.875 V (%) | before, vth 0.915 V (%) |
|---|---|---|---|
| tt | 1.25 | 0.90 | 0.76 |
| slow | 1.11 | 0.65 | 0.88 |
| fast | 1.65 | 1.20 | 1.08 |
| fast, 1.08 V | 2.55 | 3.58 | 7.79 |

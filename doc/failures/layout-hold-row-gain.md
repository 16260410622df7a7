# Each row of holds read with its own gain

## Symptom

The first whole CI run with all three blocks drawn (commit 0c924ce, stopped for the model bench's hang before its report) gave recon an error_pct of 1.685% at tt, against 0.83% with column_bias and sample_hold as schematics, and 2.47 to 2.79% at fast over seeds 1 to 3, against 2.12% at most before. Every row was still met. The model bench's agreement rose from 0.45% to 1.32% at tt (`signoff sim signoff/tidal_snap.toml model --corner tt`).

## Cause

In the folded sample-and-hold each top plate reaches its switch pair through a Metal4 riser under the bottom plate, and the riser of row k was as long as the way down from row k. The extraction gave the holds 7.7, 10.8, 13.9 and 16.6 fF of wiring for rows 1 to 4, equal within a pair. The read shares a hold with the 50 fF load and the output wiring, so the readout gain is C_hold / (C_hold + C_out), and 8.9 fF more on row 4's holds raise pixel 4's gain by about 0.7% against pixel 1's. The two-point fit takes one gain for every pixel, so the spread showed up as error. hold_droop_mv and read_memory_mv compare a pixel with itself, so neither row could see it.

## Fix

Every riser now runs up to the top row's island, past its own island where it is shorter, so each hold carries the same wiring. The extraction gives 16.55 to 17.01 fF on the eight holds, a spread of 0.45 fF, which moves the gain by about 0.04%. The pairs keep their two holds within 0.01 fF.

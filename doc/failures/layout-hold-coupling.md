# Neighbouring holds coupled through their top plates

## Symptom

The first drawing of sample_hold placed the eight holds 14.3 um apart, with 1.7 um between the TopMetal1 top plates (the minimum space). In the first two-frame read-memory bench, read_memory_mv was 2.37 mV at tt against the 0.5 mV limit. Pixel 2's signal hold was sampled at 0.417 V in both frames, but by its read it had risen by 3.1 mV in the first frame and by 0.13 mV in the second.

## Cause

The 2 um thick top plates face each other along 12.6 um, and the extraction gave 1.0 fF between every two neighbouring holds. Pixel 2's reset hold sits beside its signal hold and is sampled 2.4 us after it. In the bench's first frame it stepped from its start level of 0.14 V to 0.55 V and carried about 1.7 mV into the signal hold. In operation every hold has neighbours that are sampled after it, with their new frame's level, so a hold takes about 1/240 of a neighbour's change (up to about 1.1 mV for a full-scale change between frames).

The same drawing ran the column track and both outputs above the switch row, so every hold riser crossed them. Each hold carried 0.12 fF to the column, and vsig and vrst_out, which ran side by side 0.23 um apart, carried 21 fF between them.

## Fix

A vss strip of TopMetal1 now runs between every two holds and beside the outer two, tied to the common bottom plate through TopVia1, and the hold pitch grew to 17.5 um. The extraction lists no coupling between holds. Every track now runs below the switch row, so the hold risers cross none of them. Each hold carries 0.07 fF to the column, and the outputs run between two vss shields 1 um away, with 5.3 fF between them and 15.4 and 15.9 fF of wiring in all. The same bench then gave 0.095 mV at tt. The block grew from 2,535 to 3,332 um2. A later change gave the column track 1 um of space as well, which took the column's wiring in the block from 47 to 16 fF. The single row was then 142.0 x 25.0 um (3,551 um2), with 16.0 fF on vsig, 16.5 fF on vrst_out and 5.3 fF on each hold. It was later folded into two columns of four rows to fit the pixel's 41.8 um pitch. The shields then became a grid of TopMetal1 around every hold, because the folded array has neighbours above and below each hold as well as beside it.

The figures come from `signoff extract signoff/sample_hold.toml sample_hold` on each version of layout/sample_hold.py and from `signoff sim signoff/sample_hold.toml read_memory --corner tt`, with the bench as it stood then (two frames, no initial conditions).

# Trim and margin runs stopped by the time step

## Search at the corner

In `signoff sim signoff/tidal_snap.toml margin --corner tt,slow,fast --samples 3` (schematic), seed 3 at slow gave no figure. Every run of its search at the corner stopped with 'timestep too small' 3.8 ns after the start, reported at pixel 1's photodiode junction. Seeds 1 and 2 at slow and every run at 27 C finished.

Each search run starts from rest, with every node at 0 V, and the sense nodes are charged by the reset in the first nanoseconds. At -20 C the dark junction at 0 V has almost no conductance. The stall is of the same family as those in the pixel time-step note (an event next to a sense junction), and we did not find its root.

A short probe (the margin deck cut to 0.1 us, seeds 1 to 3 at slow, vth at 0.8706 V) was run on each variant.

| variant | seeds that stopped |
|---|---|
| reset 50 ns after the start, in place of at t = 0 | 2 of 3 |
| the same, with a 2 pA floor on the trim light | 3 of 3 |
| reset at t = 0, sense nodes starting at 1.0 V by .ic | 0 of 3 |

The margin deck now starts its sense nodes at the reset reference with `.ic`, and the reset is back at t = 0. The recon and drx decks keep starting from 0 V, because none of their runs has stopped at the start. A trim run that stops now fails its search by itself, instead of through stale measures.

## Trim run at the strobe

In `signoff sim signoff/tidal_snap.toml drx --corner tt,slow,fast --samples 0` (schematic), the third trim run at slow stopped 0.85 us after its start, at the strobe, reported at the checked pixel's junction. That trim still stopped its light 20 ns before the strobe, which left the sense node with no current through it while the comparator kicked it. The offset bench, which keeps its light on through the decision, has not stopped there. The trim light now stays on through the decision as in operation. The sense level is still read 1 ns before the strobe.

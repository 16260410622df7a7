# A long output delay put the first start inside the sequencer's reset

## Symptom

With the largest step of the co-simulated decks raised to 500 ns, d_cosim's output delay becomes 510 ns, and the start pulse moves with it to one clock and one delay before the frame reset at 1 us, so it is high from 0.34 to 0.44 us. rst_n was still released at 0.5 us. A small deck with the d_cosim instance alone, the sequencer built with the 510 ns delay, these two inputs and three bridges into 1 kOhm (outside the project, not kept) gave no frame reset at all: row_reset1 never rose within 3 us. The same deck with rst_n released at 0.19 us raised row_reset1 at 1.0005 us and dropped it at 2.1005 us, on the marks of the timing table, as the 60 ns delay does.

## Cause

The sequencer takes start at the clock edge one output delay and one clock ahead of the frame reset. A delay longer than about 300 ns moves that edge before 0.5 us, while the sequencer is still held in reset, and a start taken in reset is lost. The line checks of recon would have failed on every first edge, but the run would have been spent first.

## Fix

rst_n is released 0.5 us into the run, or 200 ns before the first start, whichever is earlier (0.19 us at 510 ns), and the idle levels of the lines are read at 0.6 us, which no longer follows rst_n. The same small deck showed that d_cosim drives every line low until its first output arrives, so sleep is low for the first 510 ns of a run, before the frame reset. The recon runs at 500 ns kept every line's first edge within 0.5 ns of the table.

# Fifth check's reset ended on the bias edge

**Symptom.** With CHECKS = 5 the checks fall at 32, 48, 56, 60 and 62 us. The fifth conditional reset ran from 62.4 to 63.0 us, so it ended on the clock edge that turns bias_on on at 63.0 us. The sequencer bench requires the last conditional reset to end before bias_on rises and failed at CHECKS = 5 on that edge.

**Cause.** Every conditional reset is 600 ns long, from tk + 0.4 to tk + 1.0 us, and for k = 5 that end is the start of the readout.

**Fix.** A conditional reset that would end on or after the readout's first edge now ends one clock before it, so the fifth one is 500 ns long (62.4 to 62.9 us). That is still longer than the 400 ns delta reset. The checks of CHECKS 1 to 4 are unchanged, and CHECKS = 3 still matches the timing table edge for edge (`make sequencer`, 0 failures).

The CHECKS parameter has since been replaced by the checks5 mode input. The five-check frame now places checks 4 and 5 at 60.2 and 62.4 us on a 0.5 us cycle, so that its fifth reset ends at 62.9 us with a 200 ns conditional reset, and extends the largest unsaturated current to 30.2 dB by timing, where checks at T (1 - 2^-k) gave about 28.6 dB.

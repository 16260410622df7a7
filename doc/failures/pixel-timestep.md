# Pixel benches stopped by the photodiode junction

**Symptom.** Some runs stopped with "timestep too small" in the photodiode junction (xphoto.xjunction), either on a reset edge or at strobe, in some mismatch samples and corners only.

**Cause.** The sense node moves by fC on a node with pA currents, below the default charge and current tolerances. Newton iterations on the junction's series-resistance node then failed to converge on a fast edge.

**Fix.** The offset and wakeup decks set chgtol to 1e-15. The shift and sleep decks, which stopped at slow and fast even then, set chgtol to 1e-16 and abstol to 1e-15. The decks also start with the reset active from the operating point instead of ramping the supply, because a supply ramp left sense floating and hit the same stop.

**Later.** The whole-column recon bench, the drx bench and one of 30 offset samples stopped the same way, at a strobe or latch edge. Tighter charge and current tolerances and a 1e15 Ohm shunt on every node helped some runs and not others, and all three together stopped drx runs at tt that ran through with any two of them.

**Root cause.** In a drx run that stopped at a latch edge, the stop went away when the kit's p+/n-well diode was replaced by its area and perimeter parts alone. The third part of that diode, the corner diode, has no capacitance behind 118 kOhm of series resistance, so its internal node has no capacitance at all. The photodiode bench model now places only the area and perimeter parts (the corner part carries 3e-20 A of saturation current). With that model, 27 drx runs (nine currents at each of tt, slow and fast) ran through with the project's options (gmin 1e-15, gear, reltol 1e-4, abstol 1e-14), and also without abstol or with chgtol 1e-15 instead. The project keeps abstol at 1e-14 because the sense node carries pA.

**Solver.** One recon mismatch sample at tt still stopped at a strobe edge with these options. The same run went through with ngspice's KLU solver in place of Sparse 1.3 (and also with trtol at 1, at 50% more time). With KLU the 27 drx runs above went through as well, in 40% less time, so the project's options now select KLU. The noise bench goes back to Sparse, because KLU breaks .noise.


**Still open.** A robustness run of recon over 30 mismatch seeds at tt (`signoff sim` recon at tt with 30 samples, outside CI) stopped in 3 of them: seeds 20 and 28 at 2.104 us, 4 ns after row_reset falls at the end of the frame reset, and seed 15 at 110.4 us, on the strobe's falling edge of the second frame's first check. The CI run uses seeds 1 to 3, which run through, and a run with a given seed repeats exactly. With trtol at 1 seeds 20 and 28 ran past the stop, at roughly twice the time, which would take recon over its 4-minute budget, so it is not set. The case stays on the pending list.

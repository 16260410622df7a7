# Pixel benches stopped by the photodiode junction

**Symptom.** Some runs stopped with "timestep too small" in the photodiode junction (xphoto.xjunction), either on a reset edge or at strobe, in some mismatch samples and corners only.

**Cause.** The sense node moves by fC on a node with pA currents, below the default charge and current tolerances. Newton iterations on the junction's series-resistance node then failed to converge on a fast edge.

**Fix.** The offset and wakeup decks set chgtol to 1e-15. The shift and sleep decks, which stopped at slow and fast even then, set chgtol to 1e-16 and abstol to 1e-15. The decks also start with the reset active from the operating point instead of ramping the supply, because a supply ramp left sense floating and hit the same stop.

**Later.** The whole-column recon bench, the drx bench and one of 30 offset samples stopped the same way, at a strobe or latch edge. Tighter charge and current tolerances and a 1e15 Ohm shunt on every node helped some runs and not others, and all three together stopped drx runs at tt that ran through with any two of them.

**Root cause.** In a drx run that stopped at a latch edge, the stop went away when the kit's p+/n-well diode was replaced by its area and perimeter parts alone. The third part of that diode, the corner diode, has no capacitance behind 118 kOhm of series resistance, so its internal node has no capacitance at all. The photodiode bench model now places only the area and perimeter parts (the corner part carries 3e-20 A of saturation current). With that model, 27 drx runs (nine currents at each of tt, slow and fast) ran through with the project's options (gmin 1e-15, gear, reltol 1e-4, abstol 1e-14), and also without abstol or with chgtol 1e-15 instead. The project keeps abstol at 1e-14 because the sense node carries pA.

**Solver.** One recon mismatch sample at tt still stopped at a strobe edge with these options. The same run went through with ngspice's KLU solver in place of Sparse 1.3 (and also with trtol at 1, at 50% more time). With KLU the 27 drx runs above went through as well, in 40% less time, so the project's options now select KLU. The noise bench goes back to Sparse, because KLU breaks .noise.

**Stops at latch and reset events.** A run of recon over 30 mismatch seeds at tt (`signoff sim` with 30 samples, outside CI, schematic) stopped in 3 of them: seeds 20 and 28 at 2.104 us, 4 ns after row_reset falls at the end of the frame reset, and seed 15 at 110.4 us, where strobe falls and sleep and cond_reset rise. Fast seed 1 stopped at 134.2 us, where update falls and write3 rises. Every stop reads "timestep too small ... timestep = 6.25e-20", which is ngspice's smallest step (1e-11 of the 50 ns maximum) cut once more by 8, and names xdiode1's junction. We reproduced each one in a plain ngspice deck cut from the `signoff sim` recon deck just past the stop, with the same models, seed and options (tt seeds 20 and 28 to 2.3 us, tt seed 15 to 111 us, fast seed 1 to 134.6 us). The frame-reset release is the cheap case: 30 seeds at each corner cut at 2.3 us stop only at tt seeds 20 and 28.

**What the stop is.** Newton fails at every step size from the last accepted point down to the smallest, so the step collapses instead of shrinking until it converges. After the stop the matrix (`mdump`, tt seed 20) holds NaN in 9016 of its 12788 entries. Floating-point overflow traps, set in the PSP model's evaluation once the transient starts, fire six times in the tt seed 20 run to 2.2 us and never in the same run cut at 2.104 us, so the overflow happens only in the failing step. The first three overflows are in n.xcolumn.xpixel4.xbit2.xlatch.xqn_p2, n.xcolumn.xpixel2.xhold_late_p2 and n.xcolumn.xpixel1.xhold_early_p3, all middle devices of off PMOS stacks. Their internal nodes sit above vdd at the last accepted point (hold_late_p1 and p2 at 1.26 to 1.28 V, the latches' qn_p1 at 1.26 V), and the NMOS stack nodes sit below ground (flag_set_a and enable_row_a at -0.23 V), because the gates' edges pushed them there and only junction and subthreshold currents pull them back. The PSP model has no voltage limiting, so one Newton iterate throws such a node far out and the model overflows. The OSDI devices then start every retry from that iterate, not from a predicted one as ngspice's own devices do, so the NaN survives every smaller step. Pixel 1's photodiode is named only because it is the first device whose convergence test runs.

**Trials.** Each was run on the reproduced cases and judged on whether the same instant still stops.

| trial | result |
|---|---|
| Sparse 1.3 in place of KLU | tt seed 20 stops at the same 2.10407 us, seed 28 runs through |
| abstol at its default | tt seed 20 stops at the same instant |
| itl4 at 100 | tt seed 20 stops at the same instant |
| pivtol at 1e-21, with KLU and with Sparse | tt seed 20 stops at the same instant |
| linear 20 fF in place of the junction | tt seed 20 stops at the same instant, named at reset_n |
| PSP induced gate noise off (a scratch copy of the kit's model card) | tt seed 20 stops at the same instant |
| device quantities ids, cgg, cgd, cdd of all 580 pixel devices at the last accepted point | all finite, the most negative cdd is -2.4e-19 F |
| xbelow_load's drain and source on vss, with the wire loads below | tt seeds 20, 28 and 15 and fast seed 1 run through |

The solver, the tolerances and the junction model therefore do not cause the stop. Any change of capacitance moves the step sequence, and with it the moment when one Newton iterate runs away, so a trial that clears a case shows little.

**What changed.** The pixel now carries an estimated wire load on every internal net (0.1 fF on a stack node, 0.2 to 0.3 fF within a row, 0.5 to 0.8 fF across the pixel), because schematics must be simulated with them. xbelow_load's drain and source moved from a net of their own to vss, because that net had no DC path but gmin and its gate pumped it up to 0.8 V (pixels 1, 3 and 4 in the tt seed 15 run to 110.6 us). Both are right in themselves, but they do not remove the stops. `make recon-seeds` with both, recorded in the recon seed record, stopped in 2 of 30 seeds at tt (seed 4 at 69.6 us, where pixel 4's delta reset starts, and seed 20 at 126.2 us, in check 2 of frame 2) and in 2 of 30 at slow (seed 3 at 69.2 us, where pixel 3's delta reset ends, and seed 7 at 126.0 us), against 3 of 30 at tt before. The 21 fast seeds that ran all went through.

**Still open.** The trigger is numerical: a Newton iterate runs away on a stack node outside the rails, the PSP model overflows, and ngspice's OSDI path never recovers from that iterate. The circuit's part in it is the stack nodes that edges push outside the rails, where only exponential currents hold them. No seed is skipped and no limit is eased, so a recon row with mismatch fails when one of its seeds stops. Slow seed 3 is one of the three seeds that CI runs, and it stops with the present pixel, while the pixel before the wire loads ran through the same point (a deck cut at 69.4 us, slow seed 3). A remedy must keep the stack nodes inside the rails or out of the Newton runaway, and must be judged over 30 seeds at each corner.

# Pixel benches stopped by the photodiode junction

**Symptom.** Some runs stopped with "timestep too small" in the photodiode junction (xphoto.xjunction), either on a reset edge or at strobe, in some mismatch samples and corners only.

**Cause.** The sense node moves by fC on a node with pA currents, below the default charge and current tolerances. Newton iterations on the junction's series-resistance node then failed to converge on a fast edge.

**Fix.** The offset and wakeup decks set chgtol to 1e-15. The shift and sleep decks, which stopped at slow and fast even then, set chgtol to 1e-16 and abstol to 1e-15. The decks also start with the reset active from the operating point instead of ramping the supply, because a supply ramp left sense floating and hit the same stop.

**Later.** The whole-column recon bench, the drx bench and one of 30 offset samples stopped the same way, at a strobe or reset edge. The project's simulator options now set chgtol to 1e-15, abstol to 1e-14 and rshunt to 1e15 (a 1 fA path at 1 V on every node) for every bench. With these, the failing recon sample and a drx run at fast that had stopped both ran through, at about 40% more CPU time.

**Root cause.** In a drx run that stopped at a latch edge, the stop went away when the kit's p+/n-well diode was replaced by its area and perimeter parts alone. The third part of that diode, the corner diode, has no capacitance behind 118 kOhm of series resistance, so its internal node has no capacitance at all. The photodiode bench model now places only the area and perimeter parts (the corner part carries 3e-20 A of saturation current). The same change let the failing offset sample run through.

# Droop bench operating point

The first droop run stopped before the transient started, with "Transient op failed, timestep too small". At gmin = 1e-15 the pixel's latches and the floating sense and hold nodes give ngspice no operating point that it can find. The bench now starts from rest with uic. This is safe because the frame reset at 1.0 to 2.1 us sets the sense node, the eligibility bit and the reset enable long before the droop window opens at 2.2 us.

The figures in this note come from `signoff sim` runs of the schematic and from plain ngspice decks in a scratch folder, run while the block was designed. None is from the CI run or from an extracted layout.

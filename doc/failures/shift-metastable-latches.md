# Shift bench stopped at slow by metastable exponent latches

With the pixel drawn at 2899 um2, the shift bench at slow (`signoff sim signoff/tidal_snap.toml shift --corner slow`, extracted pixel) stopped in the six runs with the sense node at its reset level, each with 'timestep too small' at 52.8 ns, reported at the photodiode's junction. The runs with the sense node 250 mV lower finished. The earlier drawing of the five-bit pixel (3041 um2) had finished at slow, and tt and fast finished on both.

The operating point that starts every run had converged with all five exponent latches at their metastable point (e1 to e5 and each bit's q_n at 0.539 V, half of the 1.08 V supply). The latches have no reset, and the bench first writes them at 1.2 us, so they resolved on their own early in the frame reset, all at once, and the time step collapsed there. The junction was only where it was reported.

The bench now gives e1 to e5 a nodeset of 0 V. This steers the operating point to a resolved state of the latches, and every kind of run writes the bits it reads before its first measurement at 1.5 us. With it the slow run finished with shift_mv = 0.235 mV. No limit and no part of the pixel was changed.

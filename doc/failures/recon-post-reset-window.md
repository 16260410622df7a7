# Post-reset spread picked up the select kick

**Symptom.** After the reset releases moved from the reset_n edges to the enable edges, recon at tt printed post_reset_spread_mv = 3.57 mV, where the same column had given 0.15 mV.

**Cause.** The post script read every post-reset level 0.2 us after its release. The delta reset now ends when row_reset falls, 0.1 us before the pixel is reselected for its reset sample, so the delta reset's level was read after the select-on step (3.7 mV at tt) and the spread showed that step.

**Fix.** Every post-reset level is read 80 ns after its own release, so the delta reset is read before the reselect, and the three kinds of reset are read at the same delay. The same recon run, post-processed again, gives 0.30 mV (`signoff sim signoff/tidal_snap.toml recon --corner tt --samples 0`, schematic).

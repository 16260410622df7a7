# Co-simulated recon slowed by current probes on the bridges

**Symptom.** With every control line taken from a dac_bridge, a zero-volt source after it for the power figure and 2 kOhm into the column, the co-simulated recon cost 2.7 times the PWL run at tt (693 s against 256 s of analysis) and did not finish within the bench's 20 minutes at fast, with ngspice's trtol held at 1 for XSPICE devices and again with `set xtrtol=7`.

**Cause.** We cut the fast deck after the trim at 12 us and counted time points and Newton iterations with `rusage all` (build/diag, extracted pixel, no mismatch), changing one thing at a time:

| deck at fast, to 12 us | time points | iterations | analysis |
|---|---|---|---|
| PWL table (the recon bench) | 471 | 1347 | 13.5 s |
| co-simulated, as first built | 831 | 23459 | 219 s |
| the same with rst_n and start from a digital source in place of the adc_bridge | 837 | 25211 | 249 s |
| bridges fed from a digital source with no d_cosim | 766 | 24409 | 240 s |
| the same with the d_cosim instance present but unconnected | 766 | 24409 | 246 s |
| PWL table with one unrelated bridge into 1 kOhm | 474 | 1352 | 14.4 s |
| bridges fed from a digital source, without the zero-volt probes | 471 | 1347 | 14.9 s |

So neither Icarus, d_cosim, the clock nor the XSPICE bridges cost anything. A zero-volt source in series with each bridge's output made Newton take about 30 iterations a time point where the PWL run takes three.

**Fix.** The bridges drive the 2 kOhm resistors directly, and both recon decks take each line's current from its resistor, so the power figure still counts every line. With `set xtrtol=7` the co-simulated run then took 272 s at tt and 263 s at fast against 256 s and 240 s for the PWL run, but the slow run stopped with 'timestep too small' at 51.01 us, 10 ns after cond_reset released pixel 1. Without the table's edges as breakpoints all three corners stopped at the first edge. With the breakpoints and trtol left at 1, as ngspice sets it for XSPICE devices, all three corners ran: 407, 410 and 395 s of analysis at tt, slow and fast (1.6 times the PWL run), 0.91, 0.52 and 1.25% error, no saturated pixel, 0.576, 0.287 and 4.90 nW a pixel, and every line's first edge 0.5 ns after its mark (`signoff sim signoff/tidal_snap.toml recon_cosim --corner slow,tt,fast --samples 0 -j 3`, extracted pixel). This setting is kept. The co-simulated runs have not been made with mismatch seeds.

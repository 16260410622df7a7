# Model read a settling drift as leakage

**Symptom.** The first pixel run of the model took the leakage as the sense node's slope over 10 us in the dark and found -1.3 pA at tt, a current into the node of 1.4% of full scale, which would lift a dark node by 3.3 mV over a 64 us exposure.

**Cause.** After a release the sense node does not droop at a steady rate. At tt it rises by 0.18 mV in the first microsecond, 0.52 mV by 10 us and 0.63 mV by 20 us, slowing like a logarithm, so the slope over the first 10 us says little about the rest of a 64 us exposure.

**Fix.** The pixel run keeps the node dark for 20 us, the model takes the drift itself as a table, and continues it past the table with a + b ln t + c t fitted from 2 us on. The leakage parameter is that fit's slope at 64 us (-86 fA at tt), and the drift over a whole exposure is 0.86 mV (`signoff sim signoff/tidal_snap.toml model --corner tt --samples 0 -j 2`, extracted).

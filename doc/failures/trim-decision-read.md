# Trim and offset searches read the decision too early

**Symptom.** With the drawn pixel's extraction, the 30-seed recon record at fast stopped in most seeds with "trim: no vth, the trip search failed", the pixel named having decided neither way in all five runs. Later the first CI run with the drawn pixel lost its margin figure at slow, seed 3, and one of the offset bench's 30 seeds gave no figure either.

**Cause.** The searches took a decision only when one buffered output stood above 90% of vdd and the other below 10%. Near its balance point a StrongARM resolves late, and its outputs are pulled up through three-high stacks of 0.15/0.5 um PMOS, so at the read, 45 ns after the strobe in the trim and 90 ns in the offset bench, one output could stand at 1.02 to 1.06 V of 1.2 V at fast and at 0.46 to 0.66 V of 1.08 V at slow. A run with no decision left the bisection where it was, so the next runs repeated it, and the search failed.

**Fix.** Both searches take a decision from the difference of the two outputs (more than half the supply either way), and the trim reads it 95 ns after the strobe, where the pixel's update takes it 100 ns after. The margin bench's select step moved from 50 to 100 ns after the strobe to stay clear of the read. With these, margin at slow gave all three seeds (256.1 to 256.6 mV, `signoff sim signoff/tidal_snap.toml margin --corner slow --samples 3`, extracted pixel), recon at fast with seeds 1 and 2 trimmed and met its rows (1.21 and 1.55%), and the CI run gave every margin seed and all 30 offset seeds.

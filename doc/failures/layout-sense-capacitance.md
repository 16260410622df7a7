# Sense-node wiring capacitance of the first drawn pixel

**Symptom.** The first extraction of the drawn pixel (`signoff extract signoff/pixel.toml pixel`) put 5.5 fF of wiring on sense, 4.9 fF of it to vss, against a budget of 3 fF for everything the pixel adds to the 20 fF photodiode.

**Cause.** Sense ran on one Metal3 track between the reset row and the pair's gates, as intended, but the input pair was drawn sense-vth-vth-sense with the follower at the far end, so the track was 8.6 um long. Both of its neighbours were vss shield tracks 0.23 um away, and the stubs from the four terminals crossed the tracks of both half channels.

**Fix.** The pair is drawn vth-sense-sense-vth with the follower beside it, which is still common-centroid and shortens the track to about 6.6 um. The shields were replaced by an empty level on either side, since no net with a permanent step (flag, flag_n, e1 to e3) has a track or riser near sense, and risers of other nets than the supplies keep 2.5 um away from its ends. The reset row holds only the three reset devices, so that the stub from the reset device crosses only mid, vrst and vdd. With these changes the wiring on sense is 2.55 fF, 1.50 fF of it to vss (mostly the fringe of the stubs to the substrate), 0.46 fF to vdd and 0.39 fF to vth, and the extraction writes no capacitor from sense to flag, flag_n, e1 to e3, update or write1 to write3 (0.002 fF to strobe).

The figures in this note are from `signoff extract signoff/pixel.toml pixel` on each version of layout/pixel.py, read from build/extracted/pixel.spice.

# Hold risers coupled between neighbouring switch pairs

## Symptom

The first drawing of the folded sample_hold (two columns of four holds) passed LVS, but its extraction (`signoff extract signoff/sample_hold.toml sample_hold`) gave 0.031 fF between the holds of every two neighbouring switch pairs, for example signal1 to reset2 and reset2 to signal3. The single-row drawing before it had no coupling between holds at all. That version was not simulated, so no bench figure was taken from it.

## Cause

In the folded array each column's four switch pairs sit 3.4 um apart below it, and each hold reaches its pair through a Metal4 riser. Under the array the risers run beneath the common Metal5 bottom plate, with a vss Metal4 strip between every two of them. The strips started at the bottom plate's edge, though, and for the last 1.3 um between the bottom plate and the switch row the risers ran side by side with nothing between them.

## Fix

The vss strips now run down to the switch row's via stacks, level with the holds' Metal3 landings. The extraction then lists 0.006 fF between neighbouring pairs and 0.0025 fF between reset1 and reset4, and no other coupling between holds. Read memory is 0.118 to 0.127 mV and hold droop 0.054 to 0.100 mV over the three corners (`signoff run signoff/sample_hold.toml -j 2`).

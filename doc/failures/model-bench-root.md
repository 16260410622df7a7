# Model bench's recon run waited for a sequencer that was never built

## Symptom

In the first whole CI run after the sequencer's build moved into `benches/sequencer_cosim.spice`, every bench finished within about ten minutes except the model bench. Its recon run printed "ROOT: no such variable", then Icarus's "Unable to find the root module" and "cosim_top.vvp: Unable to open input file", and d_cosim reported 3/0 inputs and 32/0 outputs. ngspice then sat at 3% of a core without a time point, and the run was stopped by hand after 13 minutes (the bench's own limit is 25).

## Cause

signoff writes every included project file into a plain deck with $ROOT replaced. The model bench runs ngspice itself, on a deck that its compose step writes, and that step replaced $ROOT in the deck's own text only. The iverilog line now sits in an included file, and ngspice substitutes a control line's variables when it reads the include, before any `set` in the deck could run, so the path was empty and no sequencer was compiled. d_cosim does not stop when its simulator fails to load; it waits.

## Fix

The compose step now writes the project's own includes into the deck with $ROOT replaced, as signoff does, and drops the library cells' includes as before. Its tests check that an included file's $ROOT is written out and that a file that includes itself fails. `signoff sim signoff/tidal_snap.toml model --corner tt` then ran its recon run with the sequencer.

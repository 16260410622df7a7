# Outputs of unequal capacitance kept a share of the cleared level

## Symptom

With the holds' risers made equal, recon at tt still read 1.18% with the drawn sample_hold alone, against 0.84% with the drawn column_bias alone (`signoff sim` of recon at tt on two scratch configurations, each with one readout block drawn). Pixel 1's reading in the first slot of frame 1 was 0.35% lower against the schematic's than the other seven readings, and that reading is the top point of the two-point fit. read_memory_mv was 0.12 mV at every corner.

## Cause

The outputs' tracks run the same length between two vss tracks, but each read switch reaches its output through a Metal2 stub, and vrst_out's track lies one pitch below vsig's. Every vrst_out stub therefore crossed the vsig track and ran one pitch longer, and the extraction gave vrst_out 9.96 fF against 9.57 fF on vsig. After the clear both outputs sit at one level V_c, and the read then shares each hold with its output. With unequal output capacitances the output difference keeps about 0.001 of V_c, so the first slot of a frame, which follows the idle outputs and not a pixel's levels, read differently from the others. read_memory_mv saw the same share as 0.12 mV for a change of the slot before it from dark to full scale, well inside its 0.5 mV.

## Fix

Each vsig stub goes on past its track, without a via, to the vrst_out track's level, so both outputs cross the same tracks. The extraction then gives 10.18 fF on vsig and 10.17 fF on vrst_out. read_memory_mv fell to 0.012, 0.018 and 0.007 mV at tt, slow and fast (`signoff run signoff/sample_hold.toml`), and recon at tt read 0.81% with all three blocks drawn.

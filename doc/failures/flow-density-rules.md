# Sequencer DRC markers from the global density rules

**Symptom.** The first routed sequencer had no routing violation, but the kit's DRC deck in the stock flow (`make drc`) gave 15 markers, one for each of AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d. Each marker covers the whole 156.5 um die.

**Cause.** These are the kit's global density rules, written for a whole chip (for example Metal1 at 35 to 60% over the chip, and filler coverage over any 800 um square). The block measured Activ 16.8%, GatPoly 11.8% and Metal1 to Metal5 from 14.4 to 25.6% with the flow's own metal fill (USE_FILL), which added shapes in the core but could not reach them. The flow has no Activ or GatPoly fill, and the kit's filler script added nothing to the routed GDS.

**Fix.** The flow's DRC runs the same deck with its densityRules switch off, as signoff's DRC of a block does unless density is asked for, because the density of the chip is met by its own fill after the sequencer is placed. The flow's metal fill is dropped again. Every other rule of the deck gives no marker (`make flow`).

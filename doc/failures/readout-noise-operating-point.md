# Read-noise bench operating point at slow

**Symptom.** At slow, 1.08 V and -20 C every operating point of the noise bench failed Newton, dynamic and true gmin stepping and source stepping, and ngspice fell back on a transient operating point (four fallbacks in one `signoff sim` noise run at slow, schematic). The figure then rested on an unsettled point. The bench had raised itl1 to 300 and reltol to 1e-3 against it, with no effect on the fallback.

**Cause.** The converter outputs vsig and vrst_out, and the holds of pixels 2 to 4 and pixel 1's reset hold behind them, are joined only through open switches. At -20 C on the slow process those switches leak so little that the island has no DC path but gmin, and Newton could not resolve its voltages. We found it with scratch copies of the bench's operating point at slow:

| trial | fallback |
|---|---|
| nodesets on the latches and on the island's nodes | yes |
| gmin 1e-12, KLU, abstol 1e-12 | yes |
| rshunt 1e12 on every node | no |
| 1e12 Ohm from vsig and vrst_out to ground only | no |
| 1e12 Ohm on the seven holds only | no |
| 1e12 Ohm on pixel 1's reset hold only | yes |
| 1 GOhm from vsig and vrst_out to a 0.5 V source | yes |
| 1 GOhm from vsig and vrst_out to vss | no |

Against a 0.5 V level every read switch sees its gate 0.5 V below its source and leaks even less, so the bleed has to go to vss.

**Fix.** The bench gives the converter input a 1 GOhm bleed to vss on vsig and vrst_out, and sets the latches to their state after a frame reset with nodesets. itl1 and reltol are back at the project's values. It prints the levels of both operating points (sense_op_v and column_op_v with the pixel in reset, chain_sense_op_v and chain_column_op_v for the readout run). No corner falls back now, and the figure is unchanged where the old bench had a true operating point:

| corner | read_noise_mv before | read_noise_mv after | sense_op_v | column_op_v |
|---|---|---|---|---|
| slow | 0.784 (transient fallback) | 0.795 | 1.000 | 0.466 |
| tt | 0.860 | 0.860 | 1.000 | 0.526 |
| fast | 0.936 | 0.936 | 1.000 | 0.575 |

The figures come from `signoff sim signoff/tidal_snap.toml noise --corner C --samples 0`, schematic, with the pixel's wire loads in place, before and after the change of the bench. The scratch trials were plain ngspice decks made from the same run's deck.

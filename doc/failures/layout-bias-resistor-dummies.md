# Column bias layout: dummy stripes and substrate ties

## Symptom

The first drawing of column_bias passed LVS and failed the kit's KLayout DRC with 15 errors (`signoff run signoff/column_bias.toml --only drc,lvs,pex`). Fourteen sat at the heads of the two dummy stripes beside the rhigh serpentine (Sal.e, Rhi.a, Rhi.d and Rhi.f), and one was LU.b in the middle of the mirror row.

## Cause

The dummy stripes stood 0.18 um from the serpentine, the spacing of its own stripes. The serpentine's SalBlock covers its whole outline, bends included, so the dummies' contact heads lay under it or within 0.05 um of it. A second try at 0.35 um cleared those and left three Sal.d errors, because the dummy heads' GatPoly was then 0.15 um from the serpentine's SalBlock (0.20 um is the minimum).

LU.b limits any NMOS diffusion to 20 um from a substrate tie. The row had ties only at its two ends, and the six 8 um long mirror and dummy devices make it about 56 um long there.

## Fix

The dummy stripes stand 0.4 um from the serpentine. Their SalBlock then just meets the serpentine's, and every head keeps 0.2 um from the other device's SalBlock. A ptap1 sits at the centre of the mirror, between the two sink halves, which keeps the order diode, sink, sink, diode symmetric. The block then passes DRC with no error and LVS matches (10 devices after the dummies are dropped, 4 ports). It was then 79.9 x 24.2 um (1934.7 um2). The block was later folded into three rows to fit the column pitch, and its shorter mirror rows need no centre tie (see the failure note "Column bias wider than the column pitch").

# Off-current sweep

The always-powered paths of the pixel (exponent latch, reset-enable gate, comparator sleep stack) are sized from this sweep. Every device sits at Vgs = 0 with the drain at 1.32 V or 0.3 V from its source, at the fast corner (mos_ff), 1.32 V and 85 C, with gmin = 1e-15. The current is taken at the drain, so it includes the drain junction. The stack is three devices of the same size in series with all gates off and the full 1.32 V across it. The deck is benches/leakage_sweep.sp, and `make leakage-sweep` reruns it and rewrites this page and its plot.

## Results

Off-current in pA, NMOS, Vds = 1.32 V:

| L (um) | W = 0.15 um | W = 0.5 um | W = 1 um |
|---|---|---|---|
| 0.13 | 526 | 863 | 1879 |
| 0.5 | 5542 | 7333 | 13119 |
| 1 | 5993 | 7020 | 11980 |
| 2 | 4686 | 5072 | 8421 |
| 5 | 2720 | 2747 | 4461 |

Off-current in pA, PMOS, |Vds| = 1.32 V:

| L (um) | W = 0.15 um | W = 0.5 um | W = 1 um |
|---|---|---|---|
| 0.13 | 707 | 2478 | 4259 |
| 0.5 | 121 | 205 | 333 |
| 1 | 55.9 | 115 | 192 |
| 2 | 28.7 | 65.6 | 112 |
| 5 | 12.9 | 32.2 | 56.6 |

Off-current in pA, three-high NMOS stack, 1.32 V across it:

| L (um) | W = 0.15 um | W = 0.5 um | W = 1 um |
|---|---|---|---|
| 0.13 | 96.8 | 115 | 228 |
| 0.5 | 1374 | 1259 | 2089 |
| 1 | 1614 | 1375 | 2195 |
| 2 | 1335 | 1104 | 1731 |
| 5 | 815 | 667 | 1035 |

Off-current in pA, three-high PMOS stack, 1.32 V across it:

| L (um) | W = 0.15 um | W = 0.5 um | W = 1 um |
|---|---|---|---|
| 0.13 | 123 | 428 | 706 |
| 0.5 | 41.4 | 72.9 | 121 |
| 1 | 20.1 | 43.9 | 75.4 |
| 2 | 11.1 | 27.5 | 48.8 |
| 5 | 5.75 | 16.4 | 30.4 |

Off-current in pA, NMOS, Vds = 0.3 V:

| L (um) | W = 0.15 um | W = 0.5 um | W = 1 um |
|---|---|---|---|
| 0.13 | 286 | 361 | 739 |
| 0.5 | 4047 | 3931 | 6641 |
| 1 | 4750 | 4197 | 6785 |
| 2 | 3928 | 3318 | 5241 |
| 5 | 2396 | 1976 | 3074 |

Off-current in pA, PMOS, |Vds| = 0.3 V:

| L (um) | W = 0.15 um | W = 0.5 um | W = 1 um |
|---|---|---|---|
| 0.13 | 338 | 1177 | 1939 |
| 0.5 | 117 | 193 | 309 |
| 1 | 53.9 | 107 | 176 |
| 2 | 26.9 | 58.5 | 97.1 |
| 5 | 11.2 | 25.4 | 42.5 |

![Off-current against L](leakage_sweep.png)

## Reading the sweep

The thin-oxide NMOS has a strong reverse short-channel effect, so its off-current rises with L up to
L = 0.7 um (6098 pA at W = 0.15 um) and only then
falls. Even at L = 10 um it leaks more than at minimum length. We therefore keep always-powered NMOS at
L = 0.13 um and stack them instead of lengthening them. Note that at minimum length a W = 0.15 um NMOS
leaks about as much as a W = 0.3 um one (526 against
528 pA), because of the narrow-width effect.

The PMOS behaves the usual way. Its off-current falls steadily with L, from 707 pA at minimum size to 55.9 pA at L = 1 um, so a long PMOS is the cheap way to cut leakage in a pull-up or a reset switch.

A three-high stack of minimum devices leaks 96.8 pA (NMOS) and 123 pA (PMOS), about 5.4 and 5.7 times less than one device. Lowering Vds to 0.3 V (a device across a partly discharged node) cuts the single-device current by a factor of about 1.8 (NMOS) and 2.1 (PMOS) at minimum size.

# Dark droop steps at the checks

The droop bench (one dark pixel, frame 1, fast corner) gave 29.7 mV against the specification's 15 mV. The sense node rises rather than falls, from 1.0905 V at 2.2 us to 1.1202 V at the select-on at 65.8 us. Leakage alone moves it by only a few mV. Almost all of the change comes in three steps of about 13, 7 and 8 mV, one at the reset_n release of each conditional reset.

At check 1 the global device's mid node sits at 1.157 V, is pulled to vrst (1.000 V) while reset_n is low, and is kicked to 1.314 V when reset_n rises, by the gate edge of the global PMOS. The sense node follows with a 13 mV step, although the own device's gate (reset_enable_n) stays at 1.32 V because F is 0. During the strobe itself the sense node also dips by about 200 mV (1.091 V to 0.893 V) and recovers when strobe falls, which is kickback from the comparator input pair.

| run | droop_mv |
|---|---|
| fast, gmin 1e-15 | 29.7 |
| fast, gmin 1e-12 | 21.0 |
| fast, vdd 1.08 V | 10.8 |
| tt | 30.2 |

The fix was made in the pixel. The global reset device is now short (0.15/0.13 um), so reset_n's rising edge lifts the mid node only to about 1.15 V and the own device stays off (see the note on the mid-node kick), and the comparator's tail is held at vdd while asleep (see the note on kickback). With that pixel the droop bench gave 5.5 mV at fast (`signoff sim` droop at fast, schematic). Note that the gmin = 1e-12 run reads lower only because its false photodiode leakage pulls the node down against the steps.

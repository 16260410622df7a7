# Reconstruction at fast and 1.08 V

## Symptom

The recon bench at fast, 85 C and 1.08 V gave 7.5% and 7.8% (two runs, without mismatch) against the 5% of the project's row for that crossing. At fast and 1.32 V the same bench gave 1.1%. The dark pixels read high: the 23.5 pA pixel dropped 98 mV over its exposure against 72 mV at 1.32 V, so about 9 pA more left its sense node.

## Cause

The own reset device injects charge when it turns off, so the post-reset level sits 93 mV above vrst at fast, at 1.093 V. At a 1.08 V supply that is above the own device's off gate, which is at vdd. The device is then not off while the sense node is near the top of its range, and the sense node leaks through the reset pair towards vrst until it has fallen some tens of mV. The leak is a current offset only for the dark part of the range, so the two-point fit cannot take it out.

## Attempts

1. The reset pair was swept at fast, 85 C and 1.08 V with the sense node 300 mV below vrst (global and own lengths from 0.13 to 4 um, and a third series device). The best leaked 1.1 pA there, and the chosen pair (global 0.15/0.13 um, own 0.15/2 um) leaks 2.3 pA. That sweep did not cover the sense node above vdd, which is the case that fails.

The row stays on the pending list. The next attempts are to reduce the own device's injection (a half-size dummy driven by the opposite edge) or to change the order of the reset release so that the own device turns off while the global device still holds the mid node at vrst.

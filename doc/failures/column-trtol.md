# Column runs moved by up to 0.2 points of error_pct with trtol at 3

## Symptom

ngspice holds trtol at 1 once XSPICE devices are present, and the drx decks allow 3 (`.option xtrtol=3`). With the same option and the 500 ns step, recon's final run took 21% less analysis time and 33% fewer Newton iterations over its 15 runs at slow, tt and fast (nominal, seeds 1 to 3 and 1.08 V), and recon_five's at tt took 102.4 s instead of 158.0 s. Against runs at 50 ns with trtol at 1, every tt and fast run of recon met the step comparison's bounds, but three did not:

| run | error_pct, 50 ns and trtol 1 | 500 ns and trtol 3 | change | largest mantissa change |
|---|---|---|---|---|
| recon, slow | 0.4219 | 0.5292 | +0.107 | 0.43 mV |
| recon, slow, seed 1 | 0.7023 | 0.7253 | +0.023 | 0.52 mV |
| recon, slow, seed 2 | 0.4564 | 0.6393 | +0.183 | 0.41 mV |
| recon_five, tt | 1.089 | 0.887 | -0.202 | 0.21 mV |

The recon runs are `signoff sim signoff/tidal_snap.toml recon --corner slow,tt,fast --samples 3` at commit 2985dfd with the option added to the deck (build/trtol3_seeds), against the same commit with cosim_max_step at 50n (build/ref50/build/seeds50). The recon_five run is at commit 618a78e with the option added (build/refx/build/five500x). The step comparison record lists every run.

## Cause

A looser truncation-error bound lets the steps after the sample and latch edges grow faster, and at slow that shifted the levels that the samples hold by up to half a mV. Which edge moved them was not traced. The five-check frame magnifies a smaller shift, because it scales the mantissa of pixel 1 of frame 1, which is reset at all five checks and integrates for 0.7 us only, by about 91. Its mantissa fell from 51.43 to 51.30 mV, which moved its reconstructed value by 0.25% and the frame's error by 0.2 points.

## Fix

recon, recon_five and recon_five_to_three keep trtol at 1. The drx decks keep their 3, which their own comparison (the drx record) covers.

# recon_five moved by 0.2 points of error_pct with trtol at 3

## Symptom

ngspice holds trtol at 1 once XSPICE devices are present, and the drx decks allow 3 (`.option xtrtol=3`). The same option in recon_five, with the 500 ns step, took its final run at tt from 158.0 to 102.4 s of analysis, but error_pct went from 1.089 to 0.887 against the 50 ns run with trtol at 1, a change of 0.20 points against the 0.1 allowed (`signoff sim signoff/tidal_snap.toml recon_five --corner tt --samples 0`, commit 618a78e with the option added to the deck, build/refx/build/five500x). The largest mantissa change was 0.21 mV, within the 0.5 mV allowed.

## Cause

The five-check frame scales the mantissa of pixel 1 of frame 1, which is reset at all five checks and integrates for 0.7 us only, by about 91. Its mantissa fell from 51.43 to 51.30 mV, which moved its reconstructed value by 0.25% and the frame's error by 0.2 points. A looser truncation-error bound moves the level that a sample holds by a tenth of a mV, and no other pixel of either mode magnifies that as much.

## Fix

recon_five and recon_five_to_three keep trtol at 1. The step comparison record keeps the run.

# Model records

<!-- written by benches/model_records.py -->

These records come from the Python model in `model/`, run in the three-check and the five-check mode on the parameter files in `model/params/`. The parameter files were written by `signoff sim signoff/tidal_snap.toml model_params --corner tt,slow,fast --samples 0 -j 2 --out build/model_params` followed by `python3 benches/model_records.py --collect build/model_params/spec/model_params` (both are `make model-params`), on 2026-12-21 at commit 3f64323. Every block run simulates the extracted pixel, column_bias and sample_hold at the corner named in each row, without mismatch except the offset run (eight pixels, mismatch seed given in each file). This page and its plots were written by `python3 benches/model_records.py` (`make model-records`) on 2026-12-21 at commit f739d2c. Every figure below is from that run, at the corner in its row.

## Parameters

| corner | sense capacitance | readout gain | swing | offset spread | post-reset level | dark drift over 64 us | reset noise | chain noise |
|---|---|---|---|---|---|---|---|---|
| tt | 25.02 fF | 0.680 | 534 mV | 9.27 mV | 1.0302 V | +0.86 mV | 0.535 mV | 0.209 mV |
| slow | 24.50 fF | 0.695 | 475 mV | 9.46 mV | 1.0255 V | +0.72 mV | 0.497 mV | 0.184 mV |
| fast | 25.46 fF | 0.663 | 551 mV | 9.09 mV | 1.0356 V | +1.90 mV | 0.579 mV | 0.237 mV |

The parameters are the same in both modes, which differ only in their timing tables. The sense capacitance is the slope at the post-reset level. The model uses the whole discharge table, so the capacitance rises as the node falls. The offset spread is the standard deviation of eight pixels' trip-point drops in one mismatch draw, a rough figure next to the offset bench's 30 seeds. The noise figures are the noise bench's estimate from .noise.

## Threshold rule

Both modes use the one trim target, V_t = 94 mV. The ceiling is the largest trip-point drop that keeps a pixel within 300 mV at its signal sample after it was reset at every check before the one where it sits at its trip point, with the select kick. The model searches every check and pixel of the mode's timing table for the lowest ceiling.

| mode | corner | ceiling | set at | margin to V_t |
|---|---|---|---|---|
| three checks | tt | 132.7 mV | check 3, pixel 4 | 38.7 mV |
| three checks | slow | 132.6 mV | check 3, pixel 4 | 38.6 mV |
| three checks | fast | 132.8 mV | check 3, pixel 4 | 38.8 mV |
| five checks | tt | 122.1 mV | check 5, pixel 4 | 28.1 mV |
| five checks | slow | 122.0 mV | check 5, pixel 4 | 28.0 mV |
| five checks | fast | 122.2 mV | check 5, pixel 4 | 28.2 mV |

## Reconstruction

The model reconstructs 200 currents on pixel 4 (read last), from 0.1 full scale to the largest current that stays within 300 mV after the mode's last reset, with the two-point fit of the mode's recon bench (0.25 full scale and the deck's light_top).

| mode | corner | fit points | largest error | error at 0.1 FS | extension limit | extension |
|---|---|---|---|---|---|---|
| three checks | tt | 0.25 and 7 FS | 1.66% | -1.66% | 971 pA | 18.27 dB |
| three checks | slow | 0.25 and 7 FS | 1.59% | -1.59% | 950 pA | 18.27 dB |
| three checks | fast | 0.25 and 7 FS | 1.88% | -1.88% | 991 pA | 18.24 dB |
| five checks | tt | 0.25 and 28 FS | 1.96% | -1.96% | 3834 pA | 30.19 dB |
| five checks | slow | 0.25 and 28 FS | 2.12% | -2.12% | 3750 pA | 30.20 dB |
| five checks | fast | 0.25 and 28 FS | 2.13% | -2.13% | 3911 pA | 30.17 dB |

![reconstruction error of both modes](model_reconstruction.png)

## SNR and dynamic range

The noise is the shot noise of the signal and the dark drift, the two resets' noise and the readout chain's noise of two samples, on pixel 4, over 600 currents from 0.01 full scale to the extension limit. The SNR dips where t_int falls at each check's boundary current, three times in the three-check mode and five times in the five-check one. The dynamic range is the extension limit over the current at an SNR of 1 with the whole exposure (EMVA 1288's definition), and the largest SNR is taken at the top of each reset count.

| mode | corner | SNR at 0.1 FS | SNR at 1 FS | SNR at the extension limit | largest SNR | dip at each check | current at an SNR of 1 | dynamic range |
|---|---|---|---|---|---|---|---|---|
| three checks | tt | 28.6 dB | 39.9 dB | 45.3 dB | 45.3 dB | 4.5, 4.4, 4.5 dB | 317 fA | 69.7 dB |
| three checks | slow | 29.3 dB | 40.3 dB | 45.3 dB | 45.4 dB | 4.3, 4.3, 4.3 dB | 287 fA | 70.4 dB |
| three checks | fast | 27.8 dB | 39.5 dB | 45.1 dB | 45.1 dB | 4.6, 4.5, 4.6 dB | 353 fA | 69.0 dB |
| five checks | tt | 28.6 dB | 39.9 dB | 44.3 dB | 44.3 dB | 4.5, 4.4, 4.5, 4.1, 5.4 dB | 317 fA | 81.6 dB |
| five checks | slow | 29.3 dB | 40.3 dB | 44.4 dB | 44.4 dB | 4.3, 4.3, 4.3, 4.0, 5.2 dB | 287 fA | 82.3 dB |
| five checks | fast | 27.8 dB | 39.5 dB | 44.1 dB | 44.1 dB | 4.6, 4.5, 4.6, 4.3, 5.5 dB | 353 fA | 80.9 dB |

![SNR of both modes](model_snr.png)

## Trim

1000 columns of four pixels, numpy seed 1. Each pixel's trip-point drop differs by a normal draw of the corner's offset spread, and the trim reads each pixel with a uniform error over its last bracket (3.0 mV). The trim sets the largest reading to V_t, the same in both modes, and each pixel's end drop then follows at the mode's worst check from the timing table and the discharge table, with the select kick. The untrimmed columns hold vth where a pixel without offset sits at V_t. The drift of the trip point from the trim point (27 C and 1.2 V) to the slow and fast corners is not in these draws, because the margin bench measures it on transistors.

| mode | corner | trimmed, worst end drop (median, largest) | trimmed over 300 mV | untrimmed, worst end drop (median, largest) | untrimmed over 300 mV |
|---|---|---|---|---|---|
| three checks | tt | 209, 217 mV | 0.0% | 228, 282 mV | 0.0% |
| three checks | slow | 209, 218 mV | 0.0% | 229, 284 mV | 0.0% |
| three checks | fast | 209, 217 mV | 0.0% | 228, 281 mV | 0.0% |
| five checks | tt | 223, 236 mV | 0.0% | 243, 306 mV | 0.2% |
| five checks | slow | 223, 236 mV | 0.0% | 243, 308 mV | 0.3% |
| five checks | fast | 223, 236 mV | 0.0% | 243, 304 mV | 0.2% |

# Model records

These records come from the Python model in `model/`, fed with the parameter files in `model/params/`. The files were written by `signoff sim signoff/tidal_snap.toml model_params --corner tt,slow,fast --samples 0 --out build/model_params` followed by `python3 benches/model_records.py --collect build/model_params/spec/model_params` (both are `make model-params`), and this page and its plots by `python3 benches/model_records.py` (`make model-records`). Every block run simulates the drawn pixel's extraction with column_bias and sample_hold as schematics, at the corner named in each row, without mismatch except the offset run (eight pixels, mismatch seed given in each file).

## Parameters

| corner, parameter file | sense capacitance | readout gain | swing | offset spread | post-reset level | dark drift over 64 us | reset noise | chain noise |
|---|---|---|---|---|---|---|---|---|
| tt, model/params/tt.json | 25.02 fF | 0.696 | 524 mV | 9.27 mV | 1.0302 V | +0.86 mV | 0.535 mV | 0.215 mV |
| slow, model/params/slow.json | 24.50 fF | 0.712 | 475 mV | 9.46 mV | 1.0255 V | +0.72 mV | 0.497 mV | 0.195 mV |
| fast, model/params/fast.json | 25.46 fF | 0.680 | 551 mV | 9.09 mV | 1.0356 V | +1.90 mV | 0.579 mV | 0.244 mV |

The sense capacitance is the slope at the post-reset level. The model uses the whole discharge table, so the capacitance rises as the node falls. The offset spread is the standard deviation of eight pixels' trip-point drops in one mismatch draw, a rough figure next to the offset bench's 8.4 mV sigma over 30 seeds at tt in the CI run of 2026-12-21 on commit 7dd0b1e. The noise figures are the noise bench's estimate from .noise.

## Reconstruction

The model reconstructs 60 currents on pixel 4 (read last), from 0.1 full scale to the largest current that stays within 300 mV with three resets, with the two-point fit at 0.25 and 7 full scale that the recon bench uses.

| corner, parameter file | currents | largest error | error at 0.1 FS | extension limit | extension by the model |
|---|---|---|---|---|---|
| tt, model/params/tt.json | 60, 0.1 FS to the limit | 1.66% | -1.66% | 971 pA | 18.27 dB |
| slow, model/params/slow.json | 60, 0.1 FS to the limit | 1.51% | -1.51% | 950 pA | 18.27 dB |
| fast, model/params/fast.json | 60, 0.1 FS to the limit | 1.87% | -1.87% | 991 pA | 18.24 dB |

![reconstruction error](model_reconstruction.png)

## SNR

Shot noise of the signal and the dark drift, the two resets' noise and the readout chain's noise of two samples, on pixel 4.

| corner, parameter file | SNR at 0.1 FS | SNR at 1 FS | SNR at the extension limit | largest dip at a reset |
|---|---|---|---|---|
| tt, model/params/tt.json | 28.5 dB | 39.9 dB | 45.2 dB | 4.4 dB |
| slow, model/params/slow.json | 29.2 dB | 40.3 dB | 45.3 dB | 4.2 dB |
| fast, model/params/fast.json | 27.8 dB | 39.5 dB | 45.1 dB | 4.5 dB |

![SNR against photocurrent](model_snr.png)

## Trim

1000 columns of four pixels, numpy seed 1. Each pixel's trip-point drop differs by a normal draw of the corner's offset spread, and the trim reads each pixel with a uniform error over its last bracket (3.0 mV). The trim sets the largest reading to V_t, and each pixel's end drop then follows from the timing table and the discharge table, with the select kick. The untrimmed columns hold vth where a pixel without offset sits at V_t. The drift of the trip point from the trim point (27 C and 1.2 V) to the slow and fast corners is not in these draws, because the margin bench measures it on transistors.

| corner, parameter file | ceiling | margin to V_t | trimmed, worst end drop (median, largest) | trimmed over 300 mV | untrimmed, worst end drop (median, largest) | untrimmed over 300 mV |
|---|---|---|---|---|---|---|
| tt, model/params/tt.json | 132.7 mV | 38.7 mV | 209, 217 mV | 0.0% | 228, 282 mV | 0.0% |
| slow, model/params/slow.json | 132.6 mV | 38.6 mV | 209, 218 mV | 0.0% | 229, 284 mV | 0.0% |
| fast, model/params/fast.json | 132.8 mV | 38.8 mV | 209, 218 mV | 0.0% | 228, 281 mV | 0.0% |

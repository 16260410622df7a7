#!/usr/bin/env python3
"""Long records of the model: reconstruction error, SNR and the trim over many offset draws."""

import argparse
import json
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.parameters import ParameterError, load_parameters, spice_param  # noqa: E402
from model.pixel import PixelModel  # noqa: E402
from model.reconstruction import FULL_SCALE_V  # noqa: E402

PARAMETERS = ROOT / "model" / "params"
CORNERS = ("tt", "slow", "fast")
# the recon bench fits at its lowest and highest current, 0.25 and 7 times full scale
FIT_POINTS_FS = (0.25, 7.0)
RECORD_PIXEL = 4
SWEEP_POINTS = 60
SNR_POINTS = 400
TRIM_DRAWS = 1000
TRIM_SEED = 1
COLLECT_COMMAND = "signoff sim signoff/tidal_snap.toml model_params --corner tt,slow,fast --samples 0 --out build/model_params"


class RecordError(Exception):
    pass


def collect(run_folder):
    """Parameter files of a model_params run, copied into model/params with the run named."""
    PARAMETERS.mkdir(exist_ok=True)
    for corner in CORNERS:
        source = pathlib.Path(run_folder) / corner / "model_params.json"
        load_parameters(source)
        table = json.loads(source.read_text())
        table["source"]["run"] = COLLECT_COMMAND
        (PARAMETERS / f"{corner}.json").write_text(json.dumps(table, indent=1) + "\n")


def models():
    found = {}
    for corner in CORNERS:
        parameters = load_parameters(PARAMETERS / f"{corner}.json")
        if parameters.corner != corner:
            raise RecordError(f"{corner}.json holds corner {parameters.corner}")
        found[corner] = PixelModel(parameters)
    return found


def reconstruction_sweep(model):
    full_scale = model.parameters.full_scale_a
    fit = model.fit([(f * full_scale, RECORD_PIXEL) for f in FIT_POINTS_FS])
    limit = model.largest_current(RECORD_PIXEL, len(model.timing.checks))
    currents = np.geomspace(0.1 * full_scale, 0.999 * limit, SWEEP_POINTS)
    errors = np.array([100 * (model.reconstructed(i, RECORD_PIXEL, fit) - i) / i for i in currents])
    resets = np.array([model.resets(i, RECORD_PIXEL) for i in currents])
    return currents, errors, resets, limit


def snr_sweep(model):
    full_scale = model.parameters.full_scale_a
    limit = model.largest_current(RECORD_PIXEL, len(model.timing.checks))
    currents = np.geomspace(0.01 * full_scale, 0.999 * limit, SNR_POINTS)
    return currents, np.array([model.snr_db(i, RECORD_PIXEL) for i in currents])


def trim_resolution():
    """Width of the trim search's last bracket, from the trim deck's own settings."""
    text = (ROOT / "benches" / "trim.spice").read_text()
    found = {name: float(value) for name, value in re.findall(r"^let (search_low|search_high|search_steps) = (\S+)$", text, re.M)}
    if set(found) != {"search_low", "search_high", "search_steps"}:
        raise RecordError("benches/trim.spice: the search bracket is not found")
    return (found["search_high"] - found["search_low"]) / 2 ** found["search_steps"]


def trim_draws(model, draws=TRIM_DRAWS, seed=TRIM_SEED):
    """Worst end drop of each column, trimmed and untrimmed. Each pixel's trip-point drop
    differs by a normal draw of the offset spread, and the trim reads each with a uniform
    error of half its last bracket."""
    p = model.parameters
    if p.offset_sigma_v is None:
        raise RecordError(f"the {p.corner} parameters hold no offset spread")
    pixels = len(model.timing.signal_sample)
    generator = np.random.default_rng(seed)
    offsets = generator.normal(0.0, p.offset_sigma_v, (draws, pixels))
    reading = generator.uniform(-0.5, 0.5, (draws, pixels)) * trim_resolution()
    trimmed = p.vt_target_v + offsets - np.max(offsets + reading, axis=1, keepdims=True)
    untrimmed = p.vt_target_v + offsets
    worst = {}
    for name, drops in (("trimmed", trimmed), ("untrimmed", untrimmed)):
        ends = np.column_stack([model.end_drop(drops[:, k], k + 1) for k in range(pixels)])
        worst[name] = ends.max(axis=1)
    return worst


def plot_reconstruction(sweeps, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, (currents, errors, resets, limit) in sweeps.items():
        axes.semilogx(currents * 1e12, errors, label=corner)
    axes.set_xlabel("photocurrent (pA)")
    axes.set_ylabel("reconstruction error (%)")
    axes.set_title(f"model, pixel {RECORD_PIXEL}, two-point fit at 0.25 and 7 full scale")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_snr(sweeps, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, (currents, snr) in sweeps.items():
        axes.semilogx(currents * 1e12, snr, label=corner)
    axes.set_xlabel("photocurrent (pA)")
    axes.set_ylabel("SNR (dB)")
    axes.set_title(f"model, pixel {RECORD_PIXEL}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--collect", metavar="FOLDER", help="copy the parameter files of a model_params run first")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    args = parser.parse_args()
    if args.collect:
        collect(args.collect)
        return
    doc = pathlib.Path(args.doc)
    found = models()

    sweeps = {corner: reconstruction_sweep(model) for corner, model in found.items()}
    snrs = {corner: snr_sweep(model) for corner, model in found.items()}
    trims = {corner: trim_draws(model) for corner, model in found.items()}
    plot_reconstruction(sweeps, doc / "model_reconstruction.png")
    plot_snr(snrs, doc / "model_snr.png")

    lines = []
    for corner, model in found.items():
        p = model.parameters
        currents, errors, resets, limit = sweeps[corner]
        snr_currents, snr = snrs[corner]
        rule = model.threshold_rule()
        worst = trims[corner]
        lines.append(dict(corner=corner, p=p, errors=errors, limit=limit, resets=resets, rule=rule, worst=worst,
                          snr=snr, snr_currents=snr_currents, extension=model.extension_db(RECORD_PIXEL)))
    write_record(lines, doc / "model_records.md")


def source(line):
    return f"{line['corner']}, model/params/{line['corner']}.json"


def write_record(lines, path):
    out = []
    out.append("| corner, parameter file | sense capacitance | readout gain | swing | offset spread | "
               "post-reset level | dark drift over 64 us | reset noise | chain noise |")
    out.append("|---|---|---|---|---|---|---|---|---|")
    for line in lines:
        p = line["p"]
        out.append(f"| {source(line)} | {p.sense_capacitance_f * 1e15:.2f} fF | "
                   f"{p.readout_gain:.3f} | {p.swing_v * 1e3:.0f} mV | {p.offset_sigma_v * 1e3:.2f} mV | "
                   f"{p.post_reset_v:.4f} V | {1e3 * float(PixelModel(p).drift(64e-6)):+.2f} mV | "
                   f"{p.reset_noise_v * 1e3:.3f} mV | {p.chain_noise_v * 1e3:.3f} mV |")
    parameters_table = "\n".join(out)

    out = ["| corner, parameter file | currents | largest error | error at 0.1 FS | extension limit | extension by the model |",
           "|---|---|---|---|---|---|"]
    for line in lines:
        out.append(f"| {source(line)} | {SWEEP_POINTS}, 0.1 FS to the limit | "
                   f"{np.max(np.abs(line['errors'])):.2f}% | {line['errors'][0]:+.2f}% | "
                   f"{line['limit'] * 1e12:.0f} pA | {line['extension']:.2f} dB |")
    reconstruction_table = "\n".join(out)

    out = ["| corner, parameter file | SNR at 0.1 FS | SNR at 1 FS | SNR at the extension limit | largest dip at a reset |",
           "|---|---|---|---|---|"]
    for line in lines:
        full_scale = line["p"].full_scale_a
        currents, snr = line["snr_currents"], line["snr"]
        dips = -np.diff(snr)
        out.append(f"| {source(line)} | {np.interp(0.1 * full_scale, currents, snr):.1f} dB | "
                   f"{np.interp(full_scale, currents, snr):.1f} dB | {snr[-1]:.1f} dB | {dips.max():.1f} dB |")
    snr_table = "\n".join(out)

    out = ["| corner, parameter file | ceiling | margin to V_t | trimmed, worst end drop (median, largest) | trimmed over 300 mV | "
           "untrimmed, worst end drop (median, largest) | untrimmed over 300 mV |",
           "|---|---|---|---|---|---|---|"]
    for line in lines:
        trimmed, untrimmed = line["worst"]["trimmed"], line["worst"]["untrimmed"]
        out.append(f"| {source(line)} | {line['rule']['ceiling_v'] * 1e3:.1f} mV | "
                   f"{line['rule']['margin_v'] * 1e3:.1f} mV | "
                   f"{np.median(trimmed) * 1e3:.0f}, {trimmed.max() * 1e3:.0f} mV | "
                   f"{100 * np.mean(trimmed > FULL_SCALE_V):.1f}% | "
                   f"{np.median(untrimmed) * 1e3:.0f}, {untrimmed.max() * 1e3:.0f} mV | "
                   f"{100 * np.mean(untrimmed > FULL_SCALE_V):.1f}% |")
    trim_table = "\n".join(out)

    text = RECORD_TEMPLATE.format(parameters=parameters_table, reconstruction=reconstruction_table, snr=snr_table,
                                  trim=trim_table, draws=TRIM_DRAWS, seed=TRIM_SEED, collect=COLLECT_COMMAND,
                                  resolution=trim_resolution() * 1e3, pixel=RECORD_PIXEL, points=SWEEP_POINTS)
    path.write_text(text)


RECORD_TEMPLATE = """# Model records

These records come from the Python model in `model/`, fed with the parameter files in `model/params/`. The files were written by `{collect}` followed by `python3 benches/model_records.py --collect build/model_params/spec/model_params` (both are `make model-params`), and this page and its plots by `python3 benches/model_records.py` (`make model-records`). Every block run simulates the drawn pixel's extraction with column_bias and sample_hold as schematics, at the corner named in each row, without mismatch except the offset run (eight pixels, mismatch seed given in each file).

## Parameters

{parameters}

The sense capacitance is the slope at the post-reset level. The model uses the whole discharge table, so the capacitance rises as the node falls. The offset spread is the standard deviation of eight pixels' trip-point drops in one mismatch draw, a rough figure next to the offset bench's 8.4 mV sigma over 30 seeds at tt in the CI run of 2026-12-21 on commit 7dd0b1e. The noise figures are the noise bench's estimate from .noise.

## Reconstruction

The model reconstructs {points} currents on pixel {pixel} (read last), from 0.1 full scale to the largest current that stays within 300 mV with three resets, with the two-point fit at 0.25 and 7 full scale that the recon bench uses.

{reconstruction}

![reconstruction error](model_reconstruction.png)

## SNR

Shot noise of the signal and the dark drift, the two resets' noise and the readout chain's noise of two samples, on pixel {pixel}.

{snr}

![SNR against photocurrent](model_snr.png)

## Trim

{draws} columns of four pixels, numpy seed {seed}. Each pixel's trip-point drop differs by a normal draw of the corner's offset spread, and the trim reads each pixel with a uniform error over its last bracket ({resolution:.1f} mV). The trim sets the largest reading to V_t, and each pixel's end drop then follows from the timing table and the discharge table, with the select kick. The untrimmed columns hold vth where a pixel without offset sits at V_t. The drift of the trip point from the trim point (27 C and 1.2 V) to the slow and fast corners is not in these draws, because the margin bench measures it on transistors.

{trim}
"""


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ParameterError, OSError) as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Long records of the model in both modes: reconstruction error, SNR, threshold rule and the trim over many offset draws."""

import argparse
import datetime
import json
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.parameters import ParameterError, load_parameters, spice_param  # noqa: E402
from model.pixel import PixelModel  # noqa: E402
from model.reconstruction import FULL_SCALE_V, MODE_CHECKS, MODES, mode_timing  # noqa: E402

PARAMETERS = ROOT / "model" / "params"
CORNERS = ("tt", "slow", "fast")
# The recon benches fit at their lowest current, 0.25 full scale, and their highest, the
# deck's light_top, so the records fit at the same two points.
RECON_DECKS = {"three": ROOT / "benches" / "recon.sp", "five": ROOT / "benches" / "recon_five.sp"}
FIT_LOW_FS = 0.25
RECORD_PIXEL = 4
SWEEP_POINTS = 200
SNR_POINTS = 600
TRIM_DRAWS = 1000
TRIM_SEED = 1
COLLECT_COMMAND = ("signoff sim signoff/tidal_snap.toml model_params --corner tt,slow,fast --samples 0 -j 2 "
                   "--out build/model_params")
RECORD_COMMAND = "python3 benches/model_records.py"
# outputs of the two steps, left out when the checkout is asked whether it matches its commit
OUTPUTS = ("model/params/", "doc/model_records.md", "doc/model_reconstruction.png", "doc/model_snr.png")


class RecordError(Exception):
    pass


def checkout():
    """Short commit of the checkout, marked when tracked files other than the outputs differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"cannot read the checkout's commit ({error})") from None
    changed = [line[3:] for line in status.stdout.splitlines() if not line[3:].startswith(OUTPUTS)]
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def collect(run_folder):
    """Parameter files of a model_params run, copied into model/params with the run named."""
    PARAMETERS.mkdir(exist_ok=True)
    commit = checkout()
    for corner in CORNERS:
        source = pathlib.Path(run_folder) / corner / "model_params.json"
        load_parameters(source)
        table = json.loads(source.read_text())
        written = datetime.datetime.fromtimestamp(source.stat().st_mtime, datetime.timezone.utc)
        table["source"].update(run=COLLECT_COMMAND, date=written.date().isoformat(), commit=commit)
        (PARAMETERS / f"{corner}.json").write_text(json.dumps(table, indent=1) + "\n")


def mode_of(model):
    checks = len(model.timing.checks)
    for mode, count in MODE_CHECKS.items():
        if count == checks:
            return mode
    raise RecordError(f"no mode has {checks} checks")


def models():
    found = {}
    timings = {mode: mode_timing(mode) for mode in MODES}
    parameters = {}
    for corner in CORNERS:
        parameters[corner] = load_parameters(PARAMETERS / f"{corner}.json")
        if parameters[corner].corner != corner:
            raise RecordError(f"{corner}.json holds corner {parameters[corner].corner}")
        for name in ("run", "date", "commit"):
            if not parameters[corner].source.get(name):
                raise RecordError(f"{corner}.json does not name the {name} that made it")
    for mode, timing in timings.items():
        for corner in CORNERS:
            found[mode, corner] = PixelModel(parameters[corner], timing=timing)
    return found


def fit_points_fs(mode):
    return FIT_LOW_FS, spice_param(RECON_DECKS[mode], "light_top")


def reconstruction_sweep(model):
    full_scale = model.parameters.full_scale_a
    fit = model.fit([(f * full_scale, RECORD_PIXEL) for f in fit_points_fs(mode_of(model))])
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


def snr_dips(model):
    """SNR lost at each check's boundary current, in dB."""
    dips = []
    for check in range(1, len(model.timing.checks) + 1):
        current = model.boundary_current(check)
        dips.append(model.snr_db(current * (1 - 1e-9), RECORD_PIXEL) - model.snr_db(current * (1 + 1e-9), RECORD_PIXEL))
    return dips


def trim_resolution():
    """Width of the trim search's last bracket, from the trim deck's own settings."""
    text = (ROOT / "benches" / "trim.spice").read_text()
    found = {name: float(value) for name, value in re.findall(r"^let (search_low|search_high|search_steps) = (\S+)$", text, re.M)}
    if set(found) != {"search_low", "search_high", "search_steps"}:
        raise RecordError("benches/trim.spice: the search bracket is not found")
    return (found["search_high"] - found["search_low"]) / 2 ** found["search_steps"]


def trim_draws(model, draws=TRIM_DRAWS, seed=TRIM_SEED):
    """Worst end drop of each column, trimmed and untrimmed, at the mode's worst check of each
    pixel. Each pixel's trip-point drop differs by a normal draw of the offset spread, and the
    trim reads each with a uniform error of half its last bracket."""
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


def plot_modes(curves, ylabel, path):
    """One panel a mode, one line a corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, panels = plt.subplots(1, len(MODES), figsize=(8.0, 3.2), dpi=80, sharey=True)
    for axes, mode in zip(panels, MODES):
        for corner in CORNERS:
            currents, values = curves[mode, corner]
            axes.semilogx(currents * 1e12, values, label=corner, linewidth=1)
        axes.set_title(f"{mode} checks, pixel {RECORD_PIXEL}", fontsize=10)
        axes.set_xlabel("photocurrent (pA)")
        axes.grid(True, which="both", alpha=0.3)
    panels[0].set_ylabel(ylabel)
    panels[0].legend(fontsize=8)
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

    lines = []
    for (mode, corner), model in found.items():
        currents, errors, resets, limit = reconstruction_sweep(model)
        snr_currents, snr = snr_sweep(model)
        lines.append(dict(mode=mode, corner=corner, model=model, p=model.parameters, currents=currents,
                          errors=errors, limit=limit, snr_currents=snr_currents, snr=snr, dips=snr_dips(model),
                          rule=model.threshold_rule(), worst=trim_draws(model),
                          extension=model.extension_db(RECORD_PIXEL),
                          darkest=model.darkest_current(RECORD_PIXEL),
                          dynamic_range=model.dynamic_range_db(RECORD_PIXEL),
                          largest_snr=model.largest_snr_db(RECORD_PIXEL)))
    by_key = {(line["mode"], line["corner"]): line for line in lines}
    plot_modes({key: (line["currents"], line["errors"]) for key, line in by_key.items()},
               "reconstruction error (%)", doc / "model_reconstruction.png")
    plot_modes({key: (line["snr_currents"], line["snr"]) for key, line in by_key.items()},
               "SNR (dB)", doc / "model_snr.png")
    write_record(lines, doc / "model_records.md", datetime.date.today().isoformat(), checkout())


def write_record(lines, path, date, commit):
    corners = [line for line in lines if line["mode"] == "three"]
    out = ["| corner | sense capacitance | readout gain | swing | offset spread | post-reset level | "
           "dark drift over 64 us | reset noise | chain noise |",
           "|---|---|---|---|---|---|---|---|---|"]
    for line in corners:
        p = line["p"]
        out.append(f"| {line['corner']} | {p.sense_capacitance_f * 1e15:.2f} fF | "
                   f"{p.readout_gain:.3f} | {p.swing_v * 1e3:.0f} mV | {p.offset_sigma_v * 1e3:.2f} mV | "
                   f"{p.post_reset_v:.4f} V | {1e3 * float(line['model'].drift(64e-6)):+.2f} mV | "
                   f"{p.reset_noise_v * 1e3:.3f} mV | {p.chain_noise_v * 1e3:.3f} mV |")
    parameters_table = "\n".join(out)
    runs = sorted({(line["p"].source["date"], line["p"].source["commit"]) for line in corners})
    parameter_runs = " and ".join(f"on {run_date} at commit {run_commit}" for run_date, run_commit in runs)

    out = ["| mode | corner | ceiling | set at | margin to V_t |", "|---|---|---|---|---|"]
    for line in lines:
        rule = line["rule"]
        out.append(f"| {line['mode']} checks | {line['corner']} | {rule['ceiling_v'] * 1e3:.1f} mV | "
                   f"check {rule['check']}, pixel {rule['pixel']} | {rule['margin_v'] * 1e3:.1f} mV |")
    rule_table = "\n".join(out)

    out = ["| mode | corner | fit points | largest error | error at 0.1 FS | extension limit | extension |",
           "|---|---|---|---|---|---|---|"]
    for line in lines:
        low, high = fit_points_fs(line["mode"])
        out.append(f"| {line['mode']} checks | {line['corner']} | {low:g} and {high:g} FS | "
                   f"{np.max(np.abs(line['errors'])):.2f}% | {line['errors'][0]:+.2f}% | "
                   f"{line['limit'] * 1e12:.0f} pA | {line['extension']:.2f} dB |")
    reconstruction_table = "\n".join(out)

    out = ["| mode | corner | SNR at 0.1 FS | SNR at 1 FS | SNR at the extension limit | largest SNR | "
           "dip at each check | current at an SNR of 1 | dynamic range |",
           "|---|---|---|---|---|---|---|---|---|"]
    for line in lines:
        full_scale = line["p"].full_scale_a
        currents, snr = line["snr_currents"], line["snr"]
        dips = ", ".join(f"{dip:.1f}" for dip in line["dips"])
        out.append(f"| {line['mode']} checks | {line['corner']} | {np.interp(0.1 * full_scale, currents, snr):.1f} dB | "
                   f"{np.interp(full_scale, currents, snr):.1f} dB | {snr[-1]:.1f} dB | {line['largest_snr']:.1f} dB | "
                   f"{dips} dB | {line['darkest'] * 1e15:.0f} fA | {line['dynamic_range']:.1f} dB |")
    snr_table = "\n".join(out)

    out = ["| mode | corner | trimmed, worst end drop (median, largest) | trimmed over 300 mV | "
           "untrimmed, worst end drop (median, largest) | untrimmed over 300 mV |",
           "|---|---|---|---|---|---|"]
    for line in lines:
        trimmed, untrimmed = line["worst"]["trimmed"], line["worst"]["untrimmed"]
        out.append(f"| {line['mode']} checks | {line['corner']} | "
                   f"{np.median(trimmed) * 1e3:.0f}, {trimmed.max() * 1e3:.0f} mV | "
                   f"{100 * np.mean(trimmed > FULL_SCALE_V):.1f}% | "
                   f"{np.median(untrimmed) * 1e3:.0f}, {untrimmed.max() * 1e3:.0f} mV | "
                   f"{100 * np.mean(untrimmed > FULL_SCALE_V):.1f}% |")
    trim_table = "\n".join(out)

    text = RECORD_TEMPLATE.format(parameters=parameters_table, rule=rule_table, reconstruction=reconstruction_table,
                                  snr=snr_table, trim=trim_table, draws=TRIM_DRAWS, seed=TRIM_SEED,
                                  collect=COLLECT_COMMAND, parameter_runs=parameter_runs, record=RECORD_COMMAND,
                                  date=date, commit=commit, resolution=trim_resolution() * 1e3,
                                  pixel=RECORD_PIXEL, points=SWEEP_POINTS, snr_points=SNR_POINTS,
                                  vt=corners[0]["p"].vt_target_v * 1e3)
    path.write_text(text)


RECORD_TEMPLATE = """# Model records

<!-- written by benches/model_records.py -->

These records come from the Python model in `model/`, run in the three-check and the five-check mode on the parameter files in `model/params/`. The parameter files were written by `{collect}` followed by `python3 benches/model_records.py --collect build/model_params/spec/model_params` (both are `make model-params`), {parameter_runs}. Every block run simulates the extracted pixel, column_bias and sample_hold at the corner named in each row, without mismatch except the offset run (eight pixels, mismatch seed given in each file). This page and its plots were written by `{record}` (`make model-records`) on {date} at commit {commit}. Every figure below is from that run, at the corner in its row.

## Parameters

{parameters}

The parameters are the same in both modes, which differ only in their timing tables. The sense capacitance is the slope at the post-reset level. The model uses the whole discharge table, so the capacitance rises as the node falls. The offset spread is the standard deviation of eight pixels' trip-point drops in one mismatch draw, a rough figure next to the offset bench's 30 seeds. The noise figures are the noise bench's estimate from .noise.

## Threshold rule

Both modes use the one trim target, V_t = {vt:.0f} mV. The ceiling is the largest trip-point drop that keeps a pixel within 300 mV at its signal sample after it was reset at every check before the one where it sits at its trip point, with the select kick. The model searches every check and pixel of the mode's timing table for the lowest ceiling.

{rule}

## Reconstruction

The model reconstructs {points} currents on pixel {pixel} (read last), from 0.1 full scale to the largest current that stays within 300 mV after the mode's last reset, with the two-point fit of the mode's recon bench (0.25 full scale and the deck's light_top).

{reconstruction}

![reconstruction error of both modes](model_reconstruction.png)

## SNR and dynamic range

The noise is the shot noise of the signal and the dark drift, the two resets' noise and the readout chain's noise of two samples, on pixel {pixel}, over {snr_points} currents from 0.01 full scale to the extension limit. The SNR dips where t_int falls at each check's boundary current, three times in the three-check mode and five times in the five-check one. The dynamic range is the extension limit over the current at an SNR of 1 with the whole exposure (EMVA 1288's definition), and the largest SNR is taken at the top of each reset count.

{snr}

![SNR of both modes](model_snr.png)

## Trim

{draws} columns of four pixels, numpy seed {seed}. Each pixel's trip-point drop differs by a normal draw of the corner's offset spread, and the trim reads each pixel with a uniform error over its last bracket ({resolution:.1f} mV). The trim sets the largest reading to V_t, the same in both modes, and each pixel's end drop then follows at the mode's worst check from the timing table and the discharge table, with the select kick. The untrimmed columns hold vth where a pixel without offset sits at V_t. The drift of the trip point from the trim point (27 C and 1.2 V) to the slow and fast corners is not in these draws, because the margin bench measures it on transistors.

{trim}
"""


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ParameterError, ValueError, OSError) as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Model bench: the model's block runs at one corner, one recon run of either mode, and their agreement."""

import argparse
import json
import os
import pathlib
import re
import resource
import shlex
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.blocks import Waves, pixel_parameters, read_values, read_waves  # noqa: E402
from model.parameters import ParameterError, Parameters, design_inputs, load_parameters  # noqa: E402
from model.pixel import PixelModel  # noqa: E402
from model.reconstruction import MODES, fit_two_point, mode_timing  # noqa: E402

PIXEL_DECK = ROOT / "benches" / "model_pixel.sp"
OFFSET_DECK = ROOT / "benches" / "model_offset.sp"
NOISE_DECK = ROOT / "benches" / "noise.sp"
CONFIG = ROOT / "signoff" / "tidal_snap.toml"
# the recon bench of each mode, whose deck and post script the bench runs as the configuration does
RECON_BENCH = {"three": "recon", "five": "recon_five"}
LIBRARY = {"pixel", "column_bias", "sample_hold"}
OFFSET_SEED = 11
PARAMETER_FILE = "model_params.json"


class BenchError(Exception):
    pass


def environment():
    try:
        return dict(folder=pathlib.Path(os.environ["SIGNOFF_DIR"]),
                    header=pathlib.Path(os.environ["SIGNOFF_HEADER"]),
                    netlist=pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
                    corner=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                    temp=float(os.environ["SIGNOFF_TEMP"]), seed=os.environ.get("SIGNOFF_SEED", ""))
    except KeyError as error:
        raise BenchError(f"{error} is not set; the model bench runs under signoff sim") from None


def compose(deck, header, netlist):
    """A deck with the corner's header and netlist under its title line, and the project's
    own includes written in with $ROOT replaced, as signoff does for a plain deck, because
    ngspice reads an included file's control lines before any of the deck's own. The
    includes of library cells are dropped, because the netlist carries those cells."""
    lines = pathlib.Path(deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}",
                      *expand(lines[1:], [pathlib.Path(deck).resolve()])]) + "\n"


def expand(lines, parents):
    body = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            name = pathlib.Path(words[1].strip("\"'"))
            if name.stem in LIBRARY:
                continue
            found = name if name.is_absolute() else ROOT / name
            if found.is_relative_to(ROOT) and found.exists():
                if found.resolve() in parents:
                    raise BenchError(f"{found} includes itself")
                text = found.read_text().replace("$ROOT", str(ROOT)).splitlines()
                body += expand(text, [*parents, found.resolve()])
                continue
        body.append(line)
    return body


def mismatch(header_text, seed):
    """The header with the kit's mismatch sections of the same corner and a fixed seed."""
    text, count = re.subn(r"^(\.lib \S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \w+?)(?<!_mismatch)$",
                          r"\1_mismatch", header_text, flags=re.M)
    text, seeds = re.subn(r"seed=\d+", f"seed={seed}", text)
    if count != 5 or seeds != 1:
        raise BenchError("the corner header does not have the five model sections and one seed")
    return text


def run(deck_text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    trouble = re.search(r"(?im)^.*(error|timestep too small|simulation\(s\) aborted).*$", text)
    if result.returncode != 0 or trouble:
        reason = trouble.group(0).strip() if trouble else f"exit {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}); see {log}")
    return text


def offset_spread(folder):
    path = folder / "model_offset_values.txt"
    try:
        rows = path.read_text().splitlines()[1:]
        drops = np.array([float(row.split()[1]) for row in rows])
    except (OSError, IndexError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if len(drops) < 4:
        raise BenchError(f"{path}: fewer than four pixels")
    return float(np.std(drops, ddof=1)), drops


def noise_figures(log_text):
    found = {}
    for name in ("read_noise_mv", "reset_noise_mv", "chain_noise_mv"):
        match = re.search(rf"^{name} = (\S+)", log_text, re.M)
        if not match:
            raise BenchError(f"the noise run printed no {name}")
        found[name] = float(match.group(1))
    return found


def block_runs(env, whole):
    """The pixel run always; the trip-point spread and the noise bench for a whole parameter set."""
    folder = env["folder"]
    header = env["header"]
    run(compose(PIXEL_DECK, header, env["netlist"]), folder / "pixel", "model_pixel")
    values = read_values(folder / "pixel" / "model_pixel_values.txt")
    waves = Waves(read_waves(folder / "pixel" / "model_pixel_waves.txt"))
    fields, extras = pixel_parameters(values, waves)
    decks = [PIXEL_DECK]
    if whole:
        mismatch_header = folder / "header_mismatch.spice"
        mismatch_header.write_text(mismatch(header.read_text(), OFFSET_SEED))
        run(compose(OFFSET_DECK, mismatch_header, env["netlist"]), folder / "offset", "model_offset")
        sigma, drops = offset_spread(folder / "offset")
        fields["offset_sigma_v"] = sigma
        extras["trip_drops_mv"] = [round(1e3 * x, 2) for x in drops]
        noise = noise_figures(run(compose(NOISE_DECK, header, env["netlist"]), folder / "noise", "noise"))
        fields["reset_noise_v"] = noise["reset_noise_mv"] * 1e-3
        fields["chain_noise_v"] = noise["chain_noise_mv"] * 1e-3
        decks += [OFFSET_DECK, NOISE_DECK]
    return fields, extras, [str(deck.relative_to(ROOT)) for deck in decks]


def recon_bench(mode, config=CONFIG):
    """Deck and post command of the mode's recon bench in the configuration."""
    if mode not in RECON_BENCH:
        raise BenchError(f"mode {mode!r} is not one of {', '.join(RECON_BENCH)}")
    name = RECON_BENCH[mode]
    try:
        with open(config, "rb") as handle:
            benches = tomllib.load(handle).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{config}: {error}") from None
    found = [bench for bench in benches if isinstance(bench, dict) and bench.get("name") == name]
    if len(found) != 1 or not isinstance(found[0].get("deck"), str) or not isinstance(found[0].get("post"), str):
        raise BenchError(f"{config}: no single bench {name} with a deck and a post script")
    return ROOT / found[0]["deck"], shlex.split(found[0]["post"])


def recon_run(env, mode):
    deck, post = recon_bench(mode)
    folder = env["folder"] / deck.stem
    run(compose(deck, env["header"], env["netlist"]), folder, deck.stem)
    post_env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(post, cwd=ROOT, env=post_env, capture_output=True, text=True)
    (folder / "recon_post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{shlex.join(post)} failed: {result.stderr.strip()}")
    return parse_recon_post(result.stdout, cosim="--cosim" in post)


def parse_recon_post(text, cosim=False):
    """Readings and figures from the recon post script's printed table, and with cosim the
    figures of its control-line section."""
    lines = text.splitlines()
    columns = "frame pixel current_pa exponent mantissa_mv drop_mv scaled_mv".split()
    try:
        start = next(i for i, line in enumerate(lines) if line.split() == columns)
    except StopIteration:
        raise BenchError("the recon post script printed no reading table") from None
    lines = lines[start + 1:]
    line_start = next((i for i, line in enumerate(lines) if line.split() == ["line", "first_edge_ns"]), None)
    if cosim != (line_start is not None):
        raise BenchError("the recon post script's control-line section is " + ("missing" if cosim else "unexpected"))
    line_figures = {}
    if cosim:
        line_figures = parse_line_section(lines[line_start + 1:])
        lines = lines[:line_start]
    readings, figures = [], {}
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                raise BenchError(f"cannot read recon figure {line!r}") from None
        elif len(words) == len(columns) and not figures:
            try:
                readings.append(dict(frame=int(words[0]), pixel=int(words[1]), current=float(words[2]) * 1e-12,
                                     bits=words[3], resets=words[3].count("1"), mantissa=float(words[4]) * 1e-3,
                                     scaled=float(words[6]) * 1e-3))
            except ValueError:
                raise BenchError(f"cannot read recon line {line!r}") from None
        elif words:
            raise BenchError(f"cannot read recon line {line!r}")
    if len(readings) < 3 or "error_pct" not in figures:
        raise BenchError("the recon post script printed too few readings or no error_pct")
    return readings, {**figures, **line_figures}


def parse_line_section(lines):
    """Figures under the control-line table: edges, one note line, then the figures."""
    figures, notes = {}, 0
    for line in lines:
        words = line.split()
        try:
            if len(words) == 3 and words[1] == "=":
                figures[words[0]] = float(words[2])
            elif words[:2] == ["worst", "edge"] and not figures:
                notes += 1
            elif len(words) == 2 and not notes:
                float(words[1])
            elif words:
                raise ValueError
        except ValueError:
            raise BenchError(f"cannot read recon line {line!r}") from None
    if notes != 1 or not figures:
        raise BenchError("the recon post script's control-line section has no note or no figures")
    return figures


def agreement(model, readings):
    """Largest difference of the reconstructed values, each side on its own two-point fit,
    relative to the photocurrent, in %."""
    currents = np.array([r["current"] for r in readings])
    transistor_fit = fit_two_point([r["scaled"] for r in readings], currents)
    model_readings = [model.reading(r["current"], r["pixel"]) for r in readings]
    model_fit = fit_two_point([m["scaled"] for m in model_readings], currents)
    rows = []
    for r, m in zip(readings, model_readings):
        rows.append(dict(frame=r["frame"], pixel=r["pixel"], current=r["current"],
                         transistor_resets=r["resets"], model_resets=m["resets"],
                         transistor=float(transistor_fit(r["scaled"])), model=float(model_fit(m["scaled"]))))
    differences = [abs(row["model"] - row["transistor"]) / row["current"] for row in rows]
    return 100 * max(differences), rows


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", action="store_true",
                        help="no recon run; add the trip-point spread and the noise bench to the block runs")
    parser.add_argument("--mode", default="three", choices=list(MODES),
                        help="timing table, threshold rule and recon bench of this mode (default three)")
    return parser.parse_args(argv)


def main():
    args = arguments()
    timing = mode_timing(args.mode)
    env = environment()
    inputs = design_inputs()

    fields, extras, decks = block_runs(env, args.parameters)
    block_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    source = dict(generator="benches/model_bench.py" + (" --parameters" if args.parameters else ""),
                  corner=env["corner"], vdd=env["vdd"], temp=env["temp"],
                  view="pixel, column_bias and sample_hold extracted",
                  block_decks=decks, checks=extras)
    if args.parameters:
        source.update(offset_seed=OFFSET_SEED, offset_pixels=len(extras["trip_drops_mv"]))
    parameters = Parameters(corner=env["corner"], vdd=env["vdd"], temp=env["temp"], **fields, **inputs, source=source)
    path = env["folder"] / PARAMETER_FILE
    parameters.save(path)
    model = PixelModel(load_parameters(path), timing=timing)

    rule = model.threshold_rule()
    figures = dict(sense_capacitance_ff=1e15 * parameters.sense_capacitance_f, readout_gain=parameters.readout_gain,
                   swing_mv=1e3 * parameters.swing_v, post_reset_mv=1e3 * parameters.post_reset_v,
                   leakage_fa=1e15 * parameters.leakage_a, select_kick_mv=1e3 * parameters.select_kick_v,
                   ceiling_mv=1e3 * rule["ceiling_v"], ceiling_check=rule["check"], ceiling_pixel=rule["pixel"],
                   margin_mv=1e3 * rule["margin_v"],
                   extension_db=model.extension_db(4), block_cpu_s=block_cpu)
    if args.parameters:
        figures.update(offset_sigma_mv=1e3 * parameters.offset_sigma_v,
                       reset_noise_mv=1e3 * parameters.reset_noise_v, chain_noise_mv=1e3 * parameters.chain_noise_v)
    else:
        readings, recon_figures = recon_run(env, args.mode)
        difference, rows = agreement(model, readings)
        print("frame pixel current_pa resets_transistor resets_model transistor_pa model_pa difference_pct")
        for row in rows:
            print(f"{row['frame']} {row['pixel']} {row['current'] * 1e12:.2f} {row['transistor_resets']} "
                  f"{row['model_resets']} {row['transistor'] * 1e12:.2f} {row['model'] * 1e12:.2f} "
                  f"{100 * (row['model'] - row['transistor']) / row['current']:+.3f}")
        figures.update(recon_error_pct=recon_figures["error_pct"],
                       exponent_mismatches=sum(r["transistor_resets"] != r["model_resets"] for r in rows),
                       agreement_pct=difference)
        (env["folder"] / f"model_agreement_{args.mode}.json").write_text(json.dumps(rows, indent=1) + "\n")

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ParameterError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Run the off-current sweep at fast and write its table and plot."""

import argparse
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "leakage_sweep.sp"
COLUMNS = ["n_full", "n_low", "n_stack", "p_full", "p_low", "p_stack"]
KEY_LENGTHS = ["0.13u", "0.5u", "1u", "2u", "5u"]
KEY_WIDTHS = ["0.15u", "0.5u", "1u"]


def micron(text):
    return float(text.rstrip("u"))


def run_deck(deck):
    with tempfile.TemporaryDirectory() as folder:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {deck} (exit {result.returncode}):\n{result.stderr[-2000:]}")
    return result.stdout


def parse(output):
    table = {}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != "off":
            continue
        if len(fields) != 3 + len(COLUMNS):
            raise ValueError(f"garbled sweep line: {line!r}")
        width, length = fields[1], fields[2]
        values = [float(value) for value in fields[3:]]
        if any(value <= 0 for value in values):
            raise ValueError(f"non-positive off-current in {line!r}")
        table[(width, length)] = dict(zip(COLUMNS, values))
    if not table:
        raise ValueError("the sweep printed no off-current lines")
    for width in KEY_WIDTHS:
        for length in KEY_LENGTHS:
            if (width, length) not in table:
                raise ValueError(f"the sweep has no point at W = {width}, L = {length}")
    return table


def picoamps(value):
    value *= 1e12
    return f"{value:.0f}" if value >= 100 else f"{value:.3g}"


def key_table(table, column):
    header = "| L (um) | " + " | ".join(f"W = {micron(width):g} um" for width in KEY_WIDTHS) + " |"
    rule = "|---|" + "---|" * len(KEY_WIDTHS)
    rows = [header, rule]
    for length in KEY_LENGTHS:
        cells = [picoamps(table[(width, length)][column]) for width in KEY_WIDTHS]
        rows.append(f"| {micron(length):g} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def worst_length(table, column, width):
    lengths = [length for (w, length) in table if w == width]
    return max(lengths, key=lambda length: table[(width, length)][column])


def write_markdown(table, path):
    minimum = table[("0.15u", "0.13u")]
    peak = worst_length(table, "n_full", "0.15u")
    text = f"""# Off-current sweep

The always-powered paths of the pixel (exponent latch, reset-enable gate, comparator sleep stack) are sized from this sweep. Every device sits at Vgs = 0 with the drain at 1.32 V or 0.3 V from its source, at the fast corner (mos_ff), 1.32 V and 85 C, with gmin = 1e-15. The current is taken at the drain, so it includes the drain junction. The stack is three devices of the same size in series with all gates off and the full 1.32 V across it. The deck is benches/leakage_sweep.sp, and `make leakage-sweep` reruns it and rewrites this page and its plot.

## Results

Off-current in pA, NMOS, Vds = 1.32 V:

{key_table(table, "n_full")}

Off-current in pA, PMOS, |Vds| = 1.32 V:

{key_table(table, "p_full")}

Off-current in pA, three-high NMOS stack, 1.32 V across it:

{key_table(table, "n_stack")}

Off-current in pA, three-high PMOS stack, 1.32 V across it:

{key_table(table, "p_stack")}

Off-current in pA, NMOS, Vds = 0.3 V:

{key_table(table, "n_low")}

Off-current in pA, PMOS, |Vds| = 0.3 V:

{key_table(table, "p_low")}

![Off-current against L](leakage_sweep.png)

## Reading the sweep

The thin-oxide NMOS has a strong reverse short-channel effect, so its off-current rises with L up to
L = {micron(peak):g} um ({picoamps(table[("0.15u", peak)]["n_full"])} pA at W = 0.15 um) and only then
falls. Even at L = 10 um it leaks more than at minimum length. We therefore keep always-powered NMOS at
L = 0.13 um and stack them instead of lengthening them. Note that at minimum length a W = 0.15 um NMOS
leaks about as much as a W = 0.3 um one ({picoamps(minimum["n_full"])} against
{picoamps(table[("0.3u", "0.13u")]["n_full"])} pA), because of the narrow-width effect.

The PMOS behaves the usual way. Its off-current falls steadily with L, from {picoamps(minimum["p_full"])} pA at minimum size to {picoamps(table[("0.15u", "1u")]["p_full"])} pA at L = 1 um, so a long PMOS is the cheap way to cut leakage in a pull-up or a reset switch.

A three-high stack of minimum devices leaks {picoamps(minimum["n_stack"])} pA (NMOS) and {picoamps(minimum["p_stack"])} pA (PMOS), about {minimum["n_full"] / minimum["n_stack"]:.1f} and {minimum["p_full"] / minimum["p_stack"]:.1f} times less than one device. Lowering Vds to 0.3 V (a device across a partly discharged node) cuts the single-device current by a factor of about {minimum["n_full"] / minimum["n_low"]:.1f} (NMOS) and {minimum["p_full"] / minimum["p_low"]:.1f} (PMOS) at minimum size.
"""
    path.write_text(text)


def write_plot(table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    widths = sorted({width for width, _ in table}, key=micron)
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.2), sharey=True)
    for axis, (device, single, stack) in zip(axes, [("NMOS", "n_full", "n_stack"),
                                                   ("PMOS", "p_full", "p_stack")]):
        for width in widths:
            lengths = sorted((length for w, length in table if w == width), key=micron)
            x = [micron(length) for length in lengths]
            line, = axis.loglog(x, [table[(width, length)][single] for length in lengths],
                                label=f"W = {micron(width):g} um")
            axis.loglog(x, [table[(width, length)][stack] for length in lengths],
                        linestyle=":", color=line.get_color())
        axis.set_title(f"{device}, fast, 85 C, 1.32 V (dotted: 3-stack)", fontsize=8)
        axis.set_xlabel("L (um)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("off-current (A)", fontsize=8)
    axes[1].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", type=pathlib.Path, default=DECK)
    parser.add_argument("--markdown", type=pathlib.Path, default=ROOT / "doc" / "leakage_sweep.md")
    parser.add_argument("--plot", type=pathlib.Path, default=ROOT / "doc" / "leakage_sweep.png")
    args = parser.parse_args()

    try:
        table = parse(run_deck(args.deck))
    except ValueError as error:
        sys.exit(f"leakage sweep: {error}")

    write_markdown(table, args.markdown)
    write_plot(table, args.plot)
    print(f"wrote {args.markdown} and {args.plot} ({len(table)} sizes)")


if __name__ == "__main__":
    main()

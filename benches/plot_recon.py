#!/usr/bin/env python3
"""Plot of one recon run: sense nodes over frame 1 and the reconstruction error."""

import argparse
import os
import pathlib
import sys

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.recon_post import read_waves  # noqa: E402


def read_table(path):
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 7 and words[0] in "12" and words[1] in "1234":
            rows.append(dict(frame=int(words[0]), pixel=int(words[1]), current=float(words[2]),
                             exponent=words[3], scaled=float(words[6])))
    if len(rows) < 3:
        raise SystemExit(f"plot_recon: no reading table in {path}")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="a recon run folder (with recon_waves.txt and post.log)")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc" / "recon.png")
    parser.add_argument("--label", default=os.environ.get("RUN_LABEL", "recon, tt, drawn pixel extracted, readout schematic"))
    args = parser.parse_args()

    waves = read_waves(args.run / "recon_waves.txt")
    rows = read_table(args.run / "post.log")
    time_us = waves["time"] * 1e6

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=80)
    frame1 = (time_us > 1.0) & (time_us < 70.0)
    for pixel in (1, 2, 3, 4):
        current = next(r["current"] for r in rows if r["pixel"] == pixel and r["frame"] == 1)
        left.plot(time_us[frame1] - 2.0, waves[f"v(sense{pixel})"][frame1],
                  label=f"pixel {pixel}, {current:.0f} pA", linewidth=1)
    left.set_xlabel("time from frame reset release (us)")
    left.set_ylabel("sense node (V)")
    left.set_title("frame 1", fontsize=10)
    left.legend(fontsize=7, loc="lower left")

    # two-point fit, offset after scaling
    rows.sort(key=lambda r: r["current"])
    low, high = rows[0], rows[-1]
    gain = (high["current"] - low["current"]) / (high["scaled"] - low["scaled"])
    offset = gain * low["scaled"] - low["current"]
    currents = [r["current"] for r in rows]
    errors = [100 * (gain * r["scaled"] - offset - r["current"]) / r["current"] for r in rows]
    right.semilogx(currents, errors, "o-")
    for r, error in zip(rows, errors):
        right.annotate(r["exponent"], (r["current"], error), fontsize=7, textcoords="offset points", xytext=(3, 3))
    right.set_xticks([25, 50, 100, 200, 400, 700])
    right.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    right.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    right.axhline(3, color="grey", linestyle="--", linewidth=0.8)
    right.axhline(-3, color="grey", linestyle="--", linewidth=0.8)
    right.set_xlabel("photocurrent (pA)")
    right.set_ylabel("reconstruction error (%)")
    right.set_title("exponent beside each point", fontsize=10)
    figure.suptitle(args.label, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()

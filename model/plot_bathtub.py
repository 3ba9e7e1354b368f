#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_bathtub.py   bathtub of the worst bit's statistical eye
# -----------------------------------------------------------------------------
"""Plot the BER against the sampling time that the model writes with --bathtub."""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


class BathtubError(ValueError):
    pass


def read_bathtub(path):
    path = Path(path)
    if not path.is_file():
        raise BathtubError(f"no bathtub at {path}")
    times, bers, note = [], [], ""
    with path.open(newline="") as f:
        for row in csv.reader(f):
            if not row:
                continue
            if row[0].startswith("#"):
                note = row[0].lstrip("# ")
                continue
            if row[0] == "time_ps":
                continue
            try:
                t, ber = float(row[0]), float(row[1])
            except (ValueError, IndexError):
                raise BathtubError(f"{path}: garbled line {row}") from None
            if not (math.isfinite(t) and 0.0 <= ber <= 1.0):
                raise BathtubError(f"{path}: value out of range in {row}")
            times.append(t)
            bers.append(ber)
    if len(times) < 2:
        raise BathtubError(f"{path}: fewer than two points")
    return times, bers, note


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bathtub")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    parser.add_argument("--ui-ps", type=float, default=62.5)
    args = parser.parse_args(argv)
    try:
        times, bers, note = read_bathtub(args.bathtub)
    except BathtubError as err:
        print(f"plot_bathtub: {err}", file=sys.stderr)
        return 1

    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    ax.semilogy([t / args.ui_ps for t in times], [max(b, 1e-30) for b in bers], color="tab:blue")
    ax.axhline(1e-12, color="tab:red", linestyle="--", linewidth=0.8)
    ax.set_ylim(1e-20, 1)
    ax.set_xlabel("sampling time from the trained point (UI)")
    ax.set_ylabel("BER (estimate)")
    ax.set_title(args.title or note, fontsize=9)
    ax.grid(True, which="major", linewidth=0.4)
    fig.tight_layout()
    fig.savefig(args.png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())

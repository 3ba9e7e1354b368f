#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_training.py   training trace of one bit
# -----------------------------------------------------------------------------
"""Plot the delay code, the thresholds and vmon of a model training trace."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("time_us", "step", "coarse", "fine", "v11_mv", "v10_mv", "v01_mv", "v00_mv", "vmon_mv")
STEPS = {1: "offset", 2: "sweep", 3: "adapt", 4: "re-sweep", 5: "re-adapt", 6: "re-trim", 7: "done"}


class TraceError(ValueError):
    pass


def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"no trace at {path}")
    with path.open(newline="") as f:
        reader = csv.DictReader(f)
        missing = [c for c in COLUMNS if c not in (reader.fieldnames or [])]
        if missing:
            raise TraceError(f"{path}: columns missing: {' '.join(missing)}")
        rows = []
        for number, row in enumerate(reader, 2):
            try:
                rows.append({c: float(row[c]) for c in COLUMNS})
            except (TypeError, ValueError):
                raise TraceError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise TraceError(f"{path}: fewer than two rows")
    return {c: [r[c] for r in rows] for c in COLUMNS}


def plot(trace, out, title):
    time = trace["time_us"]
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(9, 6))

    # delay code
    top.step(time, trace["fine"], where="post", label="fine")
    top.step(time, trace["coarse"], where="post", label="coarse")
    top.set_ylabel("delay code")
    top.legend(loc="upper right")
    changes = [i for i in range(1, len(time)) if trace["step"][i] != trace["step"][i - 1]]
    for i in changes:
        name = STEPS.get(int(trace["step"][i]), "")
        for axis in (top, bottom):
            axis.axvline(time[i], color="0.8", linewidth=0.8)
        top.text(time[i], top.get_ylim()[1], name, fontsize=7, va="top", rotation=90)

    for name in ("v11_mv", "v10_mv", "v01_mv", "v00_mv"):
        bottom.plot(time, trace[name], drawstyle="steps-post", label=name[:-3])
    bottom.plot(time, trace["vmon_mv"], drawstyle="steps-post", color="0.6", linewidth=0.6, label="vmon")
    bottom.set_ylabel("threshold line (mV)")
    bottom.set_xlabel("time from reset (µs)")
    bottom.legend(loc="upper right", fontsize=7)
    fig.suptitle(title)
    fig.tight_layout()
    fig.savefig(out, dpi=120)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace")
    parser.add_argument("out")
    parser.add_argument("--title", default="training trace (model)")
    args = parser.parse_args(argv)
    try:
        plot(read_trace(args.trace), args.out, args.title)
    except TraceError as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# -----------------------------------------------------------------------------
# plot_margin.py   margin scan across the UI from the timing run
# -----------------------------------------------------------------------------
"""Plots the worst-case eye with two DFE taps, c0 less the sum of the other
cursors, against the sampling time, from the isolated pulse of a lane timing
run. Reads timing/timing.raw, lane.json and header.spice of a lane run
folder; writes a PNG."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import measure as m  # noqa: E402


def scan(time, response, t_star, ui, steps=81):
    """Offsets in UI and the two-tap worst-case eye at each."""
    offsets = np.linspace(-0.5, 0.5, steps)
    eyes = []
    for offset in offsets:
        k, c = lane.pulse_cursors(time, response, t_star + offset * ui, ui)
        residual = np.abs(c[(k != 0) & (k != 1) & (k != 2)]).sum()
        eyes.append(c[k == 0][0] - residual)
    return offsets, np.array(eyes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the margin scan")
    parser.add_argument("rundir")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    folder = Path(args.rundir)
    record = json.loads((folder / "lane.json").read_text())
    if "standin" not in record:
        raise SystemExit(f"{folder}: the codes came from the model, so there is no timing run")
    codes = record["standin"]
    header = (folder / "header.spice").read_text()
    gbps = float(header.split(".param gbps=")[1].split()[0])
    ui = 1e-9 / gbps
    waves = m.read_raw(folder / "timing" / "timing.raw")
    t = m.trace(waves, "time")
    response = m.trace(waves, "v(xlane.xbit.bus)") - codes["v_low"]
    offsets, eyes = scan(t, response, codes["t_star"], ui)

    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    ax.plot(offsets, eyes * 1e3, color="tab:blue")
    ax.axhline(40, color="tab:red", lw=0.7, ls="--")
    ax.axvline(0, color="k", lw=0.6)
    ax.set_xlabel("sampling offset from the chosen point (UI)")
    ax.set_ylabel("eye, c0 less residual ISI (mV)")
    ax.set_title(args.title, fontsize=9)
    fig.tight_layout()
    fig.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())

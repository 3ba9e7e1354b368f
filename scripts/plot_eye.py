# -----------------------------------------------------------------------------
# plot_eye.py   eye at the slicer bus from a lane run
# -----------------------------------------------------------------------------
"""Folds the slicer bus of a lane run over two UI around the sampling edges
of one phase and marks the four thresholds. Reads lane.raw and lane.json of a
lane run folder; writes a PNG."""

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


WINDOWS = 32


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the lane eye")
    parser.add_argument("rundir", help="lane run folder (holds lane/lane.raw and lane.json)")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    folder = Path(args.rundir)
    record = json.loads((folder / "lane.json").read_text())
    waves = m.read_raw(folder / "lane" / "lane.raw")
    header = (folder / "header.spice").read_text()
    vdd = float(header.split(".param vdd=")[1].split()[0])
    gbps = float(header.split(".param gbps=")[1].split()[0])
    ui = 1e-9 / gbps

    t = m.trace(waves, "time")
    start = record["grid0"] + (record["first_bit"] - 0.5) * ui
    fig, ax = plt.subplots(figsize=(4.6, 3.1), dpi=90)
    for k in lane.PHASES:
        bus = m.trace(waves, lane.bus_of_phase(k))
        edges = m.crossings(t, m.trace(waves, f"v(xlane.xbit.lp{k})"), vdd / 2, after=start)
        for edge in edges[:-1][:WINDOWS]:
            window = (t >= edge - ui) & (t <= edge + ui)
            ax.plot((t[window] - edge) / ui, bus[window] * 1e3, color="tab:blue", lw=0.4,
                    alpha=0.35)
    for key in lane.CANDIDATES:
        volts = lane.tap_volts(record["codes"]["taps"][key], vdd)
        ax.axhline(volts * 1e3, color="tab:red", lw=0.6, ls="--")
    ax.axvline(0, color="k", lw=0.6)
    ax.set_xlabel("time from sampling edge (UI)")
    ax.set_ylabel("slicer bus (mV)")
    ax.set_xlim(-1, 1)
    ax.set_title(args.title, fontsize=9)
    fig.tight_layout()
    fig.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())

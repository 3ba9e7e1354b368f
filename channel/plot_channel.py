#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_channel.py   package S21 and pulse response plots
# -----------------------------------------------------------------------------

import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import response  # noqa: E402

ROOT = response.ROOT


def plot_s21(data, path):
    freq = data["freq"] / 1e9
    keep = freq <= 25
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for key, label in (("s21", "victim S21"), ("fext", "far-end crosstalk"),
                       ("next", "near-end crosstalk")):
        axes.plot(freq[keep], 20 * np.log10(np.abs(data[key][keep])), label=label)
    loss = response.loss_db(data["freq"], data["s21"], 8e9)
    axes.plot([8], [-loss], "ko", ms=4)
    axes.annotate(f"{loss:.2f} dB at 8 GHz", (8, -loss), (10, -4), fontsize=8,
                  arrowprops=dict(arrowstyle="-", lw=0.5))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_xlim(0, 25)
    axes.set_ylim(-60, 0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title("package, 50 ohm ends, tt (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_pulse(data, path, ui):
    time = data["time"] * 1e12
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(time, data["rxv"] * 1e3, label="victim rxv")
    axes.plot(time, data["rxa"] * 1e3, label="neighbour rxa (far end)")
    axes.plot(time, data["txa"] * 1e3, label="neighbour txa (near end)")

    marks = response.cursors(data["time"], data["rxv"], ui)
    for shift, name in ((-1, "pre1"), (0, "c0"), (1, "h1"), (2, "h2")):
        t = (marks["t_peak"] + shift * ui) * 1e12
        v = np.interp(t, time, data["rxv"] * 1e3)
        axes.plot([t], [v], "ko", ms=3)
        axes.annotate(f"{name} {v:.1f}", (t, v), (4, 4), textcoords="offset points",
                      fontsize=7)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("voltage (mV)")
    axes.set_xlim(0, 1000)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("1 UI pulse from 50 ohm, 0 to vdd open circuit, tt (schematic)",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="plot the package response")
    parser.add_argument("--rundir", default=str(ROOT / "build/run/channel/plot"))
    parser.add_argument("--out", default=str(ROOT / "doc/plots"))
    args = parser.parse_args()

    data = response.run_channel(args.rundir, "tt")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_s21(data, out / "channel_s21.png")
    plot_pulse(data, out / "channel_pulse.png", 1e-9 / data["values"]["gbps"])


if __name__ == "__main__":
    main()

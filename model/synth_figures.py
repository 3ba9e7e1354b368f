#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# synth_figures.py   figures files built from the datasheet cursors
# -----------------------------------------------------------------------------
"""Write a figures file whose pulse has given cursors at the sampling grid.

The pulse passes through the cursors with a Catmull-Rom spline, and each
neighbour's crosstalk is the victim's derivative scaled to a stated peak.
With --duty-into, the assumed duty figures are written into figures files
that the model bench made before it measured them.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

UI = 62.5
DT = 1.0
T0 = 44.0
PEAK = 232.0

# ---- phase errors of p0 to p270 (ps); p0 to p90 exceeds a UI by the p90 error at duty code 32
PHASE_ERRORS = (0.0, 0.8, -0.5, 1.1)

# ---- assumed duty corrector step and nominal detector residual (ps)
DUTY_PS_PER_CODE = {"tt": 1.0, "ss": 1.1, "ff": 0.9}
DUTY_DETECTOR_OFFSET_PS = 0.3
DUTY_FIGURES = ("duty_ps_per_code", "duty_error_ps", "duty_detector_offset_ps")

# ---- threshold string, tap k at (STRING_OFFSET + k) / STRING_UNITS of vdd
STRING_UNITS = 148
STRING_OFFSET = 6

# ---- corner supply (mV), datasheet cursors c0 h1 h2 (mV) and assumed pre-cursor and tail
CORNERS = {
    "tt": {"vdd": 700.0, "pre": 7.0, "c": [201.0, 69.0, 24.0, 6.0, 3.0, 1.5, 0.5], "fine": 1.46,
           "trim_step": [3.1, 3.0, 2.9], "span": [-96.0, 93.0], "clk_q": 32.0, "handoff": 45.0,
           "clock": 300.0},
    "ss": {"vdd": 665.0, "pre": 6.0, "c": [179.0, 43.0, 16.0, 4.0, 2.0, 1.0, 0.5], "fine": 2.63,
           "trim_step": [3.3, 3.2, 3.0], "span": [-102.0, 99.0], "clk_q": 43.0, "handoff": 58.0,
           "clock": 330.0},
    "ff": {"vdd": 735.0, "pre": 9.0, "c": [241.0, 63.0, 22.0, 6.0, 3.0, 1.5, 0.5], "fine": 0.82,
           "trim_step": [2.9, 3.0, 2.8], "span": [-96.0, 93.0], "clk_q": 25.0, "handoff": 35.0,
           "clock": 300.0},
}


def spline(knots_t, knots_v, t):
    """Catmull-Rom through the knots, zero outside them."""
    out = np.zeros_like(t)
    kt = np.asarray(knots_t)
    kv = np.asarray(knots_v)
    for i in range(1, len(kt) - 2):
        mask = (t >= kt[i]) & (t < kt[i + 1])
        s = (t[mask] - kt[i]) / (kt[i + 1] - kt[i])
        p0, p1, p2, p3 = kv[i - 1], kv[i], kv[i + 1], kv[i + 2]
        out[mask] = 0.5 * ((2 * p1) + (-p0 + p2) * s + (2 * p0 - 5 * p1 + 4 * p2 - p3) * s ** 2
                           + (-p0 + 3 * p1 - 3 * p2 + p3) * s ** 3)
    return out


def pulse(pre, cursors, pre2=0.0, extra=None):
    values = [0.0, 0.0, pre2, pre] + list(cursors) + [0.0, 0.0, 0.0]
    offset = 4
    if extra:
        for index, mv in extra.items():
            values[offset + index] = mv
    knots_t = [PEAK + (i - offset) * UI for i in range(len(values))]
    t = np.arange(T0, knots_t[-1] + DT, DT)
    return spline(knots_t, values, t)


def write(path, corner, vdd=None, pre=None, cursors=None, extra=None, offsets_seed=11, comment=(),
          bus_zero=2.0):
    c = CORNERS[corner]
    vdd = c["vdd"] if vdd is None else vdd
    victim = pulse(c["pre"] if pre is None else pre, c["c"] if cursors is None else cursors, extra=extra)
    slope = np.gradient(victim, DT)
    xtalk_a = -slope / np.abs(slope).max() * 4.0
    xtalk_b = -slope / np.abs(slope).max() * 3.5
    fine = np.array([i * c["fine"] * (1 + 0.04 * np.sin(i / 5.0)) for i in range(32)])
    coarse = np.arange(11) * 12 * c["fine"]
    taps = [(STRING_OFFSET + k) / STRING_UNITS * vdd for k in range(64)]
    rng = np.random.default_rng(offsets_seed)
    shared = 13.0 + rng.normal(0, 0.5, 17)
    with open(path, "w") as f:
        for line in comment:
            f.write(f"# {line}\n")
        f.write(f"corner            {corner}\n")
        f.write("gbps              16\n")
        f.write(f"vdd_mv            {vdd:g}\n")
        f.write("wire_scale        1\n")
        f.write(f"pulse_dt_ps       {DT:g}\n")
        f.write(f"pulse_t0_ps       {T0:g}\n")
        for name, v in (("pulse_victim_mv", victim), ("pulse_xtalk_a_mv", xtalk_a), ("pulse_xtalk_b_mv", xtalk_b)):
            f.write(f"{name:17s} " + " ".join(f"{x:.3f}" for x in v) + "\n")
        f.write(f"bus_zero_mv       {bus_zero:g}\n")
        f.write(f"clock_delay_ps    {c['clock']:g}\n")
        f.write("phase_error_ps    " + " ".join(f"{x:g}" for x in PHASE_ERRORS) + "\n")
        f.write("phase_sigma_ps    0.7\n")
        f.write("dly_coarse_ps     " + " ".join(f"{x:.2f}" for x in coarse) + "\n")
        f.write("dly_fine_ps       " + " ".join(f"{x:.2f}" for x in fine) + "\n")
        f.write("slicer_offset_mv  " + " ".join(f"{x:.2f}" for x in shared) + "\n")
        # per-bit mismatch on top of the shared operating offset, sigma 20 mV
        for b in range(16):
            row = shared + np.clip(rng.normal(0, 20.0, 17), -75, 75)
            f.write(f"slicer_offset_mv.{b} " + " ".join(f"{x:.2f}" for x in row) + "\n")
        f.write("trim_levels_mv    50 200 370\n")
        f.write("trim_step_mv      " + " ".join(f"{x:g}" for x in c["trim_step"]) + "\n")
        f.write("trim_span_mv      " + " ".join(f"{x:g}" for x in c["span"]) + "\n")
        f.write(f"clk_q_ps          {c['clk_q']:g}\n")
        f.write(f"handoff_ps        {c['handoff']:g}\n")
        f.write("tap_mv            " + " ".join(f"{x:.3f}" for x in taps) + "\n")
        f.write("noise_mv_rms      1.0\n")
        f.write("rj_ps_rms         0.3\n")
        f.write("supply_mv_pp      8\n")
        for name, value in duty_figures(corner, PHASE_ERRORS).items():
            f.write(f"{name + ' ':18s}{value:g}\n")


def duty_figures(corner, phase_errors):
    """The assumed duty figures of a corner, with the duty error of its own phase errors."""
    return {"duty_ps_per_code": DUTY_PS_PER_CODE[corner],
            "duty_error_ps": round(phase_errors[1] - phase_errors[0], 6),
            "duty_detector_offset_ps": DUTY_DETECTOR_OFFSET_PS}


def duty_into(path, command):
    """Writes the assumed duty figures into a figures file of the model bench, after its own."""
    lines = Path(path).read_text().splitlines()
    kept = [line for line in lines if not line.startswith("# Duty figures")
            and not (line.split() and line.split()[0] in DUTY_FIGURES)]
    corner = phase = None
    for line in kept:
        words = line.split("#", 1)[0].split()
        if words and words[0] == "corner":
            corner = words[1]
        elif words and words[0] == "phase_error_ps":
            phase = [float(v) for v in words[1:]]
    if corner not in DUTY_PS_PER_CODE or phase is None or len(phase) != 4:
        raise ValueError(f"{path}: no known corner or no four phase errors")
    header = [i for i, line in enumerate(kept) if line.startswith("#")]
    at = header[-1] + 1 if header and header[-1] == len(header) - 1 else 0
    note = f"# Duty figures assumed by {command}, until the model bench measures them."
    kept.insert(at, note)
    for name, value in duty_figures(corner, phase).items():
        kept.append(f"{name + ' ':<22}{value:g}")
    Path(path).write_text("\n".join(kept) + "\n")


# ---- figures files of the logic cases: name, corner and changes to the datasheet corner
CASE_FIGURES = [
    ("datasheet_tt", "tt", {}),
    ("datasheet_ss", "ss", {}),
    ("datasheet_ff", "ff", {}),
    ("twolobe_ss", "ss", {"pre": 8.0}),
    ("lumpy_tt", "tt", {"cursors": [201.0, 69.0, 24.0, 4.0, 4.0, 3.0, 2.0]}),
    ("clamphigh_ff", "ff", {"cursors": [262.0, 68.0, 22.0, 3.0, 1.5, 0.5, 0.0], "pre": 6.0, "bus_zero": 3.0}),
    ("clamplow_tt", "tt", {"cursors": [200.0, 28.0, 14.0, 3.0, 1.5, 0.5, 0.0], "pre": 3.0, "bus_zero": 1.0}),
    ("bottomedge_tt", "tt", {"bus_zero": 12.0}),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="where the figures files go")
    parser.add_argument("--duty-into", nargs="+", metavar="FILE",
                        help="write the assumed duty figures into these figures files")
    args = parser.parse_args(argv)
    if args.duty_into:
        for path in args.duty_into:
            duty_into(path, "python3 model/synth_figures.py --duty-into " + path)
        return 0
    if not args.folder:
        parser.error("a folder or --duty-into is needed")
    command = "python3 model/synth_figures.py " + " ".join(argv if argv is not None else sys.argv[1:])
    for name, corner, changes in CASE_FIGURES:
        origin = f"Generated by model/synth_figures.py from the datasheet's {corner} cursors"
        if changes:
            origin += " with " + ", ".join(f"{key} {value}" for key, value in changes.items())
        write(f"{args.folder}/{name}.fig", corner, comment=(origin + ", not from a simulation.", command),
              **changes)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# duty.py   duty loop bench over fixed mismatch seeds
# -----------------------------------------------------------------------------
"""Runs the nominal clock path's duty-code law, each seed's detector decision
points and the seeded clock paths at code 32, picks each seed's code by the
training logic's duty step, and runs the seeds again at their codes."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import spicerun as sr          # noqa: E402

LAW_DECK = ROOT / "bench" / "duty_law.sp"
PATH_DECK = ROOT / "bench" / "duty_path.sp"
DETECTOR_DECK = ROOT / "bench" / "duty_detector.sp"
SEEDS = tuple(range(1, 9))
START_CODE = 32
LOW_CODE, HIGH_CODE = 0, 63
CARRY_PULSES = 7


class DutyError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# duty step of the training logic
# -----------------------------------------------------------------------------

def flip_code(rise, chop, start, low=LOW_CODE, high=HIGH_CODE):
    """Steps from start, one code at a time in the direction that the chop's
    decision asks, until the decision changes; returns that code, or None at a
    range end without a change."""
    first = rise(chop, start)
    code = start
    while True:
        code += 1 if first else -1
        if code < low or code > high:
            return None
        if rise(chop, code) != first:
            return code


def pick_code(rise, start=START_CODE, low=LOW_CODE, high=HIGH_CODE):
    """The duty step: c0 where the chop-0 decision flips from start, c1 where
    the chop-1 decision flips from c0, each flip taken midway between its last
    two codes, and the code nearest the mean of the two, half rounded up, as
    the logic keeps it in half codes. rise(chop, code) is (dec XOR chop).
    Returns (code, c0, c1, status), status 1 when a search ran into a range
    end, with the code left at that end."""
    c0 = flip_code(rise, 0, start, low, high)
    if c0 is None:
        end = high if rise(0, start) else low
        return end, None, None, 1
    c1 = flip_code(rise, 1, c0, low, high)
    if c1 is None:
        end = high if rise(1, c0) else low
        return end, c0, None, 1

    def half_codes(chop, code, begin):
        # a walk up flips between code - 1 and code, a walk down between code and code + 1
        return 2 * code - 1 if rise(chop, begin) else 2 * code + 1
    return (half_codes(0, c0, start) + half_codes(1, c1, c0) + 2) // 4, c0, c1, 0


# -----------------------------------------------------------------------------
# figures of the decks
# -----------------------------------------------------------------------------

def law_points(figures):
    """{code: p0 to p90 in ps} of the nominal copy's law deck."""
    points = {}
    for name, value in figures.items():
        m = re.fullmatch(r"law(\d+)_ps", name)
        if m:
            points[int(m.group(1))] = value
    for needed in (LOW_CODE, START_CODE - 1, START_CODE, START_CODE + 1, HIGH_CODE):
        if needed not in points:
            raise DutyError(f"the law deck gave no p0 to p90 at code {needed}")
    return dict(sorted(points.items()))


def law_at(points, code):
    """p0 to p90 at code, linear between the law's points."""
    codes = list(points)
    if not codes[0] <= code <= codes[-1]:
        raise DutyError(f"code {code} lies outside the law's {codes[0]} to {codes[-1]}")
    for a, b in zip(codes, codes[1:]):
        if a <= code <= b:
            return points[a] + (points[b] - points[a]) * (code - a) / (b - a)
    return points[codes[-1]]


def law_figures(points):
    values = list(points.values())
    rising = all(b > a for a, b in zip(values, values[1:]))
    return {
        "duty_ps_per_code": (points[START_CODE + 1] - points[START_CODE - 1]) / 2,
        "duty_range_low_ps": points[LOW_CODE] - points[START_CODE],
        "duty_range_high_ps": points[HIGH_CODE] - points[START_CODE],
        "duty_law_monotonic": 1.0 if rising else 0.0,
    }


def carry_figures(figures, points):
    """Shortest ck8 high and low times after the 31 to 32 step against the
    shorter settled one of the two codes."""
    highs = [figures.get(f"carry_high{n}_ps") for n in range(1, CARRY_PULSES + 1)]
    lows = [figures.get(f"carry_low{n}_ps") for n in range(1, CARRY_PULSES + 1)]
    if any(v is None for v in highs + lows):
        raise DutyError("the law deck gave no ck8 pulses after the 31 to 32 step")
    period = highs[-1] + lows[-1]
    settled_high = min(points[START_CODE - 1], points[START_CODE])
    settled_low = period - max(points[START_CODE - 1], points[START_CODE])
    return {"carry_high_min_ps": min(highs), "carry_low_min_ps": min(lows),
            "carry_shortening_ps": max(settled_high - min(highs), settled_low - min(lows))}


def detector_offsets(figures):
    """Per copy (0 nominal, seeds), the detector's decision point less one UI,
    in ps of p0 to p90, at chop 0 and chop 1: where the preamplifier's
    difference crosses zero between the deck's two static points."""
    step = figures.get("detector_step_ps")
    if step is None or not step > 0:
        raise DutyError("the detector deck gave no step of its static points")
    errors = {}
    for copy in (0,) + SEEDS:
        pair = []
        for chop in (0, 1):
            names = [f"copy{10 * copy + chop}_{side}_pre_mv" for side in ("lo", "hi")]
            missing = [n for n in names if n not in figures]
            if missing:
                raise DutyError(f"the detector deck gave no {missing[0]}")
            low, high = (figures[n] for n in names)
            if low * high > 0 or low == high:
                raise DutyError(f"copy {10 * copy + chop}: the detector does not flip within"
                                f" +-{step:g} ps ({low:g} and {high:g} mV)")
            pair.append(-step + 2 * step * low / (low - high))
        errors[copy] = tuple(pair)
    return errors


def path_figures(figures, copies):
    out = {}
    for c in copies:
        try:
            out[c] = {k: figures[f"copy{c}_{k}_ps"] for k in ("q", "ova", "ovb")}
        except KeyError as err:
            raise DutyError(f"the path deck gave no {err.args[0]}") from None
    return out


def decision(path32, points, errors):
    """rise(chop, code) of one copy: (dec XOR chop) = 1 when the detector sees
    p0 to p90 short. The overlap difference ovb - ova grows by twice the law."""
    base = path32["ovb"] - path32["ova"] - 2 * law_at(points, START_CODE)

    def rise(chop, code):
        return (base + 2 * law_at(points, code)) / 2 < errors[chop]
    return rise


# -----------------------------------------------------------------------------
# runs
# -----------------------------------------------------------------------------

def with_codes(text, codes):
    line = " ".join(f"code{c}={codes.get(c, START_CODE)}" for c in (0,) + SEEDS)
    new, count = re.subn(r"^\.param code0=.*$", f".param {line}", text, flags=re.MULTILINE)
    if count != 1:
        raise DutyError("the path deck has no .param line of the copies' codes")
    return new


def run(deck_text, name, rundir, header, netlist):
    folder = Path(rundir) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    run_path = folder / "run.sp"
    sr.compose(deck, header, netlist, out=run_path)
    log, cpu = sr.ngspice(run_path, folder)
    return sr.parse_figures(log), cpu


def check_decks(netlist):
    sys.path.insert(0, str(ROOT / "scripts"))
    import model
    text = Path(netlist).read_text()
    try:
        model.check_mismatch_deck(PATH_DECK.read_text(), text, "duty_copy")
        # the detector deck sets its draws again after each reset
        head, *passes = DETECTOR_DECK.read_text().split("\nreset\n")
        if not passes:
            raise DutyError("the detector deck holds no pass")
        for part in passes:
            model.check_mismatch_deck(head + "\n" + part, text, "duty_detector")
    except model.BenchError as err:
        raise DutyError(f"{err} (run bench/gen_duty.py)") from None


def bench(rundir, header, netlist):
    check_decks(netlist)
    cpu = {}

    law, cpu["law"] = run(LAW_DECK.read_text(), "law", rundir, header, netlist)
    points = law_points(law)
    offsets, cpu["detector"] = run(DETECTOR_DECK.read_text(), "detector", rundir, header, netlist)
    errors = detector_offsets(offsets)
    copies = (0,) + SEEDS
    start, cpu["path32"] = run(with_codes(PATH_DECK.read_text(), {}), "path32", rundir,
                               header, netlist)
    at_start = path_figures(start, copies)

    picks = {c: pick_code(decision(at_start[c], points, errors[c])) for c in copies}
    codes = {c: pick[0] for c, pick in picks.items()}
    final, cpu["path"] = run(with_codes(PATH_DECK.read_text(), codes), "path", rundir,
                             header, netlist)
    at_codes = path_figures(final, copies)

    figures = dict(law_figures(points))
    figures.update(carry_figures(law, points))
    for code, value in points.items():
        figures[f"law_code{code}_ps"] = value
    seeds = [at_codes[c]["q"] for c in SEEDS]
    figures["p0_p90_min_ps"] = min(seeds)
    figures["p0_p90_max_ps"] = max(seeds)
    figures["p0_p90_code32_min_ps"] = min(at_start[c]["q"] for c in SEEDS)
    figures["p0_p90_code32_max_ps"] = max(at_start[c]["q"] for c in SEEDS)
    figures["nominal_p0_p90_ps"] = at_codes[0]["q"]
    figures["range_end_seeds"] = float(sum(picks[c][3] for c in SEEDS))
    residuals = [(errors[c][0] + errors[c][1]) / 2 for c in SEEDS]
    figures["detector_offset_max_ps"] = max(abs(e) for c in SEEDS for e in errors[c])
    figures["detector_residual_max_ps"] = max(abs(r) for r in residuals)
    details = []
    for c in copies:
        code, c0, c1, status = picks[c]
        details.append(f"copy {c}: q at 32 {at_start[c]['q']:.2f} ps, detector {errors[c][0]:+.2f}"
                       f" / {errors[c][1]:+.2f} ps, c0 {c0} c1 {c1} code {code}"
                       f"{' (range end)' if status else ''}, q {at_codes[c]['q']:.2f} ps")
    return figures, cpu, details


def main(argv=None):
    parser = argparse.ArgumentParser(description="duty loop bench over mismatch seeds")
    parser.add_argument("corner", nargs="?", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("overrides", nargs="*", help="name=value")
    parser.add_argument("--rundir")
    args = parser.parse_args(argv)
    overrides = dict(item.split("=", 1) for item in args.overrides)
    tag = args.corner + "".join(f"-{k}{v}" for k, v in overrides.items())
    rundir = Path(args.rundir or os.environ.get("SIGNOFF_DIR")
                  or ROOT / "build/run/duty" / tag).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        header = rundir / "header.spice"
        netlist = rundir / "cells.spice"
        sr.write_header(header, args.corner, overrides)
        sr.write_netlist(netlist)
    try:
        figures, cpu, details = bench(rundir, header, netlist)
    except (DutyError, sr.SimError, subprocess.TimeoutExpired) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for line in details:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in cpu.items():
        print(f"cpu_s_{name} = {seconds:.6g}")
    print(f"cpu_s_total = {sr.process_cpu():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

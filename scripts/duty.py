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

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure as m            # noqa: E402
import spicerun as sr          # noqa: E402

LAW_DECK = ROOT / "bench" / "duty_law.sp"
PATH_DECK = ROOT / "bench" / "duty_path.sp"
DETECTOR_DECK = ROOT / "bench" / "duty_detector.sp"
SEEDS = tuple(range(1, 9))
START_CODE = 32
LOW_CODE, HIGH_CODE = 0, 63
CARRY_PULSES = 7
LAW_CODES = (0, 16, 31, 32, 33, 48, 63)
LAW_TMEAS, LAW_TSTOP = 0.95e-9, 1.5e-9
CARRY_TMEAS, CARRY_TSTOP = 0.8e-9, 2e-9
PATH_TMEAS, PATH_TSTOP = 0.95e-9, 1.5e-9


class DutyError(RuntimeError):
    pass


class NoClock(Exception):
    """A decision asked at a code where the nominal path passes no clock."""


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

def checked_waves(waves, names, tstop):
    """The time and the named vectors of a run, each present and finite, the
    run complete to tstop."""
    try:
        time = m.trace(waves, "time")
        vectors = {name: m.trace(waves, name) for name in names}
    except m.MeasureError as err:
        raise DutyError(str(err)) from None
    for name, value in [("time", time)] + list(vectors.items()):
        if value.size < 2 or value.shape != time.shape or not np.all(np.isfinite(value)):
            raise DutyError(f"the waves hold a garbled {name}")
    if np.any(np.diff(time) <= 0) or time[-1] < tstop * (1 - 1e-6):
        raise DutyError(f"the run ends at {time[-1] * 1e9:.4g} ns, before {tstop * 1e9:.4g} ns")
    return time, vectors


def first_edges(time, value, level, after, count):
    """The first count rising and falling crossings after a time, or None when
    the node passes fewer."""
    rises = m.crossings(time, value, level, rising=True, after=after)
    falls = m.crossings(time, value, level, rising=False, after=after)
    if rises.size < count or falls.size < count:
        return None
    return rises[:count], falls[:count]


def spacing_ps(late, early, period):
    """Mean of late less early over pairs, each wrapped into one period, in ps."""
    gaps = [(a - b) % period for a, b in zip(late, early)]
    return 1e12 * sum(gaps) / len(gaps)


def law_value(waves, period, tmeas=LAW_TMEAS, tstop=LAW_TSTOP):
    """p0 to p90 of one law run over two cycles after tmeas, or None when p0 or
    p90 stops."""
    time, v = checked_waves(waves, ("v(vdd)", "v(p0)", "v(p90)"), tstop)
    level = v["v(vdd)"][0] / 2
    p0 = first_edges(time, v["v(p0)"], level, tmeas, 2)
    p90 = first_edges(time, v["v(p90)"], level, tmeas, 2)
    if p0 is None or p90 is None:
        return None
    return spacing_ps(p90[0], p0[0], period)


def law_points(values):
    """{code: p0 to p90 in ps} of the nominal copy over the span of the law's
    codes around START_CODE that pass a clock, and the codes that pass none.
    values is {code: p0 to p90 or None}."""
    for needed in (LOW_CODE, START_CODE - 1, START_CODE, START_CODE + 1, HIGH_CODE):
        if needed not in values:
            raise DutyError(f"the law deck gave no p0 to p90 at code {needed}")
    stopped = sorted(code for code, value in values.items() if value is None)
    for needed in (START_CODE - 1, START_CODE, START_CODE + 1):
        if needed in stopped:
            raise DutyError(f"the nominal path passes no clock at code {needed}")
    codes = sorted(values)
    middle = codes.index(START_CODE)
    low = high = middle
    while low > 0 and values[codes[low - 1]] is not None:
        low -= 1
    while high < len(codes) - 1 and values[codes[high + 1]] is not None:
        high += 1
    return {code: values[code] for code in codes[low:high + 1]}, stopped


def law_at(points, code):
    """p0 to p90 at code, linear between the law's points; NoClock outside
    the span that passes a clock."""
    codes = list(points)
    if not codes[0] <= code <= codes[-1]:
        if LOW_CODE <= code <= HIGH_CODE:
            raise NoClock(code)
        raise DutyError(f"code {code} lies outside the law's {codes[0]} to {codes[-1]}")
    for a, b in zip(codes, codes[1:]):
        if a <= code <= b:
            return points[a] + (points[b] - points[a]) * (code - a) / (b - a)
    return points[codes[-1]]


def law_figures(points, stopped=()):
    codes = list(points)
    values = list(points.values())
    rising = all(b > a for a, b in zip(values, values[1:]))
    return {
        "duty_ps_per_code": (points[START_CODE + 1] - points[START_CODE - 1]) / 2,
        "duty_code_clock_low": float(codes[0]),
        "duty_code_clock_high": float(codes[-1]),
        "duty_range_low_ps": points[codes[0]] - points[START_CODE],
        "duty_range_high_ps": points[codes[-1]] - points[START_CODE],
        "duty_law_monotonic": 1.0 if rising else 0.0,
        "duty_law_stopped_codes": float(len(stopped)),
    }


def carry_pulses(waves, period, tmeas=CARRY_TMEAS, tstop=CARRY_TSTOP):
    """ck8 high and low times after the code step: high n runs from rise n to
    fall n after tmeas, low n from fall n to rise n + 1."""
    time, v = checked_waves(waves, ("v(vdd)", "v(ck8)"), tstop)
    edges = first_edges(time, v["v(ck8)"], v["v(vdd)"][0] / 2, tmeas, CARRY_PULSES + 1)
    if edges is None:
        raise DutyError("the nominal path passes no clock after the 31 to 32 step")
    rises, falls = edges
    highs = [spacing_ps([f], [r], period) for r, f in zip(rises, falls)][:CARRY_PULSES]
    lows = [spacing_ps([r], [f], period) for f, r in zip(falls, rises[1:])]
    return highs, lows


def carry_figures(highs, lows, points):
    """Shortest ck8 high and low times after the 31 to 32 step against the
    shorter settled one of the two codes."""
    if len(highs) != CARRY_PULSES or len(lows) != CARRY_PULSES:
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


def path_figures(waves, copies, period, tmeas=PATH_TMEAS, tstop=PATH_TSTOP):
    """Per copy over two cycles after tmeas: p0 to p90 (q), and the p0-p90 and
    p90-p180 overlaps (ova, ovb), or None for a copy whose phases stop."""
    names = ["v(vdd)"] + [f"v(x{c}.{node})" for c in copies for node in ("p0", "p90", "p180")]
    time, v = checked_waves(waves, names, tstop)
    level = v["v(vdd)"][0] / 2
    out = {}
    for c in copies:
        edges = [first_edges(time, v[f"v(x{c}.{node})"], level, tmeas, 2)
                 for node in ("p0", "p90", "p180")]
        if any(e is None for e in edges):
            out[c] = None
            continue
        (r0, f0), (r90, f90), (r180, _) = edges
        out[c] = {"q": spacing_ps(r90, r0, period), "ova": spacing_ps(f0, r90, period),
                  "ovb": spacing_ps(f90, r180, period)}
    return out


def decision(path32, points, errors):
    """rise(chop, code) of one copy: (dec XOR chop) = 1 when the detector sees
    p0 to p90 short. The overlap difference ovb - ova grows by twice the law.
    It raises NoClock at a code where the nominal path passes no clock."""
    base = path32["ovb"] - path32["ova"] - 2 * law_at(points, START_CODE)

    def rise(chop, code):
        return (base + 2 * law_at(points, code)) / 2 < errors[chop]
    return rise


def seed_code(path32, points, errors):
    """The duty step's (code, c0, c1, status) of one copy, or None when its
    path passes no clock at code 32 or its search reaches a code where the
    nominal path passes none."""
    if path32 is None:
        return None
    try:
        return pick_code(decision(path32, points, errors))
    except NoClock:
        return None


def seed_figures(at_start, at_codes, picks):
    """p0 to p90 over the seeds after the duty step. A seed that passes no
    clock at its code, or whose code the step cannot find, is lost, and the
    shortest p0 to p90 is then 0."""
    lost = [c for c in SEEDS if picks[c] is None or at_codes[c] is None]
    kept = [at_codes[c]["q"] for c in SEEDS if c not in lost]
    start = [at_start[c]["q"] for c in SEEDS if at_start[c] is not None]
    figures = {"duty_lost_seeds": float(len(lost)),
               "p0_p90_min_ps": 0.0 if lost else min(kept)}
    if kept:
        figures["p0_p90_max_ps"] = max(kept)
        figures["p0_p90_kept_min_ps"] = min(kept)
    if start:
        figures["p0_p90_code32_min_ps"] = min(start)
        figures["p0_p90_code32_max_ps"] = max(start)
    figures["range_end_seeds"] = float(sum(picks[c][3] for c in SEEDS if picks[c] is not None))
    return figures, lost


# -----------------------------------------------------------------------------
# runs
# -----------------------------------------------------------------------------

def with_codes(text, codes):
    line = " ".join(f"code{c}={codes.get(c, START_CODE)}" for c in (0,) + SEEDS)
    new, count = re.subn(r"^\.param code0=.*$", f".param {line}", text, flags=re.MULTILINE)
    if count != 1:
        raise DutyError("the path deck has no .param line of the copies' codes")
    return new


def run(deck_text, name, rundir, header, netlist, raws):
    """Runs a deck in its own folder; returns the waves of each raw file it
    writes and the CPU seconds. A raw of None is the run's own."""
    folder = Path(rundir) / name
    folder.mkdir(parents=True, exist_ok=True)
    for raw in raws:
        target = folder / (raw or f"{name}.raw")
        if target.exists():
            target.unlink()
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    run_path = folder / "run.sp"
    sr.compose(deck, header, netlist, out=run_path)
    log, cpu = sr.ngspice(run_path, folder, raw=folder / f"{name}.raw" if None in raws else None)
    waves = {}
    for raw in raws:
        try:
            waves[raw] = m.read_raw(folder / (raw or f"{name}.raw"))
        except m.MeasureError as err:
            raise DutyError(str(err)) from None
    return waves, log, cpu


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
    params = sr.read_params(header)
    if "gbps" not in params:
        raise DutyError(f"{header} sets no gbps")
    period = 4e-9 / params["gbps"]
    cpu = {}

    raws = [f"law{code}.raw" for code in LAW_CODES] + ["carry.raw"]
    law, _, cpu["law"] = run(LAW_DECK.read_text(), "law", rundir, header, netlist, raws)
    points, stopped = law_points({code: law_value(law[f"law{code}.raw"], period)
                                  for code in LAW_CODES})
    highs, lows = carry_pulses(law["carry.raw"], period / 2)
    _, log, cpu["detector"] = run(DETECTOR_DECK.read_text(), "detector", rundir, header,
                                  netlist, [])
    errors = detector_offsets(sr.parse_figures(log))
    copies = (0,) + SEEDS
    start, _, cpu["path32"] = run(with_codes(PATH_DECK.read_text(), {}), "path32", rundir,
                                  header, netlist, [None])
    at_start = path_figures(start[None], copies, period)
    if at_start[0] is None:
        raise DutyError("the nominal copy of the path deck passes no clock at code 32")

    picks = {c: seed_code(at_start[c], points, errors[c]) for c in copies}
    if picks[0] is None:
        raise DutyError("the duty step finds no code of the nominal copy")
    codes = {c: pick[0] for c, pick in picks.items() if pick is not None}
    final, _, cpu["path"] = run(with_codes(PATH_DECK.read_text(), codes), "path", rundir,
                                header, netlist, [None])
    at_codes = path_figures(final[None], copies, period)
    if at_codes[0] is None:
        raise DutyError(f"the nominal copy passes no clock at its code {codes[0]}")

    figures = dict(law_figures(points, stopped))
    figures.update(carry_figures(highs, lows, points))
    for code, value in points.items():
        figures[f"law_code{code}_ps"] = value
    seeds, lost = seed_figures(at_start, at_codes, picks)
    figures.update(seeds)
    figures["nominal_p0_p90_ps"] = at_codes[0]["q"]
    residuals = [(errors[c][0] + errors[c][1]) / 2 for c in SEEDS]
    figures["detector_offset_max_ps"] = max(abs(e) for c in SEEDS for e in errors[c])
    figures["detector_residual_max_ps"] = max(abs(r) for r in residuals)

    details = [f"law: the nominal path passes no clock at code {code}" for code in stopped]
    details.append(f"law: codes {int(figures['duty_code_clock_low'])} to"
                   f" {int(figures['duty_code_clock_high'])} pass a clock, a range of"
                   f" {figures['duty_range_low_ps']:+.2f} to {figures['duty_range_high_ps']:+.2f} ps")
    for c in copies:
        head = f"copy {c}: detector {errors[c][0]:+.2f} / {errors[c][1]:+.2f} ps"
        if at_start[c] is None:
            details.append(f"{head}, no clock at code 32, lost")
            continue
        head = f"copy {c}: q at 32 {at_start[c]['q']:.2f} ps, " + head[len(f"copy {c}: "):]
        if picks[c] is None:
            details.append(f"{head}, the search reaches a code that passes no clock, lost")
            continue
        code, c0, c1, status = picks[c]
        tail = ("no clock, lost" if at_codes[c] is None else f"q {at_codes[c]['q']:.2f} ps")
        details.append(f"{head}, c0 {c0} c1 {c1} code {code}"
                       f"{' (range end)' if status else ''}, {tail}")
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
    header, netlist = sr.corner_files(rundir, args.corner, overrides)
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

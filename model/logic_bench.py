#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# logic_bench.py   training logic closed around the link model
# -----------------------------------------------------------------------------
"""Run every case in tests/cases/logic through the model and check its expectations.

A case file holds `name value` lines: `figures` (files in the case folder, the
first that exists is used), `set` (a figure override), `apb_write ADDRESS VALUE`,
`apb_write_at US ADDRESS VALUE` (a write that many microseconds after reset),
`option` (model options), `max_us`, `calibration_failure yes`,
`expect NAME OP NUMBER` and `expect_either NAME OP NUMBER NAME OP NUMBER`,
which is met when either of its two holds. `listed_miss REASON` marks a case
whose expectations are known to miss: it is run and printed as LISTED with its
reason, and counted apart from the failures; a listed case whose model exits
non-zero is still a failure.

A case runs at noise seed 1 unless it holds `seeds FIRST LAST`: it then runs
at every seed of that range, each run is judged on every expectation, and a
miss names its seed. The bench prints threshold_error_worst_mv, the worst
threshold error over every run of the cases that hold seeds, and leaves it out
when one of those runs printed none.
"""

import argparse
import operator
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
OPERATORS = {"==": operator.eq, "!=": operator.ne, "<=": operator.le, ">=": operator.ge,
             "<": operator.lt, ">": operator.gt}


class CaseError(ValueError):
    pass


# -----------------------------------------------------------------------------
# case files and model output
# -----------------------------------------------------------------------------

def read_case(path):
    case = {"name": path.stem, "figures": None, "set": [], "apb": [], "apb_at": [], "options": [], "max_us": 300.0,
            "calibration_failure": False, "expect": [], "note": "", "listed": "", "seeds": [1], "seeded": False}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            if raw.startswith("#") and not case["note"]:
                case["note"] = raw.lstrip("# ").strip()
            continue
        key, values = line[0], line[1:]
        where = f"{path.name}:{number}"
        if not values:
            raise CaseError(f"{where}: {key} has no value")
        if key == "figures":
            found = [path.parent / name for name in values if (path.parent / name).is_file()]
            if not found:
                raise CaseError(f"{where}: none of {' '.join(values)} exists")
            case["figures"] = found[0]
        elif key == "set":
            case["set"].append(" ".join(values))
        elif key == "apb_write":
            if len(values) != 2:
                raise CaseError(f"{where}: apb_write takes an address and a value")
            case["apb"].append((int(values[0], 0), int(values[1], 0)))
        elif key == "apb_write_at":
            if len(values) != 3:
                raise CaseError(f"{where}: apb_write_at takes a time in us, an address and a value")
            case["apb_at"].append((float(values[0]), int(values[1], 0), int(values[2], 0)))
        elif key == "option":
            case["options"].extend(values)
        elif key == "seeds":
            if len(values) != 2 or not all(v.isdigit() for v in values) \
                    or not 1 <= int(values[0]) <= int(values[1]):
                raise CaseError(f"{where}: seeds takes a first and a last seed, 1 <= FIRST <= LAST")
            case["seeds"] = list(range(int(values[0]), int(values[1]) + 1))
            case["seeded"] = True
        elif key == "max_us":
            case["max_us"] = float(values[0])
        elif key == "listed_miss":
            case["listed"] = " ".join(values)
        elif key == "calibration_failure":
            case["calibration_failure"] = values[0] == "yes"
        elif key == "expect":
            if len(values) != 3 or values[1] not in OPERATORS:
                raise CaseError(f"{where}: expect takes NAME OP NUMBER")
            case["expect"].append(((values[0], values[1], float(values[2])),))
        elif key == "expect_either":
            if len(values) != 6 or values[1] not in OPERATORS or values[4] not in OPERATORS:
                raise CaseError(f"{where}: expect_either takes NAME OP NUMBER NAME OP NUMBER")
            case["expect"].append(((values[0], values[1], float(values[2])),
                                   (values[3], values[4], float(values[5]))))
        else:
            raise CaseError(f"{where}: unknown key {key}")
    if case["figures"] is None:
        raise CaseError(f"{path.name}: no figures file")
    if not case["expect"]:
        raise CaseError(f"{path.name}: no expectations")
    return case


def parse_output(text):
    figures = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        name, value = line.split(" = ", 1)
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            continue
    return figures


# A model that exits non-zero is one miss, and its expectations are not judged,
# so that the text of an unmet expectation comes only from a model that ran.
def judge(case, figures, returncode):
    if returncode != 0:
        return [f"model exited with {returncode}"]
    misses = []
    for choices in case["expect"]:
        unmet = []
        for name, op, want in choices:
            if name not in figures:
                unmet.append(f"{name} not printed")
            elif not OPERATORS[op](figures[name], want):
                unmet.append(f"{name} is {figures[name]:g}, wants {op} {want:g}")
        if len(unmet) == len(choices):
            misses.append(" or ".join(unmet))
    return misses


# -----------------------------------------------------------------------------
# running
# -----------------------------------------------------------------------------

def run_seed(model, case, seed, folder):
    """One model run of a case at one noise seed: its figures and exit code."""
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(model), "train", "--figures", str(case["figures"]), "--seed", str(seed),
               "--max-us", f"{case['max_us']:g}", "--trace", str(folder / "trace.csv"), "--no-margin"]
    if case["set"]:
        overlay = folder / "overrides.fig"
        overlay.write_text("".join(line + "\n" for line in case["set"]))
        command += ["--figures", str(overlay)]
    for address, value in case["apb"]:
        command += ["--apb-write", f"{address:#x}={value:#x}"]
    for us, address, value in case["apb_at"]:
        command += ["--apb-write-at", f"{us:g}:{address:#x}={value:#x}"]
    command += case["options"]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "stdout").write_text(result.stdout)
    (folder / "stderr").write_text(result.stderr)
    return parse_output(result.stdout), result.returncode


def seed_folder(work, case, seed):
    return work / case["name"] / (f"seed{seed}" if case["seeded"] else "")


def gather(case, runs):
    """A case's misses and figures from its runs, (seed, figures, exit code)
    each. A seeded case's misses name their seed, its cpu_s is the sum over
    its runs and is left out when one of them crashed, and its
    threshold_error_mv is the worst of its runs, left out when one printed
    none."""
    if not case["seeded"]:
        _, figures, returncode = runs[0]
        return case, judge(case, figures, returncode), figures
    misses, cpu, errors = [], [], []
    for seed, figures, returncode in runs:
        misses += [f"seed {seed}: {m}" for m in judge(case, figures, returncode)]
        ran = figures if returncode == 0 else {}
        cpu.append(ran.get("cpu_s"))
        errors.append(ran.get("threshold_error_mv"))
    combined = {}
    if None not in cpu:
        combined["cpu_s"] = sum(cpu)
    if None not in errors:
        combined["threshold_error_mv"] = max(errors)
    return case, misses, combined


def worst_threshold(results):
    """Worst threshold error over the seeded cases, or None when none ran or
    one of them has no threshold error."""
    seeded = [figures for case, _, figures in results if case["seeded"]]
    if not seeded or any("threshold_error_mv" not in f for f in seeded):
        return None
    return max(f["threshold_error_mv"] for f in seeded)


def tally(results):
    """Lines to print and the counts of failures, listed misses and flagged
    calibration failures."""
    lines = []
    failures = listed = flagged = 0
    for case, misses, figures in results:
        # Case lines carry no "name = number", so that only the figures below are read.
        cpu = figures.get("cpu_s", float("nan"))
        crashed = "cpu_s" not in figures or any("model exited" in m for m in misses)
        if misses and case["listed"] and not crashed:
            listed += 1
            lines.append(f"LISTED {case['name']:22s} {cpu:6.1f} CPU s  " + "; ".join(misses)
                         + f"  ({case['listed']})")
        elif misses:
            failures += 1
            lines.append(f"MISS {case['name']:24s} {cpu:6.1f} CPU s  " + "; ".join(misses))
        else:
            note = "  (listed miss, met in this run)" if case["listed"] else ""
            lines.append(f"pass {case['name']:24s} {cpu:6.1f} CPU s{note}")
            flagged += case["calibration_failure"]
    return lines, failures, listed, flagged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, type=Path)
    parser.add_argument("--work", required=True, type=Path)
    parser.add_argument("--cases", type=Path, default=CASES)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="*", help="case names to run")
    parser.add_argument("--strict", action="store_true",
                        help="exit 1 when any case misses, for a fault run on cases that pass")
    args = parser.parse_args(argv)

    if not args.model.is_file() or not os.access(args.model, os.X_OK):
        print(f"logic bench: no model binary at {args.model}", file=sys.stderr)
        return 1
    try:
        paths = sorted(args.cases.glob("*.case"))
        if args.only:
            paths = [p for p in paths if p.stem in args.only]
        cases = [read_case(p) for p in paths]
    except (CaseError, OSError, ValueError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    if not cases:
        print(f"logic bench: no cases in {args.cases}", file=sys.stderr)
        return 1

    args.work.mkdir(parents=True, exist_ok=True)
    tasks = [(case, seed) for case in cases for seed in case["seeds"]]
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        done = list(pool.map(lambda t: run_seed(args.model, t[0], t[1], seed_folder(args.work, *t)), tasks))
    results = [gather(case, [(seed, *run) for (c, seed), run in zip(tasks, done) if c is case]) for case in cases]

    lines, failures, listed, flagged = tally(results)
    for line in lines:
        print(line)
    print(f"failures = {failures}")
    print(f"listed_misses = {listed}")
    print(f"cases = {len(cases)}")
    print(f"calibration_failures_flagged = {flagged}")
    worst = worst_threshold(results)
    if worst is not None:
        print(f"threshold_error_worst_mv = {worst:g}")
    elif any(case["seeded"] for case in cases):
        print("logic bench: a seeded run printed no threshold error", file=sys.stderr)
    print(f"seeded_runs = {sum(len(case['seeds']) for case in cases if case['seeded'])}")
    if args.strict and failures:
        print(f"logic bench: {failures} of {len(cases)} cases missed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# -----------------------------------------------------------------------------
# spicerun.py   corner headers and batch ngspice runs of bench decks
# -----------------------------------------------------------------------------
"""Runs a plain bench deck at a corner and returns the figures it prints.

Under signoff the header and the cell netlist come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Outside it they are written here from the corner table, which
holds the same values as the locked corners.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"

# corner table, as locked
CORNERS = {
    "tt": dict(model="TT", vdd=0.70, temp=25, rscale=1.0, cscale=1.0),
    "ss": dict(model="SS", vdd=0.665, temp=100, rscale=0.85, cscale=1.15),
    "ff": dict(model="FF", vdd=0.735, temp=0, rscale=1.15, cscale=0.85),
}
DEFAULT_PARAMS = dict(wire_scale=1.0, gbps=16)

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)((\s+\w+=\s*\S+)*)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FATAL = re.compile(r"(^Error|error:|Simulation interrupted|Timestep too small|"
                   r"doAnalyses: |no such vector|could not find|unknown subckt|"
                   r"singular matrix|aborted)", re.IGNORECASE | re.MULTILINE)


class SimError(RuntimeError):
    pass


def corner_values(corner, overrides=None):
    """Corner values with overrides (crossed corners take process from corner)."""
    if corner not in CORNERS:
        raise SimError(f"unknown corner {corner!r}")
    values = dict(CORNERS[corner])
    values.update(DEFAULT_PARAMS)
    for key, value in (overrides or {}).items():
        if key == "model":
            values[key] = str(value).upper()
        else:
            values[key] = float(value)
    return values


def write_header(path, corner, overrides=None):
    v = corner_values(corner, overrides)
    text = [f"* {corner}",
            f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{v['model']}.pm",
            ".option seed=1",
            f".temp {v['temp']:g}"]
    for name in ("vdd", "rscale", "cscale", "wire_scale", "gbps"):
        text.append(f".param {name}={v[name]:g}")
    Path(path).write_text("\n".join(text) + "\n")
    return v


def write_netlist(path, folders=("cells",)):
    parts = []
    for folder in folders:
        for sp in sorted((ROOT / folder).glob("*.sp")):
            parts.append(sp.read_text())
    Path(path).write_text("".join(parts))


def read_params(header):
    """The .param and .temp values of a header."""
    values = {}
    for line in Path(header).read_text().splitlines():
        m = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)", line, re.IGNORECASE)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
        m = re.match(r"^\.temp\s+(\S+)", line, re.IGNORECASE)
        if m:
            values["temp"] = float(m.group(1))
    return values


def parse_figures(text):
    """Figures printed as 'name = number'; a garbled value raises."""
    figures = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        name, value = m.group(1), m.group(2)
        if not NUMBER.match(value):
            raise SimError(f"figure {name} is not a number: {value!r}")
        figures[name] = float(value)
    return figures


def compose(deck, header, netlist, extra=(), out=None):
    """Deck text with header, cells and extra includes after its title line."""
    lines = Path(deck).read_text().splitlines()
    if not lines or lines[0].startswith("."):
        raise SimError(f"{deck}: a deck starts with its title line")
    incl = [f".include {header}", f".include {netlist}"]
    incl += [f".include {p}" for p in extra]
    text = "\n".join([lines[0]] + incl + lines[1:]) + "\n"
    if out:
        Path(out).write_text(text)
    return text


def ngspice(deck_path, rundir, timeout=14400, raw=None):
    """Runs ngspice in batch mode; returns (log text, CPU seconds)."""
    rundir = Path(rundir).resolve()
    deck_path = Path(deck_path).resolve()
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        (rundir / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
        env["SPICE_USERINIT_DIR"] = str(rundir)
    env["OMP_NUM_THREADS"] = "1"
    start = os.times()
    command = ["ngspice", "-b"] + (["-r", str(raw)] if raw else []) + [str(deck_path)]
    proc = subprocess.run(command, cwd=rundir,
                          capture_output=True, text=True, env=env,
                          timeout=timeout)
    end = os.times()
    cpu = (end.children_user - start.children_user
           + end.children_system - start.children_system)
    log = proc.stdout + proc.stderr
    (rundir / "ngspice.log").write_text(log)
    if proc.returncode != 0:
        raise SimError(f"ngspice exited {proc.returncode}; see {rundir}/ngspice.log")
    bad = FATAL.search(log)
    if bad:
        raise SimError(f"ngspice reported '{bad.group(0)}'; see {rundir}/ngspice.log")
    return log, cpu


def ngspice_raw(deck_path, raw, rundir, timeout=14400):
    return ngspice(deck_path, rundir, timeout, raw)


def process_cpu():
    """CPU seconds of this process and every run it has started and waited for
    (ngspice, the link model)."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def support_files():
    """Package parts and hierarchy files, which hold subcircuits only."""
    return (sorted((ROOT / "channel").glob("*.sp"))
            + [ROOT / "lane" / name for name in ("tx_bit.sp", "rx_bit.sp", "lane_top.sp")])


def run_deck(deck, rundir, header, netlist, extra=(), expect=()):
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    target = rundir / "run.sp"
    compose(deck, header, netlist, extra, target)
    log, cpu = ngspice(target, rundir)
    figures = parse_figures(log)
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SimError(f"{deck}: no value for {', '.join(missing)}")
    figures["cpu_s"] = cpu
    return figures


def corner_files(rundir, corner, overrides):
    """The corner header and cell netlist: signoff's when it sets them, else
    written into rundir for the corner and overrides."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    header = rundir / "header.spice"
    netlist = rundir / "cells.spice"
    write_header(header, corner, overrides)
    write_netlist(netlist)
    return header, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a bench deck at a corner")
    parser.add_argument("deck")
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("overrides", nargs="*", help="name=value")
    parser.add_argument("--rundir")
    args = parser.parse_args(argv)

    overrides = dict(item.split("=", 1) for item in args.overrides)
    tag = args.corner + "".join(f"-{k}{v}" for k, v in overrides.items())
    deck = Path(args.deck)
    rundir = Path(args.rundir or os.environ.get("SIGNOFF_DIR") or ROOT / "build/run" / deck.stem / tag).resolve()
    rundir.mkdir(parents=True, exist_ok=True)

    header, netlist = corner_files(rundir, args.corner, overrides)
    try:
        figures = run_deck(deck, rundir, header, netlist, support_files())
    except (SimError, subprocess.TimeoutExpired) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

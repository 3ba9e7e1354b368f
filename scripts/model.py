# -----------------------------------------------------------------------------
# model.py   model bench: block figures, figures file, link model
# -----------------------------------------------------------------------------
"""The model bench.

Under signoff the corner comes from $SIGNOFF_HEADER and the cells from
$SIGNOFF_NETLIST, and the work folder is $SIGNOFF_DIR. Outside it, give a
corner and overrides as for spicerun.py.
"""

import argparse
import fcntl
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "channel"))
import measure as m            # noqa: E402
import spicerun as sr          # noqa: E402
import aggressors as agg       # noqa: E402

ROOT = sr.ROOT
PHASES = ("0", "90", "180", "270")
CANDIDATES = ("11", "10", "01", "00")
SLICERS = [f"s{c}p{k}" for k in PHASES for c in CANDIDATES] + ["mon"]
TAP_LINES = ("c11", "c10", "c01", "c00", "cm")
ROWS = ("handoff_ps", "threshold_error_mv", "threshold_error_spread_mv", "training_us",
        "timing_margin_ui", "timing_margin_bit", "timing_margin_phase", "timing_margin_left_ps",
        "timing_margin_right_ps", "timing_margin_centre_ps", "timing_margin_phase_error_ps",
        "timing_margin_mismatch_ps", "timing_margin_skew_ps", "timing_margin_aperture_ps",
        "timing_margin_clock_jitter_ps", "timing_margin_offset_mv", "timing_margin_survivors_ui",
        "timing_margin_lost_seeds", "duty_code", "duty_residual_ps", "sweep_one_edge",
        "ber_target", "bits_switching", "rj_ps_rms", "dj_ui_pp", "noise_mv_rms")

# model_pulse.sp timing, in ck4 cycles after the first ck4_0 edge; the deck's
# parameters must match
PULSE_TCK0_PS = 100.0
PULSE_ZERO_CYCLES = (2, 3)
PULSE_LAUNCH_CYCLES = {"xtalk_a": 3, "xtalk_b": 6, "victim": 9}
PULSE_RECORD_UI = {"xtalk_a": 12, "xtalk_b": 12, "victim": 16}
PULSE_DT_PS = 1.0

# model_clock.sp timing
CLOCK_TCK0_PS = 100.0
CLOCK_RESET_PS = 1500.0
CLOCK_SETTLED_CYCLES = 3
CLOCK_STOP_CYCLES = 7


def clock_settled_s(ui_ps):
    """Time from which model_clock.sp's clocks and die supply have settled."""
    return (CLOCK_RESET_PS + CLOCK_SETTLED_CYCLES * 4 * ui_ps) * 1e-12

# model_handoff.sp timing and the decision each hand-off must leave
HANDOFF_TH_PS = 250.0
HANDOFF_EXPECT = {1: 0, 2: 1, 4: 1, 5: 0}
HANDOFF_BAND = 0.1

# Stated, not simulated: ngspice devices are silent in transient. The random
# jitter is the RX clock path and TX lanes together (Bedeye architecture,
# section 7); the input-referred noise is the figure of the timing estimate in
# the design review of the first lane.
RJ_PS_RMS = 0.3
NOISE_MV_RMS = 1.5

STRING_TAPS = 64


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# corner and decks
# -----------------------------------------------------------------------------

class Setup:
    def __init__(self, corner, overrides, rundir, header=None, netlist=None):
        self.rundir = Path(rundir).resolve()
        self.rundir.mkdir(parents=True, exist_ok=True)
        if header is not None:
            self.header, self.netlist = Path(header), Path(netlist)
            if not self.header.is_file() or not self.netlist.is_file():
                raise BenchError(f"missing header {self.header} or netlist {self.netlist}")
            self.corner = corner_name(self.header)
        elif os.environ.get("SIGNOFF_HEADER"):
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
            if not self.header.is_file() or not self.netlist.is_file():
                raise BenchError(f"missing header {self.header} or netlist {self.netlist}")
            self.corner = os.environ.get("SIGNOFF_CORNER") or corner_name(self.header)
        else:
            self.header = self.rundir / "header.spice"
            self.netlist = self.rundir / "cells.spice"
            sr.write_header(self.header, corner, overrides)
            sr.write_netlist(self.netlist)
            self.corner = corner
        if not self.header.is_file() or not self.netlist.is_file():
            raise BenchError(f"missing header {self.header} or netlist {self.netlist}")
        params = sr.read_params(self.header)
        for key in ("vdd", "gbps", "wire_scale"):
            if key not in params:
                raise BenchError(f"the header sets no {key}")
        self.vdd = params["vdd"]
        self.gbps = params["gbps"]
        self.wire_scale = params["wire_scale"]
        self.ui_ps = 1e3 / self.gbps
        self.support = sr.support_files()
        self.cpu = {}

    def header_for(self, folder, vdd):
        """The corner header, or a copy in folder with vdd in place of the
        corner's supply when vdd is given."""
        if vdd is None:
            return self.header
        header = folder / "header.spice"
        header.write_text(header_at_supply(self.header.read_text(), vdd))
        return header

    def raw(self, name, save=(), lines=(), support=None, vdd=None):
        """Runs bench/name.sp with a raw file, saving the given vectors as
        well as the deck's own and adding the given element lines, with the
        given support files in place of the usual ones and vdd, when given,
        in place of the corner's supply; returns the waveforms."""
        folder = self.rundir / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "run.sp"
        raw = folder / f"{name}.raw"
        if raw.exists():
            raw.unlink()
        header = self.header_for(folder, vdd)
        text = sr.compose(ROOT / "bench" / f"{name}.sp", header, self.netlist,
                          self.support if support is None else support)
        if save:
            text = with_saves(text, save)
        if lines:
            text = with_lines(text, lines)
        deck.write_text(text)
        _, cpu = sr.ngspice_raw(deck, raw, folder)
        self.cpu[name] = cpu
        return m.read_raw(raw)

    def figures(self, name, expect=(), vdd=None):
        """Runs bench/name.sp and returns the figures it prints, with every
        .meas of the deck checked to have run; vdd, when given, replaces the
        corner's supply."""
        folder = self.rundir / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = ROOT / "bench" / f"{name}.sp"
        target = folder / "run.sp"
        header = self.header_for(folder, vdd)
        sr.compose(deck, header, self.netlist, self.support, target)
        log, cpu = sr.ngspice(target, folder)
        self.cpu[name] = cpu
        values = sr.parse_figures(log)
        text = deck.read_text()
        if MEAS.search(text):
            values.update(checked_measures(text, log))
        missing = [key for key in expect if key not in values]
        if missing:
            raise BenchError(f"{name}: no value for {', '.join(missing)}")
        return values


def with_saves(text, vectors):
    """Deck text with one more .save line before its .end."""
    lines = text.rstrip("\n").splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise BenchError("the deck does not close with .end")
    return "\n".join(lines[:-1] + [".save " + " ".join(vectors), ".end"]) + "\n"


def header_at_supply(text, vdd):
    """Corner header text with its supply replaced."""
    pattern = re.compile(r"^\.param\s+vdd\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(text)) != 1:
        raise BenchError("the header does not set vdd exactly once")
    if not 0.3 < vdd < 1.0:
        raise BenchError(f"supply {vdd} V is out of range")
    return pattern.sub(f".param vdd={vdd:.6g}", text)


def die_supply(waves, settled):
    """Mean of the clock rails' difference, vdd_ck - vss_ck, after the given
    time, in volts."""
    t = m.trace(waves, "time")
    late = t >= settled
    if not late.any():
        raise BenchError("the clock deck ends before its supply settles")
    return float(np.mean((m.trace(waves, "v(vdd_ck)") - m.trace(waves, "v(vss_ck)"))[late]))


def with_lines(text, extra):
    """Deck text with the given element lines after its title line."""
    lines = text.rstrip("\n").splitlines()
    if not lines:
        raise BenchError("the deck is empty")
    return "\n".join(lines[:1] + list(extra) + lines[1:]) + "\n"


def rx_others_source(gbps, tck0_ps, stop_ps):
    """The other bits' receivers on the RX data rails: a DC part and a pulse of
    charge on every UI boundary, which lands on the transmit clock edges. Their
    leaves are copies of the deck's own rx_ckloc on the clock rails."""
    ui_ps = 1e3 / gbps
    bits = int(np.ceil(stop_ps / ui_ps)) + 1
    points = agg.rx_supply_pwl(gbps, bits, delay_ps=tck0_ps % ui_ps)
    return agg.b_source("Bothers", "vdd_rx", "vss_rx", points, "I")


def corner_name(header):
    """Corner word from the first comment of a header, else the model card."""
    text = Path(header).read_text()
    first = text.splitlines()[0] if text else ""
    match = re.match(r"^\*\s*(\w+)", first)
    if match:
        return match.group(1).lower()
    match = re.search(r"7nm_(\w+)\.pm", text)
    if match:
        return match.group(1).lower()
    raise BenchError(f"{header}: no corner name")


# -----------------------------------------------------------------------------
# .meas results
# -----------------------------------------------------------------------------

MEAS = re.compile(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)", re.IGNORECASE | re.MULTILINE)
RESULT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.MULTILINE)


def checked_measures(deck_text, log):
    """Every .meas of a deck with its value; one that failed or is missing
    raises, because ngspice keeps a failed measure's old value in later ones."""
    names = [n.lower() for n in MEAS.findall(deck_text)]
    if not names:
        raise BenchError("the deck has no .meas lines")
    found = {}
    for name, value in RESULT.findall(log):
        found[name.lower()] = value
    values, bad = {}, []
    for name in names:
        text = found.get(name)
        if text is None or not sr.NUMBER.match(text):
            bad.append(name)
        else:
            values[name] = float(text)
    if bad:
        raise BenchError(f"measures failed or missing: {', '.join(bad)}")
    return values


# -----------------------------------------------------------------------------
# mismatch devices
# -----------------------------------------------------------------------------

def subcircuits(text):
    """Body lines of every .subckt in a netlist, by lower-case name."""
    text = re.sub(r"\n\+", " ", text)
    bodies, name = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt" and len(fields) > 1:
            name = fields[1].lower()
            bodies[name] = []
        elif word == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(line)
    return bodies


def copy_devices(body, netlist_text):
    """Flattened names (xdiv4.nrip) of every kit device under the instance
    lines of body, in netlist order."""
    bodies = subcircuits(netlist_text)

    def expand(lines, prefix, depth):
        if depth > 10:
            raise BenchError("subcircuits nest too deep")
        names = []
        for line in lines:
            fields = line.split("$", 1)[0].split()
            if not fields:
                continue
            label = fields[0].lower()
            if label.startswith("n"):
                names.append(prefix + label)
            elif label.startswith("x"):
                cell = [f for f in fields[1:] if "=" not in f][-1].lower()
                if cell not in bodies:
                    raise BenchError(f"no subcircuit {cell} for {prefix}{label}")
                names += expand(bodies[cell], f"{prefix}{label}.", depth + 1)
        return names

    return expand(body, "", 0)


ALTER = re.compile(r"^alter\s+n\.x(\d+)\.(\S+)\s+delvtrand\s*=\s*(\S+)\s*$",
                   re.IGNORECASE | re.MULTILINE)
MIN_COPIES = 8


def check_mismatch_deck(deck_text, netlist_text, subckt="phase_copy"):
    """The seeded copies of a mismatch deck; every one must alter exactly the
    devices that the netlist's cells hold under the copy, because a device
    the deck does not name would run without mismatch."""
    bodies = subcircuits(deck_text)
    if subckt not in bodies:
        raise BenchError(f"the deck has no .subckt {subckt}")
    expected = copy_devices(bodies[subckt], netlist_text + deck_text)
    if not expected:
        raise BenchError(f"{subckt} holds no kit devices")
    altered = {}
    for copy, device, value in ALTER.findall(deck_text):
        if not sr.NUMBER.match(value):
            raise BenchError(f"delvtrand of x{copy}.{device} is not a number: {value!r}")
        altered.setdefault(int(copy), []).append(device.lower())
    if len(altered) < MIN_COPIES:
        raise BenchError(f"{len(altered)} seeded copies, at least {MIN_COPIES} needed")
    for copy, devices in sorted(altered.items()):
        if sorted(devices) != sorted(expected):
            missing = sorted(set(expected) - set(devices))
            extra = sorted(set(devices) - set(expected))
            raise BenchError(f"copy {copy} does not match the cells (missing {missing[:3]}, "
                             f"extra {extra[:3]}); run bench/gen_model_phase.py")
    return sorted(altered)


# -----------------------------------------------------------------------------
# waveform measurements
# -----------------------------------------------------------------------------

def nearest_edge(edges, at, within):
    """The edge nearest a nominal time, which must lie within the window."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise BenchError("no edges")
    k = int(np.argmin(np.abs(edges - at)))
    if abs(edges[k] - at) > within:
        raise BenchError(f"no edge within {within:g} of {at:g}")
    return float(edges[k])


def periodic_baseline(time, value, start, period, cycles):
    """Mean waveform over whole periods from start, as a function of time
    that repeats with the period."""
    if cycles < 1 or period <= 0:
        raise BenchError("a baseline needs a positive period and one cycle")
    if start < time[0] or start + cycles * period > time[-1]:
        raise BenchError("baseline window outside the waveform")
    grid = np.linspace(0, period, 256, endpoint=False)
    shape = np.mean([m.sample(time, value, start + c * period + grid) for c in range(cycles)],
                    axis=0)

    def base(at):
        phase = np.mod(np.asarray(at, dtype=float) - start, period)
        return np.interp(phase, grid, shape, period=period)
    return base


def pulse_samples(time, value, launch, dt, count, base):
    """count samples dt apart from the launch, less the baseline."""
    at = launch + np.arange(count) * dt
    return m.sample(time, value, at) - base(at)


def rising_edges(time, value, level, after):
    edges = m.crossings(time, value, level, rising=True, after=after)
    if edges.size == 0:
        raise BenchError("no rising edge after the start")
    return edges


def mean_delay(first, second, period):
    """Mean delay from edges of first to the next edge of second, within one
    period."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    delays = []
    for t in first:
        later = second[second >= t]
        if later.size and later[0] - t < period:
            delays.append(later[0] - t)
    if not delays:
        raise BenchError("no edge pairs for a delay")
    return float(np.mean(delays))


def circular_mean(values, period):
    """Mean of times modulo a period, in [0, period)."""
    angles = 2 * np.pi * np.asarray(values, dtype=float) / period
    if angles.size == 0:
        raise BenchError("no values to average")
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return float((mean % (2 * np.pi)) / (2 * np.pi) * period)


def clock_delay(launch_edges, leaf_edges, flight, period):
    """Delay from a launch edge to the leaf edge, taken modulo the period into
    [flight, flight + period), because the forwarded clock repeats every
    period and only its phase against the launch places the sampling point."""
    if flight < 0:
        raise BenchError("flight time is negative")
    launch = np.asarray(launch_edges, dtype=float)
    phases = []
    for t in np.asarray(leaf_edges, dtype=float):
        before = launch[launch <= t]
        if before.size:
            phases.append(t - before[-1])
    if not phases:
        raise BenchError("no launch edge before a leaf edge")
    phase = circular_mean(phases, period)
    return flight + (phase - flight) % period


def phase_errors(edges, ui):
    """Error of each phase against ideal quadrature, phase 0 as reference.

    edges maps phase k (0 to 3) to its rising edge times; phase k should rise k
    UI after phase 0, modulo four UI.
    """
    period = 4 * ui
    if set(edges) != {0, 1, 2, 3}:
        raise BenchError("phase errors need phases 0 to 3")
    reference = np.asarray(edges[0], dtype=float)
    errors = []
    for k in range(4):
        offsets = []
        for t in np.asarray(edges[k], dtype=float):
            offsets.append(t - reference[np.argmin(np.abs(reference - t))] - k * ui)
        if not offsets:
            raise BenchError(f"phase {k} has no edges")
        wrapped = (circular_mean(offsets, period) + period / 2) % period - period / 2
        errors.append(wrapped)
    return errors


def handoff(time, dm1, dh, vdd, cycles, th, ui, band=HANDOFF_BAND):
    """Worst time from dm1 crossing half supply to d settling within band of
    the level it holds at the end of the open half cycle.

    cycles maps each cycle n (clock high from th + 4 n UI for 2 UI) to the
    decision d must hold; a wrong decision raises.
    """
    worst = None
    for cycle, expect in cycles.items():
        start = th + 4 * cycle * ui
        end = start + 2 * ui
        cross = m.crossings(time, dm1, vdd / 2, rising=True, after=start)
        cross = np.concatenate([cross, m.crossings(time, dm1, vdd / 2, rising=False, after=start)])
        cross = cross[cross < end]
        if cross.size == 0:
            raise BenchError(f"dm1 does not move in cycle {cycle}")
        t_dm1 = float(cross.min())
        final = float(m.sample(time, dh, end))
        if abs(final - expect * vdd) > 0.2 * vdd:
            raise BenchError(f"d holds {final:.3f} V in cycle {cycle}, {expect} expected")
        mask = (time > t_dm1) & (time < end)
        t, v = time[mask], dh[mask]
        outside = np.nonzero(np.abs(v - final) > band * vdd)[0]
        if outside.size == 0:
            settle = 0.0
        else:
            k = outside[-1]
            if k + 1 >= t.size:
                raise BenchError(f"d has not settled by the end of cycle {cycle}")
            edge = final + np.sign(v[k] - final) * band * vdd
            settle = t[k] + (edge - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]) - t_dm1
        worst = settle if worst is None else max(worst, settle)
    return worst


# -----------------------------------------------------------------------------
# bench figures
# -----------------------------------------------------------------------------

def slicer_nodes(rx_bit_path):
    """Input net of each slicer instance in rx_bit, by slicer name."""
    text = re.sub(r"\n\+", " ", Path(rx_bit_path).read_text())
    nodes = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[-1] == "rx_slicer" and fields[0].lower().startswith("xs"):
            nodes[fields[0][1:].lower()] = fields[1]
        elif fields and fields[-1] == "rx_slicer" and fields[0].lower() == "xmon":
            nodes["mon"] = fields[1]
    missing = [s for s in SLICERS if s not in nodes]
    if missing:
        raise BenchError(f"rx_bit has no slicer {', '.join(missing)}")
    return nodes


# rx_bit for the pulse deck
# The threshold string and tap selectors hold one code through the run and the
# demultiplexers load only the retimer, so the pulse deck runs without them. Each
# threshold line keeps its hold cap and sees the tap through this resistance.
PULSE_TAP_LEVEL = "vline"
PULSE_TAP_OHMS = "5k*rscale"


def pulse_bit(bit_text, cells_text):
    """rx_bit for model_pulse.sp: rx_vref replaced by sources at the deck's
    tap level, no rx_demux, and one simulated candidate slicer a phase.

    The deck gives the four candidates of a phase the same threshold and trim
    code, so they see the same input, reference and clock and decide alike.
    The s11 slicer of each phase runs, and controlled sources copy its pin
    currents onto the bus, the other reference lines and the clock line, and
    its decision onto the other candidates' outputs."""
    cells_text = re.sub(r"\n\+", " ", cells_text)
    header = re.search(r"^\.subckt\s+rx_vref\s+(.*)$", cells_text, re.IGNORECASE | re.MULTILINE)
    if header is None:
        raise BenchError("the cells hold no rx_vref")
    ports = header.group(1).split()
    holds = dict(re.findall(r"^Chold_(\w+)\s+\S+\s+\S+\s+(\S+)", cells_text, re.MULTILINE))
    slicers = {}
    lines, replaced = [], False
    for line in re.sub(r"\n\+", " ", bit_text).splitlines():
        fields = line.split()
        cell = fields[-1].lower() if fields and fields[0][:1] in "Xx" else ""
        if cell == "rx_demux":
            continue
        if cell == "rx_slicer" and fields[0][1:].lower() in SLICERS[:-1]:
            slicers[fields[0][1:].lower()] = fields
            lines.append(fields[0].lower())
            continue
        if cell != "rx_vref":
            lines.append(line)
            continue
        nets = dict(zip(ports, fields[1:-1]))
        if len(nets) != len(ports) or len(ports) < 7:
            raise BenchError("the rx_vref instance does not match its ports")
        for port in ports[-7:-2]:
            if port not in holds:
                raise BenchError(f"rx_vref has no hold cap on {port}")
            net = nets[port]
            lines += [f"Vtap_{net} tap_{net} vss {{{PULSE_TAP_LEVEL}}}",
                      f"Rtap_{net} tap_{net} {net} {{{PULSE_TAP_OHMS}}}",
                      f"Chold_{net} {net} vss {holds[port]}"]
        replaced = True
    if not replaced:
        raise BenchError("rx_bit has no rx_vref instance")
    if len(slicers) != len(SLICERS) - 1:
        raise BenchError("rx_bit does not hold the sixteen candidate slicers")

    for k in PHASES:
        run = slicers[f"s{CANDIDATES[0]}p{k}"]
        if len(run) != 15:
            raise BenchError(f"{run[0]} does not have the slicer's 13 pins")
        sense = [f"Vsense_in_p{k} {run[1]} in_p{k} 0", f"Vsense_ref_p{k} {run[2]} ref_p{k} 0",
                 f"Vsense_clk_p{k} {run[3]} clk_p{k} 0",
                 " ".join([run[0], f"in_p{k}", f"ref_p{k}", f"clk_p{k}"] + run[4:])]
        lines[lines.index(run[0].lower())] = "\n".join(sense)
        for c in CANDIDATES[1:]:
            copy = slicers[f"s{c}p{k}"]
            if copy[1] != run[1] or copy[3] != run[3]:
                raise BenchError(f"{copy[0]} does not share {run[0]}'s input and clock")
            name = f"s{c}p{k}"
            lines[lines.index(copy[0].lower())] = "\n".join([
                f"Fin_{name} {copy[1]} vss Vsense_in_p{k} 1",
                f"Fref_{name} {copy[2]} vss Vsense_ref_p{k} 1",
                f"Fclk_{name} {copy[3]} vss Vsense_clk_p{k} 1",
                f"Eq_{name} {copy[10]} vss {run[10]} vss 1"])
    return "\n".join(lines) + "\n"


def pulse_ties(deck_text, bit_text):
    """Checks that the pulse deck ties every candidate slicer of rx_bit to
    the same trim code and every threshold to the same tap code."""
    bit_text = re.sub(r"\n\+", " ", bit_text)
    header = re.search(r"^\.subckt\s+rx_bit\s+(.*)$", bit_text, re.IGNORECASE | re.MULTILINE)
    instance = re.search(r"^Xbit\s+(.*)$", re.sub(r"\n\+", " ", deck_text),
                         re.IGNORECASE | re.MULTILINE)
    if header is None or instance is None:
        raise BenchError("no rx_bit ports or no Xbit instance in the pulse deck")
    ports, nets = header.group(1).split(), instance.group(1).split()[:-1]
    if len(ports) != len(nets):
        raise BenchError("the pulse deck's Xbit does not match rx_bit's ports")
    tie = dict(zip(ports, nets))
    for k in PHASES:
        trims = {c: [tie.get(f"tr_s{c}p{k}_{b}") for b in range(6)] for c in CANDIDATES}
        if any(trims[c] != trims[CANDIDATES[0]] for c in CANDIDATES) or None in trims["11"]:
            raise BenchError(f"the pulse deck trims the phase {k} candidates apart")
    taps = {c: [tie.get(f"c{c}_{b}") for b in range(6)] for c in CANDIDATES}
    if any(taps[c] != taps[CANDIDATES[0]] for c in CANDIDATES) or None in taps["11"]:
        raise BenchError("the pulse deck sets the candidate thresholds apart")


def pulse_figures(waves, vdd, ui_ps, nodes):
    """Pulse responses, zero level and leaf delays from model_pulse.sp."""
    ps = 1e-12
    ui, period = ui_ps * ps, 4 * ui_ps * ps
    t = m.trace(waves, "time")
    ck = rising_edges(t, m.trace(waves, "v(ck4_0)"), vdd / 2, 0.0)
    out = {}

    bus_name = f"v(xbit.{nodes['s11p0']})"
    bus = m.trace(waves, bus_name)
    tck0 = nearest_edge(ck, PULSE_TCK0_PS * ps, ui)
    zero = tck0 + PULSE_ZERO_CYCLES[0] * period
    cycles = PULSE_ZERO_CYCLES[1] - PULSE_ZERO_CYCLES[0]
    base = periodic_baseline(t, bus, zero, period, cycles)
    mask = (t >= zero) & (t <= zero + cycles * period)
    out["bus_zero_mv"] = float(np.mean(bus[mask])) * 1e3

    tx = {"victim": "v(txv)", "xtalk_a": "v(txa)", "xtalk_b": "v(txb)"}
    for name, cycle in PULSE_LAUNCH_CYCLES.items():
        count = int(round(PULSE_RECORD_UI[name] * ui_ps / PULSE_DT_PS))
        launch = nearest_edge(ck, tck0 + cycle * period, ui / 2)
        if tx[name] in waves:
            # the pulse must leave the pad within two UI of its launch edge
            pad = m.trace(waves, tx[name])
            rise = m.crossings(t, pad, 0.5 * pad.max(), rising=True, after=launch - ui)
            if rise.size == 0 or rise[0] > launch + 2 * ui:
                raise BenchError(f"the {name} pulse does not leave its pad after its launch edge")
        samples = pulse_samples(t, bus, launch, PULSE_DT_PS * ps, count, base)
        out[f"pulse_{name}_mv"] = samples * 1e3

    peak = {}
    count = int(round(PULSE_RECORD_UI["victim"] * ui_ps / PULSE_DT_PS))
    for k in PHASES:
        node = m.trace(waves, f"v(xbit.{nodes['s11p' + k]})")
        launch = nearest_edge(ck, tck0 + PULSE_LAUNCH_CYCLES["victim"] * period, ui / 2)
        base_k = periodic_baseline(t, node, zero, period, cycles)
        peak[k] = float(np.max(pulse_samples(t, node, launch, PULSE_DT_PS * ps, count, base_k)))
    out["pulse_phase_spread_mv"] = (max(peak.values()) - min(peak.values())) * 1e3

    leaf = {}
    for k in PHASES:
        start = tck0 + PULSE_ZERO_CYCLES[0] * period
        src = rising_edges(t, m.trace(waves, f"v(t{k})"), vdd / 2, start)
        dst = rising_edges(t, m.trace(waves, f"v(xbit.lp{k})"), vdd / 2, start)
        leaf[k] = mean_delay(src, dst, period)
    out["leaf_delay_ps"] = [leaf[k] / ps for k in PHASES]
    return out


def clock_figures(waves, vdd, ui_ps):
    """Clock delay at code (0, 0) and quadrature from model_clock.sp, read at
    the far end of each leaf route, where the slicers sample."""
    ps = 1e-12
    ui, period = ui_ps * ps, 4 * ui_ps * ps
    t = m.trace(waves, "time")
    ck = rising_edges(t, m.trace(waves, "v(ck4_0)"), vdd / 2, 0.0)
    settled = clock_settled_s(ui_ps)

    rxc = m.trace(waves, "v(rxc)")
    late = t >= settled
    mid = (rxc[late].min() + rxc[late].max()) / 2
    # the die supply ramps with the run, so the pad is read from the first
    # launch edge on
    first = np.concatenate([m.crossings(t, rxc, mid, rising=True, after=float(ck[0])),
                            m.crossings(t, rxc, mid, rising=False, after=float(ck[0]))])
    if first.size == 0:
        raise BenchError("the clock lane never reaches the receive pad")
    flight = float(first.min()) - float(ck[0])

    edges = {}
    for n, k in enumerate(PHASES):
        edges[n] = rising_edges(t, m.trace(waves, f"v(lp{k}_far)"), vdd / 2, settled)
    delay = clock_delay(ck, edges[0], flight, period)
    errors = phase_errors(edges, ui)
    return {"clock_delay_ps": delay / ps, "phase_error_ps": [e / ps for e in errors],
            "clock_flight_ps": flight / ps}


def quadrature_spacing(time, p0, p90, level, after, period):
    """Mean time from each rising p0 edge after after to the next rising p90
    edge, over the whole periods that follow."""
    first = rising_edges(time, p0, level, after)
    second = rising_edges(time, p90, level, after)
    if first.size < 2 or second.size < 1:
        raise BenchError("p0 and p90 hold too few edges for their spacing")
    spacings = []
    for edge in first:
        later = second[second > edge]
        if later.size and later[0] - edge < period:
            spacings.append(later[0] - edge)
    if not spacings:
        raise BenchError("no p90 edge follows a p0 edge within one period")
    return float(np.mean(spacings))


def duty_error(waves, vdd, ui_ps):
    """p0 to p90 less one UI at duty code 32, from model_clock.sp."""
    t = m.trace(waves, "time")
    spacing = quadrature_spacing(t, m.trace(waves, "v(p0)"), m.trace(waves, "v(p90)"),
                                 vdd / 2, clock_settled_s(ui_ps), 4 * ui_ps * 1e-12)
    return spacing / 1e-12 - ui_ps


def duty_figures(values, vdd, ui_ps):
    """Duty step near code 32 and the nominal detector's decision point from
    model_duty.sp. Each NAND average falls vdd/(4 ui) a ps of its overlap, and
    the branches' overlaps move apart by twice a ps of p0 to p90. At chop 0 the
    detector asks to rise while p0 to p90 lies below one UI less split0/(2k);
    chop 1 swaps the branches, so its point lies at one UI plus split1/(2k)."""
    for name in ("duty_step_ps", "split0_mv", "split1_mv"):
        if name not in values:
            raise BenchError(f"model_duty: no value for {name}")
    step = values["duty_step_ps"]
    if not step > 0:
        raise BenchError(f"model_duty: the duty step is {step:g} ps, not positive")
    mv_per_ps = 2 * vdd * 1e3 / (4 * ui_ps)
    points = (-values["split0_mv"] / mv_per_ps, values["split1_mv"] / mv_per_ps)
    return {"duty_ps_per_code": step, "duty_detector_offset_ps": sum(points) / 2}


# -----------------------------------------------------------------------------
# clock jitter under worst-case switching
# -----------------------------------------------------------------------------

# model_jitter.sp holds these spans
JITTER_RESET_PS = 200.0
JITTER_START_CYCLES = 9
JITTER_STOP_CYCLES = 25
JITTER_DATA_EDGE_PS = 15.0
JITTER_MIN_EDGES = 15


def jitter_sources(gbps, vdd, tck0_ps):
    """The lane bit's quarter-rate data (PRBS7) on q0 to q3 of its mux, every
    word changing half a UI after its ck4_0 edge, as in model_pulse.sp."""
    ui = 1e-9 / gbps
    period = 4 * ui
    stop = (JITTER_RESET_PS * 1e-12 + JITTER_STOP_CYCLES * period)
    words = int(np.ceil(stop / period)) + 1
    bits = np.asarray(m.prbs7(4 * words), dtype=int).reshape(words, 4)
    ramp = 200e-12
    edge = JITTER_DATA_EDGE_PS * 1e-12
    lines = ["* lane bit data"]
    for k in range(4):
        stream = bits[:, k]
        points = [(0.0, 0.0), (ramp, vdd * stream[0])]
        for n in range(1, words):
            if stream[n] != stream[n - 1]:
                at = tck0_ps * 1e-12 + n * period + 0.5 * ui
                points += [(at, vdd * stream[n - 1]), (at + edge, vdd * stream[n])]
        body = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
        lines.append(f"Vq{k} qs{k} 0 pwl({body})")
        lines.append(f"Rq{k} qs{k} q{k} 200")
    return lines


def jitter_code_lines(code):
    """Binary delay code lines of model_jitter.sp, rising with the supply,
    and the settled levels of rx_dly's load gates for the code. The switched
    loads slow rx_dly's edges and raise the path's supply and crosstalk gain,
    so the deck runs at the code that training finds."""
    import lane
    lines = ["* delay code and its load gates"]
    for net, level in lane.delay_code_levels(code, None).items():
        lines.append(f"Vcode_{net} {net} 0 " + ("pwl(0 0 200p {vdd})" if level else "0"))
    for node, level in lane.delay_ramp_levels(code).items():
        lines.append(f".ic v(xdly.{node})={{{level}*vdd}}")
    return lines


def edge_jitter(edges, period):
    """rms and peak-to-peak of edge times about their least-squares grid of
    the given period, in seconds."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < JITTER_MIN_EDGES:
        raise BenchError(f"{edges.size} edges are too few for a jitter figure")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise BenchError("the edge times are not finite and rising")
    index = np.rint((edges - edges[0]) / period)
    if np.any(np.diff(index) != 1):
        raise BenchError("an edge is missing or doubled against the clock period")
    slope, offset = np.polyfit(index, edges, 1)
    if abs(slope - period) > 0.02 * period:
        raise BenchError(f"edges repeat every {slope / 1e-12:.2f} ps, not {period / 1e-12:.2f} ps")
    residual = edges - (offset + slope * index)
    return float(np.sqrt(np.mean(residual ** 2))), float(np.ptp(residual))


def jitter_figures(waves, vdd, ui_ps):
    """Leaf edge jitter of model_jitter.sp, rms and peak-to-peak in ps, the
    worst of the four phases, and lp0's alone for the lane's figure."""
    t = m.trace(waves, "time")
    period = 4 * ui_ps * 1e-12
    after = JITTER_RESET_PS * 1e-12 + JITTER_START_CYCLES * period
    spread = {}
    for name in LEAF_PHASES:
        edges = m.crossings(t, m.trace(waves, f"v({name}_far)"), vdd / 2, rising=True, after=after)
        edges = edges[edges < t[-1] - period / 4]
        spread[name] = edge_jitter(edges, period)
    return {"clock_jitter_ps_rms": max(v[0] for v in spread.values()) / 1e-12,
            "clock_jitter_ps_pp": max(v[1] for v in spread.values()) / 1e-12,
            "clock_jitter_lp0_ps_rms": spread["lp0"][0] / 1e-12}


def handoff_figure(waves, vdd, ui_ps):
    ps = 1e-12
    t = m.trace(waves, "time")
    return handoff(t, m.trace(waves, "v(dm1)"), m.trace(waves, "v(dh)"), vdd,
                   HANDOFF_EXPECT, HANDOFF_TH_PS * ps, ui_ps * ps) / ps


# -----------------------------------------------------------------------------
# clock path mismatch
# -----------------------------------------------------------------------------

LEAF_PHASES = ("lp0", "lp90", "lp180", "lp270")
DIVIDER_PHASES = ("p0", "p90", "p180", "p270")
BITS = 16

# Each seeded copy's last two periods must agree with copy 0's this closely,
# copy 0's with the clock's within the drift, and the last edge read must lie
# this far before the end of the run. The copies still settle by about 0.6 of
# the difference a period, so what is left moves a shift by 0.3 ps at most. A
# shift beyond the reach is refused.
PHASE_SETTLED_PS = 0.2
PHASE_DRIFT_PS = 0.5
PHASE_END_PS = 20.0
PHASE_REACH_UI = 0.75
# Fewest seeded copies passing a clock that the statistics are formed on. With
# a copy lost the margin over dies is the closed eye's whatever the survivors
# give, so their statistics are printed for what they show.
PHASE_STAT_SEEDS = 2

# Dies drawn from the seeds' spread, and the share of dies that may lose more
# than phase_loss_ps (the one-sided 3-sigma point).
PHASE_DIES = 20000
PHASE_DRAW_SEED = 1
PHASE_QUANTILE = 0.99865

# duty code of the middle and its range
DUTY_MIDDLE = 32
DUTY_CODES = 64

RAMP = re.compile(r"^R\w+\s+(\S+)\s+(g\w+)\s", re.MULTILINE | re.IGNORECASE)


def wrap(x, period):
    """x into [-period/2, period/2)."""
    return x - period * np.floor(x / period + 0.5)


def code_params(coarse, fine):
    """The .param line that sets the phase decks' delay code pins."""
    if not (0 <= coarse < 4 and 0 <= fine < 32):
        raise BenchError(f"delay code ({coarse}, {fine}) is out of range")
    bits = [f"dly_f{k}={(fine >> k) & 1}" for k in range(5)]
    bits += [f"dly_c{k}={(coarse >> k) & 1}" for k in range(2)]
    return ".param " + " ".join(bits)


def dly_gate_levels(cells_text, coarse, fine):
    """Settled level (0 or 1) of each of rx_dly's load gate ramps at a code.
    A ramp's driver is a thermometer line t4_k (on for fine units k and
    above), a fine latch f<n>, a coarse latch c<n> or a coarse thermometer
    line tc<k> (on for coarse codes k and above)."""
    bodies = subcircuits(cells_text)
    if "rx_dly" not in bodies:
        raise BenchError("the cells hold no rx_dly")
    ramps = RAMP.findall("\n".join(bodies["rx_dly"]))
    if not ramps:
        raise BenchError("rx_dly has no load gate ramps")
    levels = {}
    for driver, gate in ramps:
        if re.fullmatch(r"t4_\d+", driver):
            levels[gate] = int((fine & 15) >= int(driver[3:]))
        elif re.fullmatch(r"f[0-4]", driver):
            levels[gate] = (fine >> int(driver[1])) & 1
        elif re.fullmatch(r"c[01]", driver):
            levels[gate] = (coarse >> int(driver[1])) & 1
        elif re.fullmatch(r"tc[1-3]", driver):
            levels[gate] = int(coarse >= int(driver[2]))
        else:
            raise BenchError(f"rx_dly's ramp to {gate} starts at {driver}, which has no known level")
    return levels


def initial_conditions(values, copies, width=8):
    """.ic lines that start each copy from copy 0's node voltages, given as
    node (under x0) to volts."""
    if not values:
        raise BenchError("no node voltages to start from")
    terms = [f"v(x{c}.{node})={volts:.6g}" for c in copies for node, volts in sorted(values.items())]
    lines = []
    for k in range(0, len(terms), width):
        lines.append((".ic " if k == 0 else "+ ") + " ".join(terms[k:k + width]))
    return lines


LINE_NODES = re.compile(r"^v\(x0\.(xpkg\.[^#()]+|txc|rxc|xbuf\.x|xbuf\.y1|xdcc\.l\d|xdcc\.nt)\)$",
                        re.IGNORECASE)
INDUCTOR_CURRENT = re.compile(r"^(?:i\(l\.x0\.xpkg\.l(\w+)\)|l\.x0\.xpkg\.l(\w+)#branch)$", re.IGNORECASE)


def period_mean(time, value, period):
    """Mean of a waveform over its last period."""
    late = time >= time[-1] - period
    if time[-1] - period < time[0] or np.count_nonzero(late) < 2:
        raise BenchError("the run is shorter than one period")
    return float(np.trapezoid(value[late], time[late]) / (time[late][-1] - time[late][0]))


def line_state(waves, period):
    """Mean voltages of copy 0's package line, pads, rx_ckbuf coupling nodes and
    rx_dcc's ladder over the nominal run's last period (node under x0 to volts), and the
    .param lines of the line's mean inductor currents (il_ and each
    inductor's name)."""
    t = m.trace(waves, "time")
    volts, currents = {}, []
    for name in waves:
        match = LINE_NODES.match(name)
        if match:
            volts[match.group(1)] = period_mean(t, m.trace(waves, name), period)
        match = INDUCTOR_CURRENT.match(name)
        if match:
            label = (match.group(1) or match.group(2)).lower()
            currents.append(f"il_{label}={period_mean(t, m.trace(waves, name), period):.6g}")
    if not currents or not {"txc", "rxc", "xbuf.x"} <= set(volts):
        raise BenchError("the nominal phase run saved no package line or rx_ckbuf node of copy 0")
    params = [".param " + " ".join(currents[k:k + 6]) for k in range(0, len(currents), 6)]
    return volts, params


def last_edges(time, value, level, name):
    """The last three rising edges of a line that lie clear of the run's end."""
    edges = m.crossings(time, value, level, rising=True, after=float(time[0]))
    edges = edges[edges <= time[-1] - PHASE_END_PS * 1e-12]
    if edges.size < 3:
        raise BenchError(f"{name} has fewer than three edges")
    return edges[-3:]


def copy_edges(waves, copies, vdd, period, lost=None):
    """Last edge of every leaf and divider phase of every copy. Every copy
    settles from the same start with the same slow line charge, so each
    seeded copy's last two periods must agree with copy 0's, and copy 0's
    with the clock's within PHASE_DRIFT_PS. A seeded copy whose path passes
    no clock goes into lost, with the node where it stops, when lost is a
    list; otherwise, and always for copy 0, it stops the bench."""
    t = m.trace(waves, "time")
    settled, drift = PHASE_SETTLED_PS * 1e-12, PHASE_DRIFT_PS * 1e-12
    edges, periods = {}, {}
    for c in copies:
        # a path that passes no clock is named at the first node that stops
        stopped = None
        for node in ("ckb", "ck8", "p0"):
            vector = f"v(x{c}.{node})"
            if vector not in waves:
                raise BenchError(f"the phase run saved no {vector}")
            late = m.crossings(t, m.trace(waves, vector), vdd / 2, rising=True,
                               after=float(t[-1]) - 2 * period)
            if late.size < 2:
                stopped = (f"copy {c}'s clock path stops at {node}: {late.size} rising edges "
                           "in the run's last two periods")
                break
        if stopped:
            if lost is None or c == 0:
                raise BenchError(stopped)
            lost.append((c, stopped))
            continue
        edges[c] = {}
        for name in LEAF_PHASES + DIVIDER_PHASES:
            vector = f"v(x{c}.{name})"
            if vector not in waves:
                raise BenchError(f"the phase run saved no {vector}")
            last = last_edges(t, m.trace(waves, vector), vdd / 2, f"copy {c}'s {name}")
            edges[c][name] = float(last[-1])
            periods[c, name] = np.diff(last)
    if 0 not in edges:
        raise BenchError("the phase run has no copy 0")
    for (c, name), values in periods.items():
        if np.any(np.abs(periods[0, name] - period) > drift):
            raise BenchError(f"copy 0's {name} has not settled: its last periods are "
                             + " and ".join(f"{v / 1e-12:.3f}" for v in periods[0, name]) + " ps")
        if np.any(np.abs(values - periods[0, name]) > settled):
            raise BenchError(f"copy {c}'s {name} has not settled: its last periods are "
                             + " and ".join(f"{v / 1e-12:.3f}" for v in values) + " ps against "
                             + " and ".join(f"{v / 1e-12:.3f}" for v in periods[0, name]) + " ps of copy 0")
    return edges


def duty_code(high_ps, ui_ps, law_ps, residual_ps=0.0):
    """Duty code the loop keeps: the one whose p0 to p90 lies nearest to one
    UI plus the detector's residual, from p0 to p90 at the middle code and
    the change of p0 to p90 a code step."""
    if not law_ps > 0:
        raise BenchError("duty_ps_per_code must be positive")
    code = DUTY_MIDDLE + int(np.round((ui_ps + residual_ps - high_ps) / law_ps))
    return int(np.clip(code, 0, DUTY_CODES - 1))


def phase_shifts(edges, ui_ps, law_ps=None, residual_ps=0.0):
    """Each seeded copy's shift from copy 0 at the leaves and at the divider
    outputs (ps, phases 0 to 270), with p90 and p270 moved by the duty code
    each copy keeps when a duty law is given. Returns the shifts and each
    copy's p0 to p90 and duty code."""
    if 0 not in edges or len(edges) < PHASE_STAT_SEEDS + 1:
        raise BenchError(f"phase mismatch needs copy 0 and {PHASE_STAT_SEEDS} seeded copies "
                         "that pass a clock")
    ui = ui_ps * 1e-12
    period = 4 * ui
    high, codes = {}, {}
    for c, lines in edges.items():
        missing = [n for n in LEAF_PHASES + DIVIDER_PHASES if n not in lines]
        if missing:
            raise BenchError(f"copy {c} has no edge for {', '.join(missing)}")
        if not np.all(np.isfinite([lines[n] for n in LEAF_PHASES + DIVIDER_PHASES])):
            raise BenchError(f"copy {c} has an edge that is not finite")
        high[c] = (wrap(lines["p90"] - lines["p0"] - ui, period) + ui) / 1e-12
        codes[c] = DUTY_MIDDLE if law_ps is None else duty_code(high[c], ui_ps, law_ps, residual_ps)
    leaf, divider = {}, {}
    for c in sorted(edges):
        if c == 0:
            continue
        moved = 0.0 if law_ps is None else (codes[c] - codes[0]) * law_ps
        duty = np.array([0.0, moved, 0.0, moved])
        for names, out in ((LEAF_PHASES, leaf), (DIVIDER_PHASES, divider)):
            # A divider may start one ck8 cycle later than copy 0's, which swaps p0
            # with p180 and p90 with p270 without moving any sampling instant.
            shift = np.array([wrap(edges[c][n] - edges[0][n], 2 * ui) for n in names]) / 1e-12
            if np.any(np.abs(shift) > PHASE_REACH_UI * ui_ps):
                raise BenchError(f"copy {c} moved a phase by more than {PHASE_REACH_UI:g} UI, "
                                 "which the deck cannot tell from a divider started a cycle apart")
            out[c] = shift + duty
    return leaf, divider, high, codes


def die_losses(leaf, divider, dies=PHASE_DIES, seed=PHASE_DRAW_SEED):
    """Residual of every bit and phase after the sweep's centring, over drawn
    dies. The path up to the divider outputs is shared by the sixteen bits;
    the tree, rx_ckloc and the leaf route are drawn afresh for each bit, which
    takes the tree's shared stages as the bit's own and so overstates the
    spread between bits. Both parts are Gaussian with the seeds' covariance
    about copy 0. The sweep centres one delay for the group on the error-free
    run of all sixteen checkers, each of which counts its bit's four phases,
    so the centre is the middle of the 64 shifts."""
    seeds = sorted(leaf)
    shared = np.array([divider[c] for c in seeds])
    own = np.array([leaf[c] - divider[c] for c in seeds])
    n = len(seeds)
    rng = np.random.default_rng(seed)
    common = rng.standard_normal((dies, n)) @ shared / np.sqrt(n)
    each = np.einsum("dbs,sp->dbp", rng.standard_normal((dies, BITS, n)), own) / np.sqrt(n)
    shifts = common[:, None, :] + each
    centre = (shifts.max(axis=(1, 2)) + shifts.min(axis=(1, 2))) / 2
    return shifts - centre[:, None, None]


def phase_statistics(leaf, divider):
    """phase_sigma_p*_ps, phase_loss_ps and phase_worst_seed_ps from the
    seeded copies' shifts."""
    residual = die_losses(leaf, divider)
    out = {f"phase_sigma_p{k}_ps": float(np.std(residual[:, :, n]))
           for n, k in enumerate(PHASES)}
    worst = np.abs(residual).max(axis=(1, 2))
    out["phase_loss_ps"] = float(np.quantile(worst, PHASE_QUANTILE))
    out["phase_worst_seed_ps"] = float(max((v.max() - v.min()) / 2 for v in leaf.values()))
    return out


def phase_figures(edges, ui_ps, law_ps=None, residual_ps=0.0):
    """The mismatch figures of the whole clock path from the copies' edges."""
    leaf, divider, high, codes = phase_shifts(edges, ui_ps, law_ps, residual_ps)
    out = phase_statistics(leaf, divider)
    seeded = [high[c] for c in sorted(high) if c]
    out["phase_p0_p90_spread_ps"] = float(max(seeded) - min(seeded))
    out["phase_duty_codes"] = [codes[c] for c in sorted(codes)]
    return out


def phase_run(setup, coarse, fine, law_ps=None, residual_ps=0.0):
    """Runs the nominal deck and the seeded deck at a delay code; returns the
    mismatch figures."""
    deck = (ROOT / "bench" / "model_phase.sp").read_text()
    netlist = setup.netlist.read_text() + "".join(p.read_text() for p in setup.support)
    copies = [0] + check_mismatch_deck(deck, netlist)
    duty_deck = bool(re.search(r"^Xdcc\s", deck, re.MULTILINE))
    if duty_deck and law_ps is None:
        raise BenchError("the phase deck holds rx_dcc but the bench has no duty_ps_per_code")
    if not duty_deck and law_ps is not None:
        raise BenchError("duty_ps_per_code is given but the phase deck holds no rx_dcc")
    params = code_params(coarse, fine)
    gates = dly_gate_levels(setup.netlist.read_text(), coarse, fine)
    period = 4 * setup.ui_ps * 1e-12

    def gate_ic(copy_list):
        terms = [f"v(x{c}.xdly.{g})={{{level}*vdd}}" for c in copy_list for g, level in sorted(gates.items())]
        return [(".ic " if k == 0 else "+ ") + " ".join(terms[k:k + 8]) for k in range(0, len(terms), 8)]

    nominal = setup.raw("model_phase_nominal", lines=[params] + gate_ic([0]))
    volts, currents = line_state(nominal, period)
    waves = setup.raw("model_phase", lines=[params] + currents + gate_ic(copies)
                      + initial_conditions(volts, copies))
    lost = []
    edges = copy_edges(waves, copies, setup.vdd, period, lost=lost)
    for _, why in lost:
        print(f"phase deck: {why}", file=sys.stderr)
    out = phase_figures(edges, setup.ui_ps, law_ps, residual_ps)
    out["phase_lost_seeds"] = len(lost)
    return out


# -----------------------------------------------------------------------------
# residual slicer offsets
# -----------------------------------------------------------------------------

OFFSET_TABLE = ROOT / "bench" / "offset_residuals.txt"


def offset_residuals(corner, path=OFFSET_TABLE):
    """Each phase's mean residual slicer offset at the corner (mV), from the
    table that bench/gen_offset_residuals.py writes from offset bench runs."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing; it is written by bench/gen_offset_residuals.py")
    found = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 12:
            raise BenchError(f"{path}:{number}: {len(fields)} fields, 12 expected")
        if fields[0] != corner:
            continue
        if found is not None:
            raise BenchError(f"{path}: two lines for {corner}")
        try:
            values = [float(v) for v in fields[4:8]]
        except ValueError:
            raise BenchError(f"{path}:{number}: an offset is not a number") from None
        if not np.all(np.isfinite(values)):
            raise BenchError(f"{path}:{number}: an offset is not finite")
        found = {f"offset_residual_p{k}_mv": v for k, v in zip(PHASES, values)}
    if found is None:
        raise BenchError(f"{path} has no line for corner {corner}")
    return found


def tap_figures(waves, vdd):
    """String tap voltages in mV, from the operating point of model_taps.sp."""
    taps = []
    for k in range(STRING_TAPS):
        v = m.trace(waves, f"v(xvref.tap{k})")
        taps.append(float(v[-1]) * 1e3)
    if np.any(np.diff(taps) <= 0):
        raise BenchError("string taps are not monotonic")
    return taps


# largest change of a delay line's period over the measured cycle
DELAY_SETTLED_PS = 1.0

# model_dly.sp: its lines by (coarse, fine) code and its settling time, which
# must match the deck's tset
DELAY_LINES = {"c0f0": (0, 0), "c0f31": (0, 31), "c1f0": (1, 0), "c2f0": (2, 0),
               "c3f0": (3, 0), "c1f31": (1, 31), "c2f31": (2, 31), "c3f31": (3, 31)}
DELAY_TSET_NS = 1.4


def delay_table(waves, vdd, period, tset):
    """The delay table from model_dly.sp's waveforms, in the names of
    rx_dly_table.sp's measures: each line's first rising edge after tset,
    differences over code (0, 0) taken modulo the clock period, and settle_ps,
    the largest change of a line's period from the edge before."""
    t = m.trace(waves, "time")
    if t[-1] < tset + period:
        raise BenchError("the delay table ends before a period after its settling time")
    edge, settle = {}, 0.0
    for name in DELAY_LINES:
        rises = m.crossings(t, m.trace(waves, f"v(ck_{name})"), vdd / 2, rising=True,
                            after=tset - period)
        late = rises[rises >= tset]
        if late.size == 0 or rises[0] >= tset:
            raise BenchError(f"delay line {name} has no edge in the period before or after tset")
        edge[name] = late[0]
        settle = max(settle, abs(late[0] - rises[0] - period))

    def step(a, b):
        return float(np.mod(edge[b] - edge[a], period)) / 1e-12
    table = {"coarse1_ps": step("c0f0", "c1f0"), "coarse2_ps": step("c1f0", "c2f0"),
             "coarse3_ps": step("c2f0", "c3f0"), "step_mean_ps": step("c0f0", "c0f31") / 31,
             "settle_ps": settle / 1e-12}
    for c in (1, 2, 3):
        table[f"fine31_c{c}_ps"] = step(f"c{c}f0", f"c{c}f31")
    return table


def delay_ties(deck_text):
    """Checks that every line of model_dly.sp ties its fine pin and its three
    coarse thermometer pins (gc0 to gc2) to the levels of its code in
    DELAY_LINES: fine high at fine 31, coarse pin k high above coarse k."""
    lines = {}
    for fields in (line.split() for line in re.sub(r"\n\+", " ", deck_text).splitlines()):
        if len(fields) == 10 and fields[0].lower().startswith("xc") and fields[-1].lower() == "line":
            lines[fields[6].lower()] = [f.lower() for f in fields[2:6]]
    for name, (coarse, fine) in DELAY_LINES.items():
        ties = lines.get(f"ck_{name}")
        if ties is None:
            raise BenchError(f"the delay table deck has no line ck_{name}")
        expect = ["hi" if fine == 31 else "vss"] + ["hi" if coarse > k else "vss" for k in range(3)]
        if ties != expect:
            raise BenchError(f"the delay table deck ties ck_{name} to {' '.join(ties)}, "
                             f"not to code ({coarse}, {fine})")


# rx_dly for model_dly.sp
DELAY_CODE_PINS = ("fine0", "fine1", "fine2", "fine3", "fine4", "coarse0", "coarse1", "upd")
DELAY_CLOCK_PINS = ("ckb", "ck8", "ck8b")
LOAD_GATES = tuple(f"gt{k}" for k in range(1, 16)) + ("gf4", "gc0", "gc1", "gc2")
SUPPLIES = ("vdd", "vss")


def dly_loads(cells_text):
    """rx_dly_loads for model_dly.sp: rx_dly without the devices that only its
    code pins reach (the code latches and the thermometer decoder), whose ports
    take, in place of the code pins, the node that drives each load gate's
    ramp resistor, in the order of LOAD_GATES."""
    text = re.sub(r"\n\+", " ", cells_text)
    match = re.search(r"^\.subckt\s+rx_dly\s+(.*?)$(.*?)^\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise BenchError("the cells hold no rx_dly")
    ports = match.group(1).split()
    missing = [p for p in DELAY_CODE_PINS + DELAY_CLOCK_PINS + SUPPLIES if p not in ports]
    if missing:
        raise BenchError(f"rx_dly has no pin {', '.join(missing)}")

    elements = []
    for line in match.group(2).splitlines():
        fields = line.split("$", 1)[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].upper()
        if kind == "N" and len(fields) >= 5:
            nodes = fields[1:5]
        elif kind in "RC" and len(fields) >= 3:
            nodes = fields[1:3]
        else:
            raise BenchError(f"rx_dly holds {fields[0]}, which the derivation cannot place")
        elements.append((kind, fields[0], [n.lower() for n in nodes], line))

    # nodes that the code pins reach without a resistor
    cone = set(DELAY_CODE_PINS)
    grown = True
    while grown:
        grown = False
        for kind, _, nodes, _ in elements:
            inner = [n for n in nodes if n not in SUPPLIES]
            if kind != "R" and cone.intersection(inner) and not cone.issuperset(inner):
                cone.update(inner)
                grown = True
    reached = cone.intersection(DELAY_CLOCK_PINS)
    if reached:
        raise BenchError(f"the code pins reach {', '.join(sorted(reached))} in rx_dly")

    drive, kept, dropped = {}, [], 0
    for kind, name, nodes, line in elements:
        inner = [n for n in nodes if n not in SUPPLIES]
        if not cone.intersection(inner):
            kept.append(line)
        elif kind != "R":
            dropped += kind == "N"
        elif len(inner) == 2 and cone.issuperset(inner):
            raise BenchError(f"{name} lies inside rx_dly's code path")
        else:
            source, gate = (inner[0], inner[1]) if inner[0] in cone else (inner[1], inner[0])
            if gate not in LOAD_GATES or gate in drive:
                raise BenchError(f"{name} leaves rx_dly's code path at {gate}, not at one load gate")
            drive[gate] = source
            kept.append(line)
    missing = [g for g in LOAD_GATES if g not in drive]
    if missing:
        raise BenchError(f"no ramp resistor drives {', '.join(missing)} in rx_dly")
    if not dropped:
        raise BenchError("rx_dly holds no code latches or decoder")

    new_ports = []
    for port in ports:
        if "=" in port:
            new_ports.append(port)
        elif port == DELAY_CODE_PINS[0]:
            new_ports += [drive[g] for g in LOAD_GATES]
        elif port not in DELAY_CODE_PINS:
            new_ports.append(port)
    lines = ["* rx_dly without its code latches and decoder, written by scripts/model.py",
             ".subckt rx_dly_loads " + " ".join(new_ports)] + kept + [".ends rx_dly_loads"]
    return "\n".join(lines) + "\n"


def delay_figures(table):
    """Coarse delays at fine 0 and fine delays, in ps, over code (0, 0).

    The table gives either every code's delay over code (0, 0) (dly_c1_ps and
    on, dly_f1_ps to dly_f31_ps) or the steps of a two-bit coarse section and
    the mean fine step (coarse1_ps to coarse3_ps, step_mean_ps), with the
    settling of its lines (settle_ps).
    """
    if "dly_c1_ps" in table:
        coarse = [0.0]
        while f"dly_c{len(coarse)}_ps" in table:
            coarse.append(table[f"dly_c{len(coarse)}_ps"])
        missing = [k for k in range(1, 32) if f"dly_f{k}_ps" not in table]
        if missing:
            raise BenchError(f"the delay table has no fine code {missing[0]}")
        fine = [0.0] + [table[f"dly_f{k}_ps"] for k in range(1, 32)]
    else:
        if "settle_ps" not in table:
            raise BenchError("the delay table gives no settle_ps")
        if not 0 <= table["settle_ps"] <= DELAY_SETTLED_PS:
            raise BenchError(f"the delay lines have not settled ({table['settle_ps']:.3g} ps "
                             "change of period)")
        coarse = [0.0]
        while f"coarse{len(coarse)}_ps" in table:
            coarse.append(coarse[-1] + table[f"coarse{len(coarse)}_ps"])
        if "step_mean_ps" not in table:
            raise BenchError("the delay table gives no fine step")
        fine = [f * table["step_mean_ps"] for f in range(32)]
    if len(coarse) < 2:
        raise BenchError("the delay table gives no coarse step")
    if np.any(np.diff(coarse) <= 0) or np.any(np.diff(fine) <= 0):
        raise BenchError("the delay line is not monotonic")
    return coarse, fine


def fine_laws(table, coarse_codes):
    """Fine law at each coarse code above 0 from the delay table: linear over
    the coarse code's own fine range (fine31_cN_ps), in ps over its fine
    code 0."""
    laws = {}
    for c in range(1, coarse_codes):
        name = f"fine31_c{c}_ps"
        if name not in table:
            raise BenchError(f"the delay table gives no {name}")
        if not table[name] > 0:
            raise BenchError(f"the fine range at coarse {c} is not positive ({table[name]:g} ps)")
        laws[f"dly_fine_c{c}_ps"] = [f * table[name] / 31 for f in range(32)]
    return laws


TRIM_LEVELS_MV = (50, 200, 370)
BUS_FIGURES = tuple(f"offset_{s}_mv" for s in SLICERS) + tuple(
    f"trim_step_{level}_mv" for level in TRIM_LEVELS_MV) + (
    "trim_span_lo_mv", "trim_span_hi_mv", "clk_q_ps")
SEARCHES = ("x_off200", "x_lo200", "x_hi200", "x_lo50", "x_hi50", "x_lo370", "x_hi370")
SINGLE_FIGURES = BUS_FIGURES[len(SLICERS):] + ("offset_mv",) + SEARCHES

# model_slicer.sp moves each search at most 2 s0 from its start
SEARCH_REACH_MV = 128.0
SEARCH_LAST_STEP_MV = 0.125


def slicer_figures(table):
    """Slicer figures from the seventeen-slicer bus deck, whose offsets are
    each slicer's own in operation, or else from the single-slicer deck
    (model_slicer.sp), whose one offset stands for all seventeen."""
    if all(name in table for name in BUS_FIGURES):
        offsets = [table[f"offset_{s}_mv"] for s in SLICERS]
    elif all(name in table for name in SINGLE_FIGURES):
        for name in SEARCHES:
            if abs(table[name]) * 1e3 > SEARCH_REACH_MV - 2 * SEARCH_LAST_STEP_MV:
                raise BenchError(f"the slicer search {name} ends at the edge of its window")
        offsets = [table["offset_mv"]] * len(SLICERS)
    else:
        raise BenchError("the slicer deck gives neither set of slicer figures")
    steps = [table[f"trim_step_{level}_mv"] for level in TRIM_LEVELS_MV]
    span = [table["trim_span_lo_mv"], table["trim_span_hi_mv"]]
    clk_q = table["clk_q_ps"]
    if min(steps) <= 0:
        raise BenchError("a trim step is not positive")
    if not span[0] < 0 < span[1]:
        raise BenchError("the trim span does not straddle zero")
    if clk_q <= 0:
        raise BenchError("clock to q is not positive")
    return {"slicer_offset_mv": offsets, "trim_levels_mv": list(TRIM_LEVELS_MV),
            "trim_step_mv": steps, "trim_span_mv": span, "clk_q_ps": clk_q}


def slicer_deck():
    """The seventeen-slicer bus deck once it is in bench/, else model_slicer.sp."""
    return "rx_slicer_bus" if (ROOT / "bench" / "rx_slicer_bus.sp").is_file() else "model_slicer"


# -----------------------------------------------------------------------------
# slicer aperture
# -----------------------------------------------------------------------------

# rigs of model_aperture.sp and the pulse centre of each after the source
# clock's 50 % point
APERTURE_RIGS = {"m06": -6.0, "m03": -3.0, "p00": 0.0, "p03": 3.0, "p06": 6.0, "p09": 9.0,
                 "p12": 12.0, "p15": 15.0, "p18": 18.0, "p21": 21.0, "p24": 24.0, "p27": 27.0,
                 "p30": 30.0, "p33": 33.0, "p36": 36.0}
APERTURE_AMP_MV = 50.0
APERTURE_AREA_PS = 4.0
# The weights of a window that holds the whole aperture sum to one, because a
# step held over every position moves the trip point by its own height.
APERTURE_SUM_BAND = 0.15
APERTURE_LEVELS = (0.1, 0.9)
APERTURE_EDGE = 0.1


def aperture(taus_ps, weights):
    """10 to 90 % width and 50 % point of the cumulative sampling weight, in
    ps; weights are per ps of pulse area at each pulse position."""
    taus = np.asarray(taus_ps, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if taus.ndim != 1 or taus.shape != weights.shape or taus.size < 5:
        raise BenchError("the aperture needs five or more positions with a weight each")
    if not (np.all(np.isfinite(taus)) and np.all(np.isfinite(weights))):
        raise BenchError("an aperture position or weight is not finite")
    order = np.argsort(taus)
    taus, weights = taus[order], weights[order]
    steps = np.diff(taus)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-9 * np.ptp(taus):
        raise BenchError("the aperture positions are not evenly spaced and distinct")
    if max(abs(weights[0]), abs(weights[-1])) > APERTURE_EDGE * weights.max():
        raise BenchError("the sampling weight reaches the edge of the pulse window")
    total = float(np.sum(weights) * steps[0])
    if abs(total - 1.0) > APERTURE_SUM_BAND:
        raise BenchError(f"the sampling weights sum to {total:.3f}, not 1: the window "
                         "misses part of the aperture or the search did not settle")
    # cumulative weight at the cell edges, half a step either side of each position
    edges = np.concatenate([[taus[0] - steps[0] / 2], taus + steps[0] / 2])
    cumulative = np.concatenate([[0.0], np.cumsum(weights) * steps[0]]) / total
    points = []
    for level in APERTURE_LEVELS + (0.5,):
        above = np.nonzero(cumulative >= level)[0]
        if above.size == 0 or above[0] == 0 or np.any(cumulative[above[0]:] < level):
            raise BenchError(f"the cumulative weight crosses {level:g} more than once")
        k = above[0]
        points.append(float(np.interp(level, cumulative[k - 1:k + 1], edges[k - 1:k + 1])))
    return points[1] - points[0], points[2]


def aperture_figures(waves, vdd, ui_ps):
    """aperture_ps (10 to 90 % width of the slicer's sampling weight) and
    aperture_centre_ps (its 50 % point after the clock pin's 50 % point) from
    model_aperture.sp."""
    t = m.trace(waves, "time")
    base = float(m.trace(waves, "v(xnone.x)")[-1])
    taus, weights = [], []
    for name, tau in APERTURE_RIGS.items():
        x = float(m.trace(waves, f"v(x{name}.x)")[-1])
        taus.append(tau)
        weights.append((base - x) * 1e3 / APERTURE_AMP_MV / APERTURE_AREA_PS)
    width, centre = aperture(taus, weights)
    # pulses sit at the source clock's 50 % points, n clock periods after half a period
    period = 4 * ui_ps * 1e-12
    pin = rising_edges(t, m.trace(waves, "v(xnone.clk)"), vdd / 2, 0.0)
    source = period / 2 + period * np.rint((pin - period / 2) / period)
    lag = float(np.median(pin - source)) / 1e-12
    if not 0 <= lag < ui_ps:
        raise BenchError(f"the slicer clock pin lags its source by {lag:.2f} ps")
    return {"aperture_ps": width, "aperture_centre_ps": centre - lag}


def measure(setup, mismatch=True):
    """Runs every block deck at the corner; returns the figures. Without
    mismatch the clock path's mismatch and jitter decks are left out, which
    feed the timing margin alone."""
    nodes = slicer_nodes(ROOT / "lane" / "rx_bit.sp")
    figures = {"corner": setup.corner, "gbps": setup.gbps, "vdd_mv": setup.vdd * 1e3,
               "wire_scale": setup.wire_scale, "pulse_dt_ps": PULSE_DT_PS, "pulse_t0_ps": 0.0}

    # the shortest deck first, so a hand-off that never settles stops the
    # bench early
    figures["handoff_ps"] = handoff_figure(setup.raw("model_handoff"), setup.vdd, setup.ui_ps)

    # the slicer inputs are rx_bit's own nets, which follow its bus
    bus = sorted({f"v(xbit.{net})" for net in nodes.values()})
    bit_text = (ROOT / "lane" / "rx_bit.sp").read_text()
    pulse_ties((ROOT / "bench" / "model_pulse.sp").read_text(), bit_text)
    bit = setup.rundir / "rx_bit_pulse.sp"
    bit.write_text(pulse_bit(bit_text, setup.netlist.read_text()))
    support = [bit if path.name == "rx_bit.sp" else path for path in setup.support]
    if bit not in support:
        raise BenchError("the support files hold no rx_bit.sp")
    waves = setup.raw("model_pulse", bus, support=support)
    pulse = pulse_figures(waves, setup.vdd, setup.ui_ps, nodes)
    figures.update(pulse)
    others = rx_others_source(setup.gbps, CLOCK_TCK0_PS,
                              CLOCK_RESET_PS + CLOCK_STOP_CYCLES * 4 * setup.ui_ps)
    clock = setup.raw("model_clock", lines=[others])
    figures.update(clock_figures(clock, setup.vdd, setup.ui_ps))
    figures["duty_error_ps"] = duty_error(clock, setup.vdd, setup.ui_ps)
    figures.update(duty_figures(setup.figures("model_duty"), setup.vdd, setup.ui_ps))
    figures["tap_mv"] = tap_figures(setup.raw("model_taps"), setup.vdd)
    # the delay line runs on the clock rails, which sit below the board's supply
    figures["rx_supply_mv"] = 1e3 * die_supply(clock, clock_settled_s(setup.ui_ps))
    delay_ties((ROOT / "bench" / "model_dly.sp").read_text())
    loads = setup.rundir / "rx_dly_loads.sp"
    loads.write_text(dly_loads(setup.netlist.read_text()))
    rx_vdd = figures["rx_supply_mv"] / 1e3
    waves = setup.raw("model_dly", support=setup.support + [loads], vdd=rx_vdd)
    table = delay_table(waves, rx_vdd, 2 * setup.ui_ps * 1e-12,
                        DELAY_TSET_NS * setup.wire_scale * 1e-9)
    coarse, fine = delay_figures(table)
    figures["dly_coarse_ps"] = coarse
    figures["dly_fine_ps"] = fine
    figures.update(fine_laws(table, len(coarse)))
    figures.update(slicer_figures(setup.figures(slicer_deck())))
    figures["noise_mv_rms"] = NOISE_MV_RMS
    figures["rj_ps_rms"] = RJ_PS_RMS
    if mismatch:
        figures.update(offset_residuals(setup.corner))
    return figures


def measure_corner(rundir, corner="tt", overrides=None, command="scripts/model.py",
                   header=None, netlist=None, mismatch=True, characterise=False):
    """Measures the figures at the corner (the given header and cells, else the
    signoff ones when they are set) and writes rundir/corner.fig; returns its
    path, the figures and the CPU seconds of each deck. With mismatch the
    clock path's mismatch, jitter and aperture figures come from the clock
    table, or from their decks and into the table with characterise."""
    setup = Setup(corner, overrides or {}, rundir, header=header, netlist=netlist)
    figures = measure(setup, mismatch)
    comment = [f"Generated by scripts/model.py at {setup.corner} from the schematic.", command]
    path = setup.rundir / "corner.fig"
    if not mismatch:
        comment.append("Without the clock-path mismatch deck: no timing margin is read from it.")
        path.write_text(figures_text(figures, comment, LANE_REQUIRED))
        return path, figures, setup.cpu

    # The clock decks run at the trained delay code, so the logic trains once
    # on the other figures first.
    path.write_text(figures_text(figures, comment + ["Before the clock-path decks."],
                                 LANE_REQUIRED))
    codes_path = setup.rundir / "codes_trained.txt"
    run_model(["train", "--figures", path, "--no-search", "--no-margin",
               "--codes-out", codes_path])
    codes = read_codes(codes_path)
    if characterise:
        row = write_clock_row(setup, clock_characterisation(setup, codes, figures["duty_ps_per_code"]),
                              command)
    else:
        row = read_clock_row(setup)
    figures.update(row["figures"])
    figures["clock_table_code_differs"] = int(row["code"] != [codes["coarse"], codes["fine"]])
    comment.append(f"Clock-path mismatch, jitter and aperture from the clock table at delay code "
                   f"{row['code'][0]}, {row['code'][1]} ({row['run']}); the duty loop takes each "
                   "seed's detector residual as zero.")
    path.write_text(figures_text(figures, comment, REQUIRED))
    return path, figures, setup.cpu


# -----------------------------------------------------------------------------
# clock table
# -----------------------------------------------------------------------------

# The clock path's mismatch, jitter and aperture decks cost 12 to 18 CPU
# minutes a corner, so they run outside CI (make clock-table) and the model
# bench reads their figures here. Each row holds a hash of every file its
# decks read, and a row whose files have changed stops the bench.
CLOCK_TABLE = ROOT / "bench" / "clock_table.json"
CLOCK_CELLS = ("tx_ser41", "tx_drv", "rx_term", "rx_ckbuf", "rx_dly", "rx_dcc", "rx_div4p",
               "rx_dcd", "rx_div2g", "rx_cktree", "rx_ckloc", "rx_slicer")
CLOCK_FILES = ("bench/model_phase.sp", "bench/model_phase_nominal.sp", "bench/model_jitter.sp",
               "bench/model_aperture.sp", "channel/pdn.sp", "channel/package.sp",
               "lane/tx_bit.sp")
CLOCK_FIGURES = ("phase_sigma_p0_ps", "phase_sigma_p90_ps", "phase_sigma_p180_ps",
                 "phase_sigma_p270_ps", "phase_loss_ps", "phase_worst_seed_ps",
                 "phase_p0_p90_spread_ps", "phase_duty_codes", "phase_lost_seeds",
                 "clock_jitter_ps_rms", "clock_jitter_ps_pp", "clock_jitter_lp0_ps_rms",
                 "aperture_ps", "aperture_centre_ps")


def clock_key(header):
    """The corner as the header sets it: model file, temperature and params."""
    text = Path(header).read_text()
    models = sorted(Path(m_.group(1)).name for m_ in
                    re.finditer(r"^\.include\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))
    params = sr.read_params(header)
    names = ("temp", "vdd", "rscale", "cscale", "wire_scale", "gbps")
    missing = [n for n in names if n not in params]
    if not models or missing:
        raise BenchError(f"the header sets no {' or '.join(missing) or 'model file'}")
    return " ".join(models + [f"{n}={params[n]:g}" for n in names])


def clock_hash(root=ROOT):
    """sha256 over the cells and decks that the clock table's decks read."""
    digest = hashlib.sha256()
    for name in [f"cells/{c}.sp" for c in CLOCK_CELLS] + list(CLOCK_FILES):
        path = Path(root) / name
        if not path.is_file():
            raise BenchError(f"the clock table depends on {name}, which is missing")
        digest.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def clock_characterisation(setup, codes, law):
    """Runs the mismatch, jitter and aperture decks at the trained code."""
    out = phase_run(setup, codes["coarse"], codes["fine"], law, 0.0)
    code = {"coarse": codes["coarse"], "fine": codes["fine"]}
    sources = jitter_sources(setup.gbps, setup.vdd, CLOCK_TCK0_PS) + jitter_code_lines(code)
    sources.append(rx_others_source(setup.gbps, CLOCK_TCK0_PS, JITTER_RESET_PS
                                    + JITTER_STOP_CYCLES * 4 * setup.ui_ps))
    out.update(jitter_figures(setup.raw("model_jitter", lines=sources), setup.vdd, setup.ui_ps))
    out.update(aperture_figures(setup.raw("model_aperture"), setup.vdd, setup.ui_ps))
    return {"code": [codes["coarse"], codes["fine"]],
            "figures": {name: out[name] for name in CLOCK_FIGURES},
            "cpu_s": {k: v for k, v in setup.cpu.items()
                      if k in ("model_phase", "model_phase_nominal", "model_jitter", "model_aperture")}}


def load_clock_table(path=CLOCK_TABLE):
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as err:
        raise BenchError(f"cannot read the clock table {path}: {err}") from None
    if not isinstance(table, dict) or not isinstance(table.get("rows"), dict):
        raise BenchError(f"the clock table {path} holds no rows")
    return table


def read_clock_row(setup, path=CLOCK_TABLE, root=ROOT):
    """The clock table's row for the setup's corner; stops on a missing,
    garbled or stale row."""
    key = clock_key(setup.header)
    row = load_clock_table(path)["rows"].get(key)
    if row is None:
        raise BenchError(f"the clock table has no row for {key}; run make clock-table")
    if row.get("hash") != clock_hash(root):
        raise BenchError(f"the clock table's row for {key} is stale: a cell or deck it depends on "
                         "has changed since; run make clock-table")
    figures = row.get("figures", {})
    missing = [n for n in CLOCK_FIGURES if n not in figures]
    if missing or not isinstance(row.get("code"), list) or "run" not in row:
        raise BenchError(f"the clock table's row for {key} lacks {', '.join(missing) or 'code or run'}")
    for name, value in figures.items():
        values = value if isinstance(value, list) else [value]
        if not all(isinstance(v, (int, float)) and np.isfinite(v) for v in values):
            raise BenchError(f"the clock table's {name} for {key} is not a number")
    return row


def write_clock_row(setup, row, command, path=CLOCK_TABLE):
    """Puts the corner's row into the table and returns it; the corners run
    side by side, so the table is locked while it is read and written."""
    path = Path(path)
    row = dict(row, hash=clock_hash(), run=f"{setup.rundir.name}, {command}")
    with open(path.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        table = load_clock_table(path) if path.exists() else {
            "generated": "by scripts/model.py --characterise (make clock-table); do not edit",
            "rows": {}}
        table["rows"][clock_key(setup.header)] = row
        path.write_text(json.dumps(table, indent=1, sort_keys=True) + "\n")
    return row


# -----------------------------------------------------------------------------
# figures file
# -----------------------------------------------------------------------------

LANE_REQUIRED = ("corner", "gbps", "vdd_mv", "wire_scale", "pulse_dt_ps", "pulse_t0_ps",
                 "pulse_victim_mv", "pulse_xtalk_a_mv", "pulse_xtalk_b_mv", "bus_zero_mv",
                 "clock_delay_ps", "phase_error_ps", "dly_coarse_ps", "dly_fine_ps",
                 "slicer_offset_mv", "trim_levels_mv", "trim_step_mv", "trim_span_mv", "clk_q_ps",
                 "handoff_ps", "tap_mv", "noise_mv_rms", "rj_ps_rms", "duty_ps_per_code",
                 "duty_error_ps", "duty_detector_offset_ps")
MARGIN_FIGURES = tuple(f"phase_sigma_p{k}_ps" for k in PHASES) + ("phase_loss_ps",) + tuple(
    f"offset_residual_p{k}_mv" for k in PHASES) + ("phase_lost_seeds", "clock_jitter_ps_rms",
                                                    "clock_jitter_ps_pp", "aperture_ps")
REQUIRED = LANE_REQUIRED + MARGIN_FIGURES


def figures_text(figures, comment, required=REQUIRED):
    """Figures file text, one figure a line; every required figure must be
    there and every value finite."""
    missing = [name for name in required if name not in figures]
    if missing:
        raise BenchError(f"figures missing: {', '.join(missing)}")
    lines = [f"# {line}" for line in comment]
    for name, value in figures.items():
        if name == "corner":
            if not re.match(r"^[a-z]\w*$", str(value)):
                raise BenchError(f"corner {value!r} is not a word")
            lines.append(f"{name:<21} {value}")
            continue
        values = np.atleast_1d(np.asarray(value, dtype=float))
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise BenchError(f"figure {name} is empty or not finite")
        lines.append(f"{name:<21} " + " ".join(f"{v:.6g}" for v in values))
    return "\n".join(lines) + "\n"


def read_figures(path):
    """Figures file back into a dict of word or number lists."""
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, *values = line.split()
        if not values:
            raise BenchError(f"{path}:{number}: {name} has no value")
        if name == "corner":
            figures[name] = values[0]
            continue
        try:
            figures[name] = [float(v) for v in values]
        except ValueError:
            raise BenchError(f"{path}:{number}: {name} is not numeric") from None
    return figures


# -----------------------------------------------------------------------------
# link model
# -----------------------------------------------------------------------------

def model_binary():
    """The link model, built from model/ when it is not there yet."""
    given = os.environ.get("BEDEYE_MODEL")
    path = Path(given or ROOT / "build/model/bedeye_model")
    if not given and not path.is_file() and (ROOT / "model/Makefile").is_file():
        proc = subprocess.run(["make", "-s", "-C", str(ROOT / "model")],
                              capture_output=True, text=True)
        if proc.returncode != 0:
            raise BenchError(f"building the model failed:\n{proc.stdout}{proc.stderr}")
    if not path.is_file():
        raise BenchError(f"no link model at {path}; it is built by make -C model")
    return path


def run_model(args):
    proc = subprocess.run([str(model_binary())] + [str(a) for a in args],
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise BenchError(f"the model exited {proc.returncode}:\n{proc.stdout}{proc.stderr}")
    try:
        return sr.parse_figures(proc.stdout)
    except sr.SimError as err:
        raise BenchError(str(err)) from None


def read_codes(path):
    """Codes file of one bit: coarse, fine, duty, 17 trims and 5 taps."""
    figures = read_figures(path)
    for name, count in (("coarse", 1), ("fine", 1), ("duty", 1), ("trim", len(SLICERS)),
                        ("tap", len(TAP_LINES))):
        if len(figures.get(name, [])) != count:
            raise BenchError(f"{path}: {name} needs {count} values")
    values = [v for name in ("coarse", "fine", "duty", "trim", "tap") for v in figures[name]]
    if any(v != int(v) or not 0 <= v <= 63 for v in values):
        raise BenchError(f"{path}: codes must be whole numbers 0 to 63")
    return {"coarse": int(figures["coarse"][0]), "fine": int(figures["fine"][0]),
            "duty": int(figures["duty"][0]),
            "trims": dict(zip(SLICERS, (int(v) for v in figures["trim"]))),
            "taps": dict(zip(("11", "10", "01", "00", "mon"), (int(v) for v in figures["tap"])))}


def write_codes(path, codes, bit=0):
    trims = " ".join(str(codes["trims"][s]) for s in SLICERS)
    taps = " ".join(str(codes["taps"][k]) for k in ("11", "10", "01", "00", "mon"))
    if not 0 <= codes["duty"] <= 63:
        raise BenchError(f"duty code {codes['duty']} is not 0 to 63")
    Path(path).write_text(f"bit    {bit}\ncoarse {codes['coarse']}\nfine   {codes['fine']}\n"
                          f"duty   {codes['duty']}\n"
                          f"trim   {trims}\ntap    {taps}\n")


def train(figures_path, rundir, bit=0, margin=True):
    """Trains the sixteen bits on the model; returns the rows and the codes of
    one bit, in the form that scripts/lane.py uses. Without margin the
    statistical eye is left out, which needs the mismatch decks' figures."""
    codes_path = Path(rundir) / "codes.txt"
    rows = run_model(["train", "--figures", figures_path, "--codes-bit", bit,
                      "--codes-out", codes_path] + ([] if margin else ["--no-margin"]))
    return rows, read_codes(codes_path)


def model_eye(figures_path, rundir, codes, victim, neighbour_a=None, neighbour_b=None,
              first=None, last=None, bit=0, spread=None):
    """Inner eye of the model in mV at the given codes and bits; spread, when
    given, is the jitter (ps) and noise (mV) peak-to-peak that replace the
    stated jitter."""
    rundir = Path(rundir)
    codes_path = rundir / "eye_codes.txt"
    bits_path = rundir / "eye_bits.txt"
    write_codes(codes_path, codes, bit)
    lines = ["victim " + " ".join(str(int(b)) for b in victim)]
    for name, bits in (("neighbour_a", neighbour_a), ("neighbour_b", neighbour_b)):
        if bits is not None:
            lines.append(f"{name} " + " ".join(str(int(b)) for b in bits))
    bits_path.write_text("\n".join(lines) + "\n")
    args = ["eye", "--figures", figures_path, "--codes", codes_path, "--bits", bits_path]
    if first is not None:
        args += ["--first", first]
    if last is not None:
        args += ["--last", last]
    if spread is not None:
        jitter_ps, noise_mv = spread
        args += ["--eye-jitter-ps-pp", f"{jitter_ps:.6g}", "--eye-noise-mv-pp", f"{noise_mv:.6g}"]
    rows = run_model(args)
    if "eye_height_mv" not in rows:
        raise BenchError("the model printed no eye_height_mv")
    return rows["eye_height_mv"]


# -----------------------------------------------------------------------------
# the lane bench's entry points
# -----------------------------------------------------------------------------

# An inner bit of the group, so that it has a neighbour on each side as the
# lane deck's bit has.
LANE_BIT = 8


def lane_codes(header, netlist, folder, bit=LANE_BIT, codes_file=None):
    """Measures the figures at the corner of the lane's header and cells,
    trains on the model, and returns the codes of the lane's bit as lists,
    or those of codes_file in their place."""
    # the mismatch deck feeds the timing margin alone, which the lane does not read
    path, _, cpu = measure_corner(folder, command="for the lane bench", header=header,
                                  netlist=netlist, mismatch=False)
    rows, codes = train(path, path.parent, bit, margin=False)
    if codes_file is not None:
        codes = read_codes(codes_file)
    return {"coarse": codes["coarse"], "fine": codes["fine"], "duty": codes["duty"],
            "trims": [codes["trims"][name] for name in SLICERS],
            "taps": [codes["taps"][key] for key in ("11", "10", "01", "00", "mon")],
            "figures": path, "rows": rows, "bit": bit, "cpu": cpu}


def lane_eye(header, netlist, folder, found, bits, first, last, neighbours=(None, None),
             spread=None):
    """The model's eye in volts at the codes lane_codes found, for the lane's
    sent bits and its neighbours' bits, with the lane's measured jitter and
    noise peak-to-peak when spread gives them, else the model's stated
    deterministic jitter."""
    codes = {"coarse": found["coarse"], "fine": found["fine"], "duty": found["duty"],
             "trims": dict(zip(SLICERS, found["trims"])),
             "taps": dict(zip(("11", "10", "01", "00", "mon"), found["taps"]))}
    height = model_eye(found["figures"], folder, codes, bits, neighbours[0], neighbours[1],
                       first, last, found["bit"], spread)
    return height * 1e-3


# -----------------------------------------------------------------------------
# command
# -----------------------------------------------------------------------------

def command_line(argv):
    """The command for the figures file's comment, without the work folder."""
    words, skip = [], False
    for word in argv:
        if skip:
            skip = False
        elif word == "--rundir":
            skip = True
        elif not word.startswith("--rundir="):
            words.append(word)
    return " ".join(["python3 scripts/model.py"] + words)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="model bench")
    parser.add_argument("corner", nargs="?", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("overrides", nargs="*", help="name=value")
    parser.add_argument("--rundir")
    parser.add_argument("--figures", help="write the figures file here as well")
    parser.add_argument("--figures-only", action="store_true",
                        help="stop after writing the figures file")
    parser.add_argument("--characterise", action="store_true",
                        help="run the clock path's mismatch, jitter and aperture decks and write "
                             "their row of bench/clock_table.json")
    args = parser.parse_args(argv)
    overrides = dict(item.split("=", 1) for item in args.overrides)
    tag = args.corner + "".join(f"-{k}{v}" for k, v in overrides.items())
    rundir = args.rundir or os.environ.get("SIGNOFF_DIR") or ROOT / "build/run/model" / tag

    try:
        path, figures, cpu = measure_corner(rundir, args.corner, overrides, command_line(argv),
                                            characterise=args.characterise)
        if args.figures:
            Path(args.figures).write_text(path.read_text())
        for name in ("bus_zero_mv", "clock_delay_ps", "clock_flight_ps", "handoff_ps", "clk_q_ps",
                     "pulse_phase_spread_mv", "duty_ps_per_code", "duty_error_ps",
                     "duty_detector_offset_ps", *MARGIN_FIGURES, "phase_worst_seed_ps",
                     "phase_p0_p90_spread_ps", "clock_jitter_lp0_ps_rms", "aperture_ps",
                     "aperture_centre_ps", "clock_table_code_differs"):
            print(f"{name} = {figures[name]:.6g}")
        print(f"pulse_peak_mv = {np.max(figures['pulse_victim_mv']):.6g}")
        for k, error in zip(PHASES, figures["phase_error_ps"]):
            print(f"phase_error_{k}_ps = {error:.6g}")
        for name, seconds in cpu.items():
            print(f"cpu_s_{name} = {seconds:.6g}")
        if args.figures_only:
            return 0
        rows, _ = train(path, path.parent)
    except (BenchError, sr.SimError, m.MeasureError, subprocess.TimeoutExpired) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1

    missing = [name for name in ROWS if name not in rows]
    for name in ROWS:
        if name in rows:
            print(f"{name} = {rows[name]:.6g}")
    print(f"rx_supply_mv = {figures['rx_supply_mv']:.6g}")
    print(f"cpu_s_total = {sr.process_cpu():.6g}")
    if missing:
        print(f"error: the model printed no {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

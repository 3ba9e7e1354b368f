# -----------------------------------------------------------------------------
# lane.py   transistor lane bench: codes, PRBS7 run, figures
# -----------------------------------------------------------------------------
"""The lane bench.

Under signoff the corner comes from $SIGNOFF_HEADER and the cells from
$SIGNOFF_NETLIST, and the work folder is $SIGNOFF_DIR. Outside it, give a
corner and overrides as for spicerun.py.
"""

import argparse
import json
import os
import re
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

# stimulus timing, in UI unless named otherwise
CK4_START_UI = 4
TX_RESET_UI = CK4_START_UI + 11
FIRST_WORD_UI = TX_RESET_UI
RX_RESET_UI = 24
UPD_UI = 10
SETTLE_BITS = 32
CHECK_WORDS = 16
LATENCY_MARGIN_UI = 20
TIMING_BITS = 48
TIMING_PULSE = 16
TIMING_TAIL_UI = 10

RAMP_PS = 200
CK4_EDGE_PS = 12.0
CK4_SOURCE_OHM = 100.0
DATA_SOURCE_OHM = 200.0
DATA_EDGE_PS = 15.0
NEIGHBOUR_OHM = 50.0
NEIGHBOUR_SEEDS = (0x15, 0x2A, 0x33, 0x4C)


class LaneError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# corner and folders
# -----------------------------------------------------------------------------

class Setup:
    def __init__(self, corner, overrides, rundir):
        self.rundir = Path(rundir).resolve()
        self.rundir.mkdir(parents=True, exist_ok=True)
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        else:
            self.header = self.rundir / "header.spice"
            self.netlist = self.rundir / "cells.spice"
            sr.write_header(self.header, corner, overrides)
            sr.write_netlist(self.netlist)
        params = sr.read_params(self.header)
        for key in ("vdd", "gbps", "wire_scale"):
            if key not in params:
                raise LaneError(f"the header sets no {key}")
        self.vdd = params["vdd"]
        self.gbps = params["gbps"]
        self.ui = 1e-9 / self.gbps
        support = sr.support_files()
        self.channel = [p for p in support if p.parent.name == "channel"]
        self.hierarchy = [p for p in support if p.parent.name == "lane"]

    def deck(self, name, expect=()):
        folder = self.rundir / Path(name).stem
        return sr.run_deck(ROOT / "bench" / name, folder, self.header, self.netlist,
                           self.channel + self.hierarchy, expect)


# -----------------------------------------------------------------------------
# codes from block and channel runs
# -----------------------------------------------------------------------------

def trim_code(offset_mv, step_mv):
    """Code that moves a slicer's trip point to zero; the trim law near code
    32 is trip(code) = offset_mv + (code - 32) * step_mv."""
    if step_mv <= 0:
        raise LaneError(f"trim step {step_mv} mV is not positive")
    return int(np.clip(32 - round(offset_mv / step_mv), 0, 63))


def tap_code(volts, vdd):
    """String tap k sits at (10 + k)/140 of vdd."""
    return int(np.clip(round(volts / vdd * 140 - 10), 0, 63))


def tap_volts(code, vdd):
    return (10 + code) / 140 * vdd


def pulse_cursors(time, bus, t_pulse, ui, pre=2, post=10):
    """Cursors of a pulse response around a sampling time, k = -pre .. post."""
    offsets = np.arange(-pre, post + 1)
    return offsets, m.sample(time, bus, t_pulse + offsets * ui)


def best_sampling_time(time, response, t_peak, ui, steps=64):
    """Time near the peak that leaves the widest eye with two DFE taps."""
    best = None
    for tau in t_peak + np.linspace(-0.5, 0.5, steps + 1) * ui:
        offsets, c = pulse_cursors(time, response, tau, ui)
        residual = np.abs(c[(offsets != 0) & (offsets != 1) & (offsets != 2)]).sum()
        eye = c[offsets == 0][0] - residual
        if best is None or eye > best[0]:
            best = (eye, tau)
    return best[1]


def thresholds(v_low, v_high, h1_volts, h2_volts):
    """v(d1, d2) = vmid + h1 (2 d1 - 1) + h2 (2 d2 - 1) with h the half cursor."""
    vmid = (v_low + v_high) / 2
    h1, h2 = h1_volts / 2, h2_volts / 2
    return {"11": vmid + h1 + h2, "10": vmid + h1 - h2,
            "01": vmid - h1 + h2, "00": vmid - h1 - h2, "mid": vmid}


def phase_shift(t_sample, edges, ui):
    """Delay to add to the clock so its edges land on the sampling grid."""
    if len(edges) == 0:
        raise LaneError("no clock edges to place")
    angles = 2 * np.pi * ((t_sample - np.asarray(edges)) % ui) / ui
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return (mean % (2 * np.pi)) / (2 * np.pi) * ui


def delay_code(shift_s, table):
    """Code whose extra delay over code (0, 0) is nearest the shift.

    table maps (coarse, fine) to delay in seconds relative to (0, 0). A shift
    and that shift plus whole UIs are equivalent for sampling, so the caller
    passes every candidate shift.
    """
    best = None
    for shift in np.atleast_1d(shift_s):
        for code, delay in table.items():
            error = abs(delay - shift)
            if best is None or error < best[0]:
                best = (error, code)
    return best[1], best[0]


# -----------------------------------------------------------------------------
# deck writing
# -----------------------------------------------------------------------------

def pwl(points):
    body = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"pwl({body})"


def bit_wave(bits, t0, ui, low, high, edge):
    """PWL points of an NRZ bit stream starting at t0."""
    points = [(0.0, high if bits[0] else low)]
    level = bits[0]
    for n, bit in enumerate(bits):
        if bit != level:
            t = t0 + n * ui
            points += [(t, high if level else low), (t + edge, high if bit else low)]
            level = bit
    return points


class Stimulus:
    """Bench sources of one lane run."""

    def __init__(self, setup, bits, codes, stop_ui, pad_start=None):
        """pad_start is the time of bit 0 at the transmit pad; without it the
        neighbours are quiet and the other bits draw only their DC current."""
        self.s = setup
        self.pad_start = pad_start
        self.bits = np.asarray(bits, dtype=int)
        self.codes = codes
        self.stop_ui = stop_ui

    def lines(self):
        ui, vdd = self.s.ui, self.s.vdd
        out = ["* four-phase transmit clock through its source resistance"]
        for k, name in enumerate(PHASES):
            period = 4 * ui
            start = (CK4_START_UI + k) * ui - CK4_EDGE_PS * 0.5e-12
            out.append(f"Vck{name} ck4s_{name} 0 pulse(0 {{vdd}} {start:.6g} {CK4_EDGE_PS}p "
                       f"{CK4_EDGE_PS}p {period / 2 - CK4_EDGE_PS * 1e-12:.6g} {period:.6g})")
            out.append(f"Rck{name} ck4s_{name} ck4_{name} {CK4_SOURCE_OHM:g}")
        out.append("")

        out.append("* resets and delay update strobe")
        for net, at in (("txrst_n", TX_RESET_UI), ("rxrst_n", RX_RESET_UI)):
            edge = [(0, 0), (at * ui - 7.5e-12, 0), (at * ui + 7.5e-12, vdd)]
            out.append(f"V{net} {net}s 0 {pwl(edge)}")
            out.append(f"R{net} {net}s {net} {DATA_SOURCE_OHM:g}")
        strobe = [(0, 0), (RAMP_PS * 1e-12, vdd), (UPD_UI * ui, vdd), (UPD_UI * ui + 20e-12, 0)]
        out.append(f"Vupd upd 0 {pwl(strobe)}")
        out.append("")

        out.append("* parallel data from the word logic, one stream per serialiser input")
        frame = 8 * ui
        t_first = FIRST_WORD_UI * ui - DATA_EDGE_PS * 0.5e-12
        nframes = int(np.ceil(len(self.bits) / 8))
        padded = np.zeros(nframes * 8, dtype=int)
        padded[:len(self.bits)] = self.bits
        for i in range(8):
            stream = padded[i::8]
            points = bit_wave(stream, t_first, frame, 0.0, vdd, DATA_EDGE_PS * 1e-12)
            out.append(f"Vd{i} ds{i} 0 {pwl(points)}")
            out.append(f"Rd{i} ds{i} d{i} {DATA_SOURCE_OHM:g}")
        out.append("")

        out.append("* neighbours of the data and clock traces, 50 ohm drivers and loads")
        count = len(self.bits) + 8
        for j, net in enumerate(("agg_da", "agg_db", "agg_ca", "agg_cb")):
            if self.pad_start is None:
                out.append(f"Vn{net} n_{net} 0 0")
            else:
                points = agg.neighbour_pwl(self.s.gbps, count, seed=NEIGHBOUR_SEEDS[j],
                                           vdd=vdd, delay_ps=self.pad_start * 1e12)
                out.append(agg.pwl_source(f"Vn{net}", f"n_{net}", "0", points))
            out.append(f"Rn{net} n_{net} {net} {NEIGHBOUR_OHM:g}")
            out.append(f"Rt{net} rx_{net} 0 {{50*rscale}}")
        out.append("")

        out.append("* fifteen other bits on each die supply")
        delay_ps = (self.pad_start or 0.0) * 1e12
        supplies = (("tx", agg.tx_supply_pwl(self.s.gbps, count, delay_ps=delay_ps)),
                    ("rx", agg.rx_supply_pwl(self.s.gbps, count, delay_ps=delay_ps)))
        for die, points in supplies:
            if self.pad_start is None:
                dc = points[0][1]
                out.append(f"Iagg_{die} vdd_{die} vss_{die} {dc:.6g}")
            else:
                out.append(agg.pwl_source(f"Iagg_{die}", f"vdd_{die}", f"vss_{die}", points))
        out.append("")

        out.append("* static codes from the logic, rising with the supply")
        for net, level in self.code_levels().items():
            if level:
                out.append(f"Vc_{net} {net} 0 pwl(0 0 {RAMP_PS}p {{vdd}})")
            else:
                out.append(f"Vc_{net} {net} 0 0")
        return out

    def code_levels(self):
        c = self.codes
        levels = {}
        for b in range(5):
            levels[f"fine{b}"] = (c["fine"] >> b) & 1
        levels["coarse0"] = c["coarse"] & 1
        levels["coarse1"] = (c["coarse"] >> 1) & 1
        for key, net in (("11", "c11"), ("10", "c10"), ("01", "c01"), ("00", "c00"),
                         ("mon", "cm")):
            for b in range(6):
                levels[f"{net}_{b}"] = (c["taps"][key] >> b) & 1
        for name in SLICERS:
            for b in range(6):
                levels[f"tr_{name}_{b}"] = (c["trims"][name] >> b) & 1
        levels["cal"] = 0
        levels["force"] = 0
        levels["sel1"] = 0
        levels["sel0"] = 0
        return levels


SAVED = (["v(xlane.xbit.lp0)", "v(xlane.xbit.lp90)", "v(xlane.xbit.lp180)",
          "v(xlane.xbit.lp270)", "v(xlane.xbit.lc2)", "v(xlane.xbit.bus)",
          "v(xlane.xbit.v11)", "v(xlane.xbit.v10)", "v(xlane.xbit.v01)",
          "v(xlane.xbit.v00)", "v(xlane.xbit.vmon)", "v(xlane.rxd)", "v(xlane.rxc)", "v(xlane.txd)",
          "v(vdd_tx)", "v(vss_tx)", "v(vdd_rx)", "v(vss_rx)"]
         + [f"v(xlane.xbit.bus_{i})" for i in (1, 2, 3)] + ["v(xlane.xbit.bus_end)"]
         + [f"v({s})" for s in ("e0", "o0", "e1", "o1", "e2", "o2", "e3", "o3", "em", "om")]
         + [f"i(v.xlane.vam_{g})" for g in ("txbit", "txsh", "rxbit", "rxsh")])


def delay_ramp_levels(codes):
    """Settled levels (0 or 1) of the load-gate ramps of rx_dly for a code:
    gt1..gt15 follow the thermometer of fine bits 0 to 3, gf4 fine bit 4, and
    gc0, gc1 the coarse bits."""
    low = codes["fine"] & 15
    levels = {f"gt{k}": int(low >= k) for k in range(1, 16)}
    levels["gf4"] = (codes["fine"] >> 4) & 1
    levels["gc0"] = codes["coarse"] & 1
    levels["gc1"] = (codes["coarse"] >> 1) & 1
    return levels


def write_lane_deck(setup, path, stimulus, title):
    top_ports = ROOT / "lane/lane_top.sp"
    ports = None
    for line in top_ports.read_text().splitlines():
        if line.startswith(".subckt lane_top"):
            ports = [p for p in line.split()[2:] if "=" not in p]
    if ports is None:
        raise LaneError("lane_top.sp has no .subckt line")
    stop = stimulus.stop_ui * setup.ui
    lines = [title]
    lines += [f".include {setup.header}", f".include {setup.netlist}"]
    lines += [f".include {p}" for p in setup.channel + setup.hierarchy]
    lines.append("")
    lines += stimulus.lines()
    lines.append("")
    lines.append("* the lane")
    lines.append("Xlane " + " ".join(ports) + " lane_top")
    lines.append("")
    lines.append("* The lane starts from a supply ramp, because the operating point of the")
    lines.append("* whole lane does not converge.")
    lines.append("* Threshold lines start at their taps, because 0.5 pF through the tap")
    lines.append("* tree takes nanoseconds to charge from 0 V.")
    taps = stimulus.codes["taps"]
    for key, net in (("11", "v11"), ("10", "v10"), ("01", "v01"), ("00", "v00"), ("mon", "vmon")):
        lines.append(f".ic v(xlane.xbit.{net})={tap_volts(taps[key], setup.vdd):.6g}")
    lines.append("* The delay code reaches the switched loads through RC ramps of about 1 ns;")
    lines.append("* they start at their settled levels so the sampling phase does not drift.")
    for node, level in delay_ramp_levels(stimulus.codes).items():
        lines.append(f".ic v(xlane.xdly.{node})={level * setup.vdd:.6g}")
    lines.append(".option method=gear klu reltol=3e-3 abstol=1e-10 vntol=3e-6")
    lines.append(f".tran 1p {stop:.6g} 0 2p uic")
    lines.append(".save time " + " ".join(SAVED))
    lines.append(".end")
    Path(path).write_text("\n".join(lines) + "\n")


def run_lane(setup, name, stimulus, title):
    folder = setup.rundir / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    write_lane_deck(setup, deck, stimulus, title)
    log, cpu = sr.ngspice_raw(deck, raw, folder)
    return m.read_raw(raw), cpu


# -----------------------------------------------------------------------------
# analysis
# -----------------------------------------------------------------------------

def clock_edges(waves, vdd, after=0.0):
    t = m.trace(waves, "time")
    edges = []
    for k in PHASES:
        v = m.trace(waves, f"v(xlane.xbit.lp{k})")
        edges.append(m.crossings(t, v, vdd / 2, rising=True, after=after))
    return edges


def bus_of_phase(k):
    index = PHASES.index(k) + 1
    return "v(xlane.xbit.bus_end)" if index >= 4 else f"v(xlane.xbit.bus_{index})"


def sampling_grid(t_star, n_pulse, ui):
    """Sampling time of sent bit n is t_star + (n - n_pulse) UI."""
    return lambda n: t_star + (np.asarray(n) - n_pulse) * ui


def timing_pattern():
    """Zeros, one isolated one, zeros, then a run of ones for the high level."""
    bits = np.zeros(TIMING_BITS, dtype=int)
    bits[TIMING_PULSE] = 1
    run = (2 * TIMING_PULSE, TIMING_BITS)
    bits[run[0]:run[1]] = 1
    return bits, TIMING_PULSE, run


def window_median(t, v, start, stop):
    mask = (t >= start) & (t <= stop)
    if not mask.any():
        raise LaneError("empty level window")
    return float(np.median(v[mask]))


def derive_codes(setup, waves, bits, n_pulse, run, launch, dly_table):
    """Thresholds from the isolated pulse, delay code from the clock edges."""
    ui, vdd = setup.ui, setup.vdd
    t = m.trace(waves, "time")
    bus = m.trace(waves, "v(xlane.xbit.bus)")

    v_low = window_median(t, bus, launch(n_pulse - 6), launch(n_pulse))
    # the run of ones starts 16 UI after the pulse, so the search stops short of it
    search = (t >= launch(n_pulse)) & (t <= launch(n_pulse + 14))
    t_peak = float(t[search][np.argmax(bus[search])])
    latency = t_peak - launch(n_pulse)
    v_high = window_median(t, bus, launch(run[1] - 4) + latency, launch(run[1] - 1) + latency)
    response = bus - v_low
    t_star = best_sampling_time(t, response, t_peak, ui)
    offsets, cursors = pulse_cursors(t, response, t_star, ui)
    c = dict(zip(offsets.tolist(), cursors.tolist()))

    levels = thresholds(v_low, v_high, c[1], c[2])
    taps = {key: tap_code(levels[key], vdd) for key in CANDIDATES}
    taps["mon"] = tap_code(levels["mid"], vdd)

    txd = m.trace(waves, "v(xlane.txd)")
    span = (t >= launch(n_pulse - 8)) & (t <= launch(n_pulse + 16))
    mid = (txd[span].min() + txd[span].max()) / 2
    rise = m.crossings(t, txd, mid, rising=True, after=launch(n_pulse - 8))
    if rise.size == 0:
        raise LaneError("the isolated pulse never reached the transmit pad")
    pad_start = float(rise[0]) - n_pulse * ui

    edges = np.sort(np.concatenate(clock_edges(waves, vdd, after=launch(n_pulse + 8))))
    shift = phase_shift(t_star, edges, ui)
    code, error = delay_code([shift, shift + ui], dly_table)
    return {"taps": taps, "coarse": code[0], "fine": code[1], "t_star": t_star,
            "latency": latency, "v_low": v_low, "v_high": v_high, "cursors": c,
            "levels": levels, "shift": shift, "placement_error": error,
            "pad_start": pad_start}


def received_words(waves, vdd, after, order):
    t = m.trace(waves, "time")
    lc2 = m.trace(waves, "v(xlane.xbit.lc2)")
    strobes = m.crossings(t, lc2, vdd / 2, rising=False, after=after)
    streams = {}
    for name in order:
        streams[name] = m.logic_levels(m.sample(t, m.trace(waves, f"v({name})"), strobes), vdd)
    return m.interleave(streams, order), strobes


def compare(waves, vdd, sent, after, checked):
    """Bit errors over `checked` bits, best of the two word orders."""
    best = None
    for order in (["e0", "e1", "e2", "e3", "o0", "o1", "o2", "o3"],
                  ["o0", "o1", "o2", "o3", "e0", "e1", "e2", "e3"]):
        received, _ = received_words(waves, vdd, after, order)
        if received.size < checked:
            raise LaneError(f"only {received.size} bits received, {checked} needed")
        window = received[:checked]
        shift, errors = m.align(window, sent, sent.size - checked)
        if best is None or errors < best[1]:
            best = (shift, errors, order)
    return best


def eye(waves, setup, sent, grid, first, last):
    """Inner eye at the slicer inputs against the threshold the DFE selects."""
    t = m.trace(waves, "time")
    margins, symbols = [], []
    line = {c: m.trace(waves, f"v(xlane.xbit.v{c})") for c in CANDIDATES}
    for k, edges in zip(PHASES, clock_edges(waves, setup.vdd)):
        bus = m.trace(waves, bus_of_phase(k))
        index = np.rint((edges - grid(0)) / setup.ui).astype(int)
        keep = (index >= max(first, 2)) & (index < last)
        edges, index = edges[keep], index[keep]
        levels = {c: m.sample(t, line[c], edges) for c in CANDIDATES}
        vsel = m.selected_threshold(levels, sent[index - 1], sent[index - 2])
        margins.append(m.sample(t, bus, edges) - vsel)
        symbols.append(sent[index])
    return m.eye_height(np.concatenate(margins), np.concatenate(symbols))


def energy(waves, setup, start, stop):
    t = m.trace(waves, "time")
    power = {}
    for group, die in (("txbit", "tx"), ("txsh", "tx"), ("rxbit", "rx"), ("rxsh", "rx")):
        volts = m.trace(waves, f"v(vdd_{die})") - m.trace(waves, f"v(vss_{die})")
        power[group] = m.mean_power(t, m.trace(waves, f"i(v.xlane.vam_{group})"), volts,
                                    start, stop)
    bit = power["txbit"] + power["rxbit"]
    shared = power["txsh"] + power["rxsh"]
    return m.energy_per_bit(bit, shared, setup.gbps), power


def transistors(paths, top):
    """Devices of top, expanded through the subcircuits in the given files."""
    own, children, current = {}, {}, None
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for line in text.splitlines():
            fields = re.split(r"\s\$", line, maxsplit=1)[0].split()
            if not fields:
                continue
            word = fields[0].lower()
            if word == ".subckt":
                current = fields[1]
                own[current], children[current] = 0, []
            elif word == ".ends":
                current = None
            elif current and word.startswith("n"):
                own[current] += 1
            elif current and word.startswith("x"):
                names = [f for f in fields[1:] if "=" not in f]
                children[current].append(names[-1])

    def count(name):
        if name not in own:
            raise LaneError(f"no subcircuit {name}")
        return own[name] + sum(count(child) for child in children[name])
    return count(top)


def dly_table_from(figures):
    """Delay of each (coarse, fine) code over code (0, 0), in seconds, from
    the coarse steps at fine 0 and the mean fine step."""
    coarse = np.cumsum([0.0] + [figures[f"coarse{c}_ps"] for c in (1, 2, 3)])
    step = figures["step_mean_ps"]
    if step <= 0 or np.any(np.diff(coarse) <= 0):
        raise LaneError("the delay line is not monotonic")
    return {(c, f): (coarse[c] + f * step) * 1e-12 for c in range(4) for f in range(32)}


def run(setup):
    ui = setup.ui

    # block decks at this corner
    slicer = setup.deck("rx_slicer_trim.sp", expect=("offset_mv", "trim_step_mv"))
    dly = setup.deck("rx_dly_table.sp", expect=("coarse1_ps", "coarse2_ps", "coarse3_ps",
                                          "step_mean_ps"))
    trims = {name: trim_code(slicer["offset_mv"], slicer["trim_step_mv"]) for name in SLICERS}

    def launch(n):
        return (FIRST_WORD_UI + np.asarray(n)) * ui

    # timing run at code (0, 0)
    bits, n_pulse, run_span = timing_pattern()
    first = {"fine": 0, "coarse": 0, "trims": trims,
             "taps": {key: 32 for key in CANDIDATES + ("mon",)}}
    stop = FIRST_WORD_UI + TIMING_BITS + TIMING_TAIL_UI
    waves, cpu_timing = run_lane(setup, "timing", Stimulus(setup, bits, first, stop),
                                 "lane timing run")
    codes = derive_codes(setup, waves, bits, n_pulse, run_span, launch, dly_table_from(dly))
    codes["trims"] = trims
    grid = sampling_grid(codes["t_star"], n_pulse, ui)

    # PRBS7 run
    sent_count = SETTLE_BITS + 8 * CHECK_WORDS + LATENCY_MARGIN_UI
    sent = m.prbs7(sent_count)
    stop = FIRST_WORD_UI + sent_count
    stimulus = Stimulus(setup, sent, codes, stop, pad_start=codes["pad_start"])
    waves, cpu_lane = run_lane(setup, "lane", stimulus, "lane PRBS7 run")
    shift, errors, order = compare(waves, setup.vdd, sent, float(grid(SETTLE_BITS)),
                                   8 * CHECK_WORDS)
    height = eye(waves, setup, sent, grid, SETTLE_BITS, SETTLE_BITS + 8 * CHECK_WORDS)
    pj, power = energy(waves, setup, float(launch(SETTLE_BITS)), float(launch(sent_count - 8)))

    files = [setup.netlist] + setup.channel + setup.hierarchy
    record = {"codes": {k: v for k, v in codes.items() if k != "levels"},
              "levels": codes["levels"], "order": order, "shift": shift, "power_w": power}
    (setup.rundir / "lane.json").write_text(json.dumps(record, indent=1, default=float))
    return {
        "bit_errors": errors,
        "bits_checked": 8 * CHECK_WORDS,
        "first_bit_checked": shift,
        "eye_height_mv": height * 1e3,
        "energy_pj_per_bit": pj,
        "cpu_s_per_bit": cpu_lane / stop,
        "cpu_s_timing": cpu_timing,
        "transistors": transistors(files, "lane_top"),
        "delay_coarse": codes["coarse"],
        "delay_fine": codes["fine"],
        "tap_v11": codes["taps"]["11"],
        "tap_v10": codes["taps"]["10"],
        "tap_v01": codes["taps"]["01"],
        "tap_v00": codes["taps"]["00"],
        "trim_code": trims["mon"],
        "h1_mv": codes["cursors"][1] * 1e3,
        "h2_mv": codes["cursors"][2] * 1e3,
        "c0_mv": codes["cursors"][0] * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor lane bench")
    parser.add_argument("corner", nargs="?", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("overrides", nargs="*", help="name=value")
    parser.add_argument("--rundir")
    args = parser.parse_args(argv)
    overrides = dict(item.split("=", 1) for item in args.overrides)
    tag = args.corner + "".join(f"-{k}{v}" for k, v in overrides.items())
    rundir = args.rundir or os.environ.get("SIGNOFF_DIR") or ROOT / "build/run/lane" / tag
    setup = Setup(args.corner, overrides, rundir)
    figures = run(setup)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

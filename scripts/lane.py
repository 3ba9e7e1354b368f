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
import subprocess
import sys
import threading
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
TAPS = CANDIDATES + ("mon",)

# stimulus timing, in UI unless named otherwise
CK4_START_UI      = 4
TX_RESET_UI       = CK4_START_UI + 11
FIRST_WORD_UI     = TX_RESET_UI
# The receive clock path starts early enough for its rails and edges to have
# settled by the first compared bit.
RX_RESET_UI       = 16
UPD_UI            = 10
CHECKED_BITS      = 127
SETTLE_BITS       = 24
LATENCY_UI        = 16
TIMING_BITS       = 48
TIMING_PULSE      = 16
TIMING_TAIL_UI    = 10
PULSE_GAP_UI      = 48
TRANSMIT_HEAD_BITS = 16

RAMP_PS           = 200
CK4_EDGE_PS       = 12.0
CK4_SOURCE_OHM    = 100.0
DATA_SOURCE_OHM   = 200.0
DATA_EDGE_PS      = 15.0
NEIGHBOUR_OHM     = 50.0
NEIGHBOUR_EDGE_PS = 15.0
SEEDED_NEIGHBOURS = (0x15, 0x2A)
OTHER_BITS        = 15
TABLE_STEP_PS     = 2.0
XTALK_STEP_PS     = 0.5
# The neighbours launch on the same ck4 phases as the victim; the window covers
# the skew of ck4 delivery and trace length between bits, which the group does
# not deskew.
NEIGHBOUR_WINDOW_PS = 15.0
NEIGHBOUR_STEP_PS   = 1.0
MAX_STEP_PS       = 2.0
# The stand-in derivation has no duty step and keeps the corrector's middle code.
STANDIN_DUTY      = 32


# energy probes of lane_top and the rail of each; rx_ckloc (rxck) belongs to the
# bit and the rest of the clock path (rxsh) to the shared part
ENERGY_GROUPS = (("txbit", "tx"), ("txsh", "tx"), ("rxbit", "rx"), ("rxck", "ck"), ("rxsh", "ck"))
BIT_GROUPS = ("txbit", "rxbit", "rxck")


class LaneError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# progress on stderr
# -----------------------------------------------------------------------------

class Progress:
    """Step names and transient progress, on stderr only."""

    def __init__(self, tag, stream=sys.stderr, every_s=30.0):
        self.tag = tag
        self.stream = stream
        self.every_s = every_s

    def say(self, text):
        print(f"lane {self.tag}: {text}", file=self.stream, flush=True)

    def step(self, text):
        self.say(text)

    def watch(self, name, raw, stop_s, process):
        """Reports how far the transient writing raw has got until process ends."""
        done = threading.Event()

        def loop():
            shown = -1
            while not done.wait(self.every_s):
                state = m.raw_progress(raw)
                if state is None:
                    continue
                percent = int(100 * state[1] / stop_s) if stop_s > 0 else 0
                if percent != shown:
                    shown = percent
                    self.say(f"{name} at {state[1] * 1e9:.2f} of {stop_s * 1e9:.2f} ns "
                             f"({percent} %), {child_cpu(process.pid):.0f} CPU s")

        thread = threading.Thread(target=loop, daemon=True)
        thread.start()
        return done


def child_cpu(pid):
    """CPU seconds used so far by a running process, 0 if unknown."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError):
        return 0.0


def ngspice_watched(deck, raw, rundir, stop_s, progress, name):
    """ngspice in batch mode with progress; returns (log, CPU seconds)."""
    rundir = Path(rundir).resolve()
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        (rundir / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nosdi {sr.OSDI}\n")
        env["SPICE_USERINIT_DIR"] = str(rundir)
    env["OMP_NUM_THREADS"] = "1"
    logfile = rundir / "ngspice.log"
    start = os.times()
    with logfile.open("w") as log:
        process = subprocess.Popen(["ngspice", "-b", "-r", str(raw), str(deck)], cwd=rundir,
                                   stdout=log, stderr=subprocess.STDOUT, env=env)
        done = progress.watch(name, raw, stop_s, process)
        code = process.wait()
        done.set()
    end = os.times()
    cpu = (end.children_user - start.children_user
           + end.children_system - start.children_system)
    text = logfile.read_text(errors="replace")
    if code != 0:
        raise LaneError(f"ngspice exited {code}; see {logfile}")
    bad = sr.FATAL.search(text)
    if bad:
        raise LaneError(f"ngspice reported '{bad.group(0)}'; see {logfile}")
    progress.say(f"{name} done, {cpu:.0f} CPU s")
    return text, cpu


# -----------------------------------------------------------------------------
# corner and folders
# -----------------------------------------------------------------------------

class Setup:
    def __init__(self, corner, overrides, rundir, progress=None, max_step_ps=MAX_STEP_PS):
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
        self.max_step_ps = float(max_step_ps)
        self.progress = progress or Progress(corner)
        support = sr.support_files()
        self.channel = [p for p in support if p.parent.name == "channel"]
        self.hierarchy = [p for p in support if p.parent.name == "lane"]
        self.cpu = {}

    def deck(self, name, expect=()):
        self.progress.step(f"block deck {name}")
        folder = self.rundir / Path(name).stem
        figures = sr.run_deck(ROOT / "bench" / name, folder, self.header, self.netlist,
                              self.channel + self.hierarchy, expect)
        self.cpu[Path(name).stem] = figures["cpu_s"]
        return figures

    def launch(self, n):
        """Time at which sent bit n leaves the serialiser inputs."""
        return (FIRST_WORD_UI + np.asarray(n)) * self.ui

    def includes(self):
        return ([f".include {self.header}", f".include {self.netlist}"]
                + [f".include {p}" for p in self.channel + self.hierarchy])

    def solver(self, stop_s):
        return [".option method=gear klu reltol=3e-3 abstol=1e-10 vntol=3e-6",
                f".tran 1p {stop_s:.6g} 0 {self.max_step_ps:g}p uic"]

    def transient(self, name, lines, stop_s):
        """Writes and runs one transient deck; returns (waves, CPU seconds)."""
        folder = self.rundir / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        raw = folder / f"{name}.raw"
        deck.write_text("\n".join(lines) + "\n")
        if raw.exists():
            raw.unlink()
        _, cpu = ngspice_watched(deck, raw, folder, stop_s, self.progress, name)
        self.cpu[name] = cpu
        return m.read_raw(raw), cpu


# -----------------------------------------------------------------------------
# trims, taps, thresholds and delay codes
# -----------------------------------------------------------------------------

def trim_code(offset_mv, step_mv):
    """Code that moves a slicer's trip point to zero; the trim law near code
    32 is trip(code) = offset_mv + (code - 32) * step_mv."""
    if step_mv <= 0:
        raise LaneError(f"trim step {step_mv} mV is not positive")
    return int(np.clip(32 - round(offset_mv / step_mv), 0, 63))


# String tap k sits at (STRING_OFFSET + k)/STRING_UNITS of vdd.
STRING_UNITS = 148
STRING_OFFSET = 6


def tap_code(volts, vdd):
    return int(np.clip(round(volts / vdd * STRING_UNITS - STRING_OFFSET), 0, 63))


def tap_volts(code, vdd):
    return (STRING_OFFSET + code) / STRING_UNITS * vdd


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
    """Bench sources of one lane run.

    Without aggressors the neighbours are quiet and the other bits draw only
    their DC current.
    """

    def __init__(self, setup, bits, codes, stop_ui, aggressors=None):
        self.s = setup
        self.bits = np.asarray(bits, dtype=int)
        self.codes = codes
        self.stop_ui = stop_ui
        self.aggressors = aggressors

    def lines(self):
        return (self.clocks() + self.resets() + self.data() + self.neighbours()
                + self.other_bits() + self.code_lines())

    def clocks(self):
        ui = self.s.ui
        out = ["* four-phase transmit clock through its source resistance"]
        for k, name in enumerate(PHASES):
            period = 4 * ui
            start = (CK4_START_UI + k) * ui - CK4_EDGE_PS * 0.5e-12
            out.append(f"Vck{name} ck4s_{name} 0 pulse(0 {{vdd}} {start:.6g} {CK4_EDGE_PS}p "
                       f"{CK4_EDGE_PS}p {period / 2 - CK4_EDGE_PS * 1e-12:.6g} {period:.6g})")
            out.append(f"Rck{name} ck4s_{name} ck4_{name} {CK4_SOURCE_OHM:g}")
        return out + [""]

    def resets(self, nets=("txrst_n", "rxrst_n")):
        ui, vdd = self.s.ui, self.s.vdd
        out = ["* resets and delay update strobe"]
        for net, at in (("txrst_n", TX_RESET_UI), ("rxrst_n", RX_RESET_UI)):
            if net not in nets:
                continue
            edge = [(0, 0), (at * ui - 7.5e-12, 0), (at * ui + 7.5e-12, vdd)]
            out.append(f"V{net} {net}s 0 {pwl(edge)}")
            out.append(f"R{net} {net}s {net} {DATA_SOURCE_OHM:g}")
        if "rxrst_n" in nets:
            strobe = [(0, 0), (RAMP_PS * 1e-12, vdd), (UPD_UI * ui, vdd),
                      (UPD_UI * ui + 20e-12, 0)]
            out.append(f"Vupd upd 0 {pwl(strobe)}")
        return out + [""]

    def data(self):
        ui, vdd = self.s.ui, self.s.vdd
        out = ["* parallel data from the word logic, one stream per serialiser input"]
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
        return out + [""]

    def neighbours(self):
        out = ["* neighbours of the data trace, 50 ohm drivers and loads"]
        for net in ("agg_da", "agg_db"):
            if self.aggressors is None:
                out.append(f"Vn{net} n_{net} 0 0")
            elif "seeded" in self.aggressors:
                out.append(agg.b_source(f"Bn{net}", f"n_{net}", "0",
                                        self.aggressors["seeded"][net], "V"))
            else:
                out.append(agg.b_source(f"Bn{net}", f"n_{net}", "0",
                                        self.aggressors["neighbour"], "V"))
            out.append(f"Rn{net} n_{net} {net} {NEIGHBOUR_OHM:g}")
            out.append(f"Rt{net} rx_{net} 0 {{50*rscale}}")
        return out + [""]

    def other_bits(self):
        count = len(self.bits) + 8
        # The other leaves run on the same tree edges, and with the worst-case
        # aggressors the other receivers see the lane bit's own data, so both
        # copy the lane bit's own current.
        leaves = ["* the other fifteen rx_ckloc on the clock rails",
                  f"Fagg_ck vdd_ck vss_ck v.xlane.vam_rxck {OTHER_BITS}"]
        receivers = agg.rx_supply_pwl(self.s.gbps, count)
        if self.aggressors is None:
            idle = agg.tx_supply_pwl(self.s.gbps, count)[0][1]
            return ["* fifteen other bits idle on each die supply",
                    f"Iagg_tx vdd_tx vss_tx {idle:.6g}",
                    f"Iagg_rx vdd_rx vss_rx {receivers[0][1]:.6g}"] + leaves + [""]
        table = self.aggressors
        if "seeded" in table:
            return ["* fifteen other bits, each its own PRBS7 with an averaged transition charge",
                    agg.b_source("Bagg_tx", "vdd_tx", "vss_tx", table["tx"], "I"),
                    agg.b_source("Bagg_rx", "vdd_rx", "vss_rx", receivers, "I")] + leaves + [""]
        return ["* fifteen other bits, each drawing the lane bit's own transmit current",
                "* and returning its termination current through vss_rx",
                agg.b_source("Bagg_txl", "vdd_tx", "vss_tx", table["local"], "I"),
                agg.b_source("Bagg_txp", "vdd_tx", "0", table["pad"], "I"),
                agg.b_source("Bagg_term", "0", "vss_rx", table["term"], "I"),
                "* their receivers, deciding the lane bit's own data",
                f"Fagg_rx vdd_rx vss_rx v.xlane.vam_rxbit {OTHER_BITS}"] + leaves + [""]

    def code_lines(self):
        out = ["* static codes from the logic, rising with the supply"]
        for net, level in self.code_levels().items():
            if level:
                out.append(f"Vc_{net} {net} 0 pwl(0 0 {RAMP_PS}p {{vdd}})")
            else:
                out.append(f"Vc_{net} {net} 0 0")
        return out

    def code_levels(self):
        c = self.codes
        levels = delay_code_levels(c, delay_lines(lane_ports()))
        for key, net in (("11", "c11"), ("10", "c10"), ("01", "c01"), ("00", "c00"),
                         ("mon", "cm")):
            for b in range(6):
                levels[f"{net}_{b}"] = (c["taps"][key] >> b) & 1
        for name in SLICERS:
            for b in range(6):
                levels[f"tr_{name}_{b}"] = (c["trims"][name] >> b) & 1
        for b in range(6):
            levels[f"duty{b}"] = (c["duty"] >> b) & 1
        levels["dcd_chop"] = 0
        levels["dcd_strobe"] = 0
        levels["cal"] = 0
        levels["force"] = 0
        levels["sel1"] = 0
        levels["sel0"] = 0
        return levels


SAVED = (["v(xlane.xbit.lp0)", "v(xlane.xbit.lp90)", "v(xlane.xbit.lp180)",
          "v(xlane.xbit.lp270)", "v(xlane.xbit.lc2)", "v(xlane.xbit.bus)",
          "v(xlane.xbit.v11)", "v(xlane.xbit.v10)", "v(xlane.xbit.v01)",
          "v(xlane.xbit.v00)", "v(xlane.xbit.vmon)", "v(xlane.rxd)", "v(xlane.rxc)", "v(xlane.txd)",
          "v(vdd_tx)", "v(vss_tx)", "v(vdd_rx)", "v(vss_rx)", "v(vdd_ck)", "v(vss_ck)"]
         + [f"v(xlane.xbit.bus_{i})" for i in (1, 2, 3)] + ["v(xlane.xbit.bus_end)"]
         + [f"v({s})" for s in ("e0", "o0", "e1", "o1", "e2", "o2", "e3", "o3", "em", "om")]
         + [f"i(v.xlane.vam_{g})" for g, _ in ENERGY_GROUPS])


def delay_lines(ports):
    """Number of (coarse, fine) thermometer lines of rx_dly on the lane's
    ports, or None when the lane still takes binary codes."""
    fine = [p for p in ports if re.fullmatch(r"fth\d+", p)]
    coarse = [p for p in ports if re.fullmatch(r"cth\d+", p)]
    if not fine:
        return None
    return len(coarse), len(fine)


def delay_code_range(lines):
    """Highest coarse and fine codes."""
    return (3, 31) if lines is None else lines


def delay_code_levels(codes, lines):
    """Levels (0 or 1) of the delay code lines. Thermometer line u of each
    section is high when its code exceeds u."""
    coarse, fine = codes["coarse"], codes["fine"]
    if lines is None:
        levels = {f"fine{b}": (fine >> b) & 1 for b in range(5)}
        levels["coarse0"] = coarse & 1
        levels["coarse1"] = (coarse >> 1) & 1
        return levels
    levels = {f"fth{u}": int(fine > u) for u in range(lines[1])}
    levels.update({f"cth{u}": int(coarse > u) for u in range(lines[0])})
    return levels


def delay_ramp_levels(codes, lines=None):
    """Settled levels (0 or 1) of the load-gate ramps of rx_dly for a code.
    Binary lines: gt1..gt15 follow the thermometer of fine bits 0 to 3, gf4
    fine bit 4, and gc0 to gc2 the thermometer of the coarse code (gc u high
    when the code exceeds u). Thermometer lines: gf u and gc u follow line u."""
    if lines is not None:
        levels = {f"gf{u}": int(codes["fine"] > u) for u in range(lines[1])}
        levels.update({f"gc{u}": int(codes["coarse"] > u) for u in range(lines[0])})
        return levels
    low = codes["fine"] & 15
    levels = {f"gt{k}": int(low >= k) for k in range(1, 16)}
    levels["gf4"] = (codes["fine"] >> 4) & 1
    levels.update({f"gc{u}": int(codes["coarse"] > u) for u in range(3)})
    return levels


def lane_ports():
    for line in (ROOT / "lane/lane_top.sp").read_text().splitlines():
        if line.startswith(".subckt lane_top"):
            return [p for p in line.split()[2:] if "=" not in p]
    raise LaneError("lane_top.sp has no .subckt line")


def lane_deck(setup, stimulus, title, self_bias):
    """Deck text of a whole-lane transient."""
    lines = [title] + setup.includes() + [""]
    lines += stimulus.lines()
    lines += ["", "* the lane", "Xlane " + " ".join(lane_ports()) + " lane_top", ""]
    lines.append("* The lane starts from a supply ramp, because the operating point of the")
    lines.append("* whole lane does not converge.")
    lines.append("* Threshold lines start at their taps, because 0.5 pF through the tap")
    lines.append("* tree takes nanoseconds to charge from 0 V.")
    taps = stimulus.codes["taps"]
    for key, net in (("11", "v11"), ("10", "v10"), ("01", "v01"), ("00", "v00"), ("mon", "vmon")):
        lines.append(f".ic v(xlane.xbit.{net})={tap_volts(taps[key], setup.vdd):.6g}")
    lines.append("* The delay code reaches the switched loads through RC ramps of about 1 ns;")
    lines.append("* they start at their settled levels so the sampling phase does not drift.")
    for node, level in delay_ramp_levels(stimulus.codes, delay_lines(lane_ports())).items():
        lines.append(f".ic v(xlane.xdly.{node})={level * setup.vdd:.6g}")
    lines.append("* The duty corrector's ladder filter starts at its level for the duty code.")
    lines.append(f".ic v(xlane.xdcc.l5)={dcc_ladder_volts(stimulus.codes['duty'], setup.vdd):.6g}")
    lines.append("* The forwarded-clock buffer self-biases through 40 kohm; its input and")
    lines.append("* first stage start at that cell's own operating point.")
    for node in ("x", "y1"):
        lines.append(f".ic v(xlane.xckbuf.{node})={self_bias:.6g}")
    lines += setup.solver(stimulus.stop_ui * setup.ui)
    lines.append(".save time " + " ".join(SAVED))
    lines.append(".end")
    return lines


def dcc_ladder_volts(code, vdd):
    """Settled level of rx_dcc's ladder node at a duty code, with ck8bi at a
    mean of half the supply: its 20.35k ladder of inverted bits meets 50k to
    the slicer node, which 20.2k ties to ck8bi."""
    ladder, dac, shaper = 1 / 20.35e3, 1 / 50e3, 1 / 20.2e3
    denominator = ladder + dac - dac ** 2 / (shaper + dac)
    return vdd * (ladder * (63 - code) / 64 + shaper * dac / (shaper + dac) / 2) / denominator


def ckbuf_self_bias(setup):
    """Operating point of rx_ckbuf's self-biased first stage at the corner."""
    folder = setup.rundir / "ckbuf_bias"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "ckbuf_bias.sp"
    deck.write_text("\n".join(["rx_ckbuf self-bias point"] + setup.includes() + [
        "Vdd vdd 0 {vdd}",
        "Vin pad 0 0",
        "Xbuf pad ckb vdd 0 rx_ckbuf",
        ".op",
        ".control",
        "run",
        "print v(xbuf.x)",
        ".endc",
        ".end"]) + "\n")
    log, cpu = sr.ngspice(deck, folder)
    setup.cpu["ckbuf_bias"] = cpu
    return self_bias_from(log, setup.vdd)


def self_bias_from(log, vdd):
    found = re.search(r"^v\(xbuf\.x\)\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if not found:
        raise LaneError("the self-bias deck printed no v(xbuf.x)")
    try:
        volts = float(found.group(1))
    except ValueError:
        raise LaneError(f"garbled self-bias point {found.group(1)!r}") from None
    if not 0 < volts < vdd:
        raise LaneError(f"self-bias point {volts} V lies outside the supply")
    return volts


def run_lane(setup, name, stimulus, title, self_bias):
    lines = lane_deck(setup, stimulus, title, self_bias)
    return setup.transient(name, lines, stimulus.stop_ui * setup.ui)


# -----------------------------------------------------------------------------
# transmit run: aggressor currents and crosstalk
# -----------------------------------------------------------------------------

def transmit_bits(sent):
    """Sent bits, then an isolated victim pulse and an isolated neighbour pulse
    on quiet lines. Returns (victim bits, neighbour bits, victim pulse index,
    neighbour pulse index)."""
    victim_pulse = len(sent) + PULSE_GAP_UI
    neighbour_pulse = victim_pulse + PULSE_GAP_UI
    total = neighbour_pulse + PULSE_GAP_UI
    victim = np.zeros(total, dtype=int)
    victim[:len(sent)] = sent
    victim[victim_pulse] = 1
    neighbour = np.zeros(total, dtype=int)
    neighbour[neighbour_pulse] = 1
    return victim, neighbour, victim_pulse, neighbour_pulse


def transmit_deck(setup, victim, neighbour, pad_start, stop_s):
    """The lane's transmit bit into the package and an RX termination, with
    current probes on its supply, its return and the termination."""
    stimulus = Stimulus(setup, victim, None, stop_s / setup.ui)
    lines = ["lane transmit run"] + setup.includes() + [""]
    lines += ["* supplies and current probes",
              f"Vsup vdd_tx 0 pwl(0 0 {RAMP_PS}p {{vdd}})",
              f"Vsup_rx vdd_rx 0 pwl(0 0 {RAMP_PS}p {{vdd}})",
              "Vam_bit vdd_tx vdd_bit 0",
              "Vrt_bit vss_bit 0 0",
              "Vterm vss_term 0 0", ""]
    lines += stimulus.clocks() + stimulus.resets(("txrst_n",)) + stimulus.data()
    points = agg.pattern_pwl(neighbour, setup.gbps, setup.vdd, NEIGHBOUR_EDGE_PS,
                             max(pad_start * 1e12 - NEIGHBOUR_EDGE_PS / 2, 0.0))
    lines += ["* neighbour a pulses once, neighbour b is quiet",
              agg.b_source("Bnagg_a", "n_agg_a", "0", points, "V"),
              f"Rnagg_a n_agg_a agg_a {NEIGHBOUR_OHM:g}",
              f"Rnagg_b agg_b 0 {NEIGHBOUR_OHM:g}",
              "Rtagg_a rx_agg_a 0 {50*rscale}",
              "Rtagg_b rx_agg_b 0 {50*rscale}", ""]
    lines += ["* transmitter, package and termination",
              "Xtxsync ck4_0 ck4_180 txrst_n txrst_leaf vdd_tx 0 tx_rstsync",
              "Xtxbit d0 d1 d2 d3 d4 d5 d6 d7 txrst_leaf ck4_0 ck4_90 ck4_180 ck4_270 txd "
              "vdd_bit vss_bit tx_bit",
              "Xpkg txd agg_a agg_b rxd rx_agg_a rx_agg_b package",
              "Xterm rxd vdd_rx vss_term rx_term", ""]
    lines += setup.solver(stop_s)
    lines.append(".save time v(txd) v(rxd) v(agg_a) i(vam_bit) i(vrt_bit) i(vterm)")
    lines.append(".end")
    return lines


def pad_launch(t, txd, n, setup):
    """Time of bit 0 at the transmit pad, from the rising edge of pulse n."""
    span = (t >= setup.launch(n - 8)) & (t <= setup.launch(n + 16))
    if not span.any():
        raise LaneError("the transmit run does not reach the isolated pulse")
    mid = (txd[span].min() + txd[span].max()) / 2
    rise = m.crossings(t, txd, mid, rising=True, after=float(setup.launch(n - 2)))
    if rise.size == 0:
        raise LaneError("the isolated pulse never reached the transmit pad")
    return float(rise[0]) - n * setup.ui


def neighbour_lag(t, pad, source_mid, ui):
    """Time from the neighbour source's 50 % point to its transmit pad's, for
    the rising edge of an isolated pulse; the pad's 50 % level is taken
    between its level before the pulse and its peak within one UI."""
    t = np.asarray(t, dtype=float)
    pad = np.asarray(pad, dtype=float)
    before = (t >= source_mid - 2 * ui) & (t <= source_mid - ui / 2)
    within = (t >= source_mid - ui / 2) & (t <= source_mid + ui)
    if before.sum() < 2 or within.sum() < 2:
        raise LaneError("the neighbour pulse lies outside the transmit run")
    low = float(np.median(pad[before]))
    high = float(pad[within].max())
    if high - low < 0.1:
        raise LaneError(f"the neighbour pulse reaches only {1e3 * (high - low):.1f} mV at its pad")
    rise = m.crossings(t, pad, (low + high) / 2, rising=True, after=source_mid - ui / 2)
    if rise.size == 0 or rise[0] > source_mid + ui:
        raise LaneError("the neighbour pad does not cross its 50 % level within one UI")
    lag = float(rise[0]) - source_mid
    if not -ui / 2 < lag < ui / 2:
        raise LaneError(f"the neighbour pad lags its source by {lag * 1e12:.1f} ps")
    return lag


def pulse_at(t, v, start):
    """Response with the level of the 1 ns before start removed."""
    base = window_median(t, v, start - 1e-9, start)
    return v - base


def transmit_run(setup, sent):
    """Runs the transmit deck; returns aggressor tables and cursors at the RX pad."""
    ui = setup.ui
    victim, neighbour, n_victim, n_neighbour = transmit_bits(sent)
    stop = float(setup.launch(len(victim)))
    # The neighbour pulse is placed before the victim's pad time is known, so
    # its cursors are read at the victim's sampling points moved by the
    # difference.
    first_guess = float(setup.launch(0))
    lines = transmit_deck(setup, victim, neighbour, first_guess, stop)
    waves, _ = setup.transient("transmit", lines, stop)
    t = m.trace(waves, "time")
    txd = m.trace(waves, "v(txd)")
    rxd = m.trace(waves, "v(rxd)")
    pad_start = pad_launch(t, txd, n_victim, setup)

    victim_response = pulse_at(t, rxd, pad_start + n_victim * ui)
    search = (t >= pad_start + n_victim * ui) & (t <= pad_start + (n_victim + 12) * ui)
    t_peak = float(t[search][np.argmax(victim_response[search])])
    offsets = np.arange(-2, 11)
    victim_cursors = m.sample(t, victim_response, t_peak + offsets * ui)
    moved = first_guess - pad_start
    # The PRBS run starts each neighbour edge this much earlier, so that its
    # 50 % point at the transmit pad meets the victim's, as two drivers on the
    # same ck4 phases would.
    lag = neighbour_lag(t, m.trace(waves, "v(agg_a)"), first_guess + n_neighbour * ui, ui)
    xtalk = pulse_at(t, rxd, first_guess + n_neighbour * ui)
    aligned = t_peak + (n_neighbour - n_victim) * ui + moved + lag
    xtalk_cursors = m.sample(t, xtalk, aligned + offsets * ui)

    # The crosstalk is kept as a waveform around the victim's sampling points,
    # so that the neighbours' other alignments are read off it.
    start = (offsets[0] - 1) * ui
    span = start + XTALK_STEP_PS * 1e-12 * np.arange(
        int(round((offsets[-1] - offsets[0] + 2) * ui / (XTALK_STEP_PS * 1e-12))) + 1)
    xtalk_wave = {"start": start, "step": XTALK_STEP_PS * 1e-12,
                  "values": m.sample(t, xtalk, aligned + span).tolist()}

    # the tables hold their level at the transmit reset release before it,
    # so the other bits do not repeat this deck's own power-up transient
    grid = np.arange(0.0, float(setup.launch(len(sent) + 4)), TABLE_STEP_PS * 1e-12)
    held = np.maximum(grid, TX_RESET_UI * ui)
    # The bit's current into vss stays on the die, where the decap serves
    # its spikes; only the rest leaves through the pad and returns through
    # the termination.
    supply = m.trace(waves, "i(vam_bit)")
    local = m.trace(waves, "i(vrt_bit)")
    currents = {"local": local, "pad": supply - local, "term": m.trace(waves, "i(vterm)")}
    tables = {}
    for key, current in currents.items():
        values = OTHER_BITS * np.interp(held, t, current)
        values[np.abs(values) < 1e-12] = 0.0
        tables[key] = list(zip(grid.tolist(), values.tolist()))
    return {"pad_start": pad_start, "flight": t_peak - (pad_start + n_victim * ui),
            "neighbour_lag": lag,
            "victim": dict(zip(offsets.tolist(), victim_cursors.tolist())),
            "xtalk": dict(zip(offsets.tolist(), xtalk_cursors.tolist())),
            "xtalk_wave": xtalk_wave, "tables": tables}


def xtalk_at(wave, ui, offsets, shift):
    """Crosstalk cursors with the neighbours' edges moved later by shift."""
    values = np.asarray(wave["values"], dtype=float)
    times = wave["start"] + wave["step"] * np.arange(values.size)
    at = np.asarray(offsets, dtype=float) * ui - shift
    if values.size < 2 or at.min() < times[0] or at.max() > times[-1]:
        raise LaneError(f"shift {shift * 1e12:.1f} ps runs off the crosstalk waveform")
    return dict(zip([int(k) for k in offsets], np.interp(at, times, values).tolist()))


def neighbour_shifts():
    """Alignments of the neighbours' edges against the victim's, in seconds,
    nearest first, so that of two equal eyes the smaller shift is kept."""
    steps = np.arange(-NEIGHBOUR_WINDOW_PS, NEIGHBOUR_WINDOW_PS + 0.5, NEIGHBOUR_STEP_PS)
    return (steps[np.argsort(np.abs(steps), kind="stable")] * 1e-12).tolist()


def aggressor_sources(setup, sent, transmit):
    """Neighbour pattern, alignment and current tables of a PRBS run."""
    victim = transmit["victim"]
    offsets = sorted(victim)
    sign, shift = agg.worst_neighbour(
        victim, lambda s: xtalk_at(transmit["xtalk_wave"], setup.ui, offsets, s),
        neighbour_shifts())
    data = agg.neighbour_data(list(sent) + [sent[-1]] * 8, sign)
    delay_ps = max((transmit["pad_start"] - transmit["neighbour_lag"] + shift) * 1e12
                   - NEIGHBOUR_EDGE_PS / 2, 0.0)
    table = dict(transmit["tables"])
    table["neighbour"] = agg.pattern_pwl(data, setup.gbps, setup.vdd, NEIGHBOUR_EDGE_PS,
                                         delay_ps)
    return table, sign, shift


def other_bits_peak(table):
    """Peak current of the fifteen other bits on the TX die, in amperes."""
    if "seeded" in table:
        return max(value for _, value in table["tx"])
    return max(a[1] + b[1] for a, b in zip(table["local"], table["pad"]))


def neighbour_bits(sent, table, sign):
    """Bits of the data trace's two neighbours, as the sources send them."""
    count = len(sent) + 8
    if "seeded" in table:
        return tuple(agg.prbs7(count, seed) for seed in SEEDED_NEIGHBOURS[:2])
    data = agg.neighbour_data(list(sent) + [sent[-1]] * 8, sign)
    return data, data


def seeded_sources(setup, sent, transmit):
    """The first lane's aggressors: each neighbour its own PRBS7, and the other
    bits' transitions drawing an averaged charge on the TX die."""
    count = len(sent) + 8
    delay_ps = transmit["pad_start"] * 1e12
    nets = ("agg_da", "agg_db")
    neighbours = {net: agg.neighbour_pwl(setup.gbps, count, seed=seed, vdd=setup.vdd,
                                         delay_ps=delay_ps)
                  for net, seed in zip(nets, SEEDED_NEIGHBOURS)}
    return {"seeded": neighbours, "tx": agg.tx_supply_pwl(setup.gbps, count, delay_ps=delay_ps)}


# -----------------------------------------------------------------------------
# codes: from the training logic on the model, or the stand-in
# -----------------------------------------------------------------------------

def codes_from_lists(coarse, fine, trims, taps, top=(3, 31), duty=None):
    """Codes of the lane's bit from the model's lists: trims in slicer order
    s11p0 .. s00p270 mon, taps in the order c11 c10 c01 c00 cm. top holds the
    highest coarse and fine codes."""
    trims, taps = list(trims), list(taps)
    if len(trims) != len(SLICERS) or len(taps) != len(TAPS):
        raise LaneError(f"{len(trims)} trims and {len(taps)} taps, "
                        f"{len(SLICERS)} and {len(TAPS)} expected")
    if duty is None:
        raise LaneError("no duty code: the codes need a duty line")
    for name, value, highest in ([("coarse", coarse, top[0]), ("fine", fine, top[1]),
                                  ("duty", duty, 63)]
                                 + [(s, v, 63) for s, v in zip(SLICERS, trims)]
                                 + [(f"tap {k}", v, 63) for k, v in zip(TAPS, taps)]):
        if isinstance(value, bool) or int(value) != value or not 0 <= value <= highest:
            raise LaneError(f"code {name} = {value!r} is not an integer from 0 to {highest}")
    return {"coarse": int(coarse), "fine": int(fine), "duty": int(duty),
            "trims": {s: int(v) for s, v in zip(SLICERS, trims)},
            "taps": {k: int(v) for k, v in zip(TAPS, taps)}}


def pulse_eye(cursors, v_low, taps, vdd, sent, first, last):
    """Eye of a linear channel with these cursors against the thresholds of
    the taps that the DFE selects, over sent bits first to last - 1."""
    bits = np.asarray(sent, dtype=int)
    if first < 2 or last > bits.size or last <= first:
        raise LaneError(f"bits {first} to {last} do not fit {bits.size} sent bits")
    margins = []
    for n in range(first, last):
        level = v_low + sum(c * bits[n - k] for k, c in cursors.items()
                            if 0 <= n - k < bits.size)
        margins.append(level - tap_volts(taps[f"{bits[n - 1]}{bits[n - 2]}"], vdd))
    return m.eye_height(margins, bits[first:last])


class Codes:
    """Codes of the lane's bit and the model's eye at those codes."""

    def __init__(self, codes, source, eye, detail=None):
        self.codes = codes
        self.source = source
        self.eye = eye
        self.detail = detail or {}


def model_codes(setup, codes_file=None):
    """Codes that the training logic finds on the link model at this corner,
    or those of codes_file (the model's codes format) in their place."""
    import model
    for name in ("lane_codes", "lane_eye"):
        if not hasattr(model, name):
            raise LaneError(f"scripts/model.py has no {name}()")
    folder = setup.rundir / "model"
    setup.progress.step("training on the link model")
    found = model.lane_codes(setup.header, setup.netlist, folder, codes_file=codes_file)
    setup.cpu.update({f"model_{name}": cpu for name, cpu in found["cpu"].items()})
    codes = codes_from_lists(found["coarse"], found["fine"], found["trims"], found["taps"],
                             delay_code_range(delay_lines(lane_ports())), found.get("duty"))

    detail = {"model_rows": found["rows"], "model_bit": found["bit"],
              "model_figures": str(found["figures"])}
    return Codes(codes, "model", model_eye_at(setup, found, folder), detail)


def model_eye_at(setup, found, folder):
    """The model's eye at the codes found, for the lane's bits, with both
    neighbours' crosstalk moved as the lane moves them."""
    def eye(sent, first, last, neighbours=(None, None), shift=0.0, spread=None):
        import model
        moved = dict(found)
        if shift:
            moved["figures"] = Path(folder) / "corner_shifted.fig"
            shifted_figures(found["figures"], shift * 1e12, moved["figures"])
        return float(model.lane_eye(setup.header, setup.netlist, folder, moved, sent,
                                    first, last, neighbours, spread))
    return eye


XTALK_FIGURES = ("pulse_xtalk_a_mv", "pulse_xtalk_b_mv")


def shifted_figures(path, shift_ps, out):
    """Copy of a figures file with both neighbours' crosstalk pulses moved
    later by shift_ps, to the nearest sample; samples that come in at the
    start are zero, as before the launch, and at the end repeat the last."""
    lines = Path(path).read_text().splitlines()
    steps = [line.split() for line in lines if line.split()[:1] == ["pulse_dt_ps"]]
    if len(steps) != 1 or len(steps[0]) != 2:
        raise LaneError(f"{path} gives no single pulse_dt_ps")
    try:
        dt = float(steps[0][1])
    except ValueError:
        raise LaneError(f"{path}: pulse_dt_ps is not a number") from None
    if dt <= 0:
        raise LaneError(f"{path}: pulse_dt_ps is not positive")
    count = int(round(shift_ps / dt))
    done = set()
    for i, line in enumerate(lines):
        fields = line.split()
        if fields[:1] and fields[0] in XTALK_FIGURES:
            values = fields[1:]
            if len(values) <= abs(count):
                raise LaneError(f"{path}: {fields[0]} is shorter than the shift")
            if count > 0:
                values = ["0"] * count + values[:-count]
            elif count < 0:
                values = values[-count:] + [values[-1]] * -count
            lines[i] = f"{fields[0]:<22}" + " ".join(values)
            done.add(fields[0])
    missing = [name for name in XTALK_FIGURES if name not in done]
    if missing:
        raise LaneError(f"{path} holds no {', '.join(missing)}")
    Path(out).write_text("\n".join(lines) + "\n")
    return count


def standin_codes(setup):
    """Stand-in until the model trains: codes derived from block decks and a
    timing run of the lane, and a linear eye from the timing run's cursors."""
    slicer = setup.deck("rx_slicer_trim.sp", expect=("offset_mv", "trim_step_mv"))
    dly = setup.deck("rx_dly_table.sp")
    trims = {name: trim_code(slicer["offset_mv"], slicer["trim_step_mv"]) for name in SLICERS}

    bits, n_pulse, run_span = timing_pattern()
    first = {"fine": 0, "coarse": 0, "duty": STANDIN_DUTY, "trims": trims,
             "taps": {key: 32 for key in TAPS}}
    stop = FIRST_WORD_UI + TIMING_BITS + TIMING_TAIL_UI
    setup.progress.step("stand-in timing run for the codes")
    waves, _ = run_lane(setup, "timing", Stimulus(setup, bits, first, stop),
                        "lane timing run", setup.self_bias)
    found = derive_codes(setup, waves, bits, n_pulse, run_span, setup.launch,
                         dly_table_from(dly))
    codes = {"coarse": found["coarse"], "fine": found["fine"], "duty": STANDIN_DUTY,
             "trims": trims, "taps": found["taps"]}
    return standin_from(codes, found, setup)


def standin_from(codes, found, setup):
    cursors = {int(k): float(v) for k, v in found["cursors"].items()}

    # the stand-in's linear eye takes neither the neighbours nor the spread
    def eye(sent, first, last, neighbours=(None, None), shift=0.0, spread=None):
        return pulse_eye(cursors, found["v_low"], codes["taps"], setup.vdd, sent, first, last)
    # cursor offsets come back from lane.json as strings
    detail = {k: v for k, v in found.items() if k != "levels"}
    detail["cursors"] = cursors
    return Codes(codes, "stand-in", eye, detail)


def saved_codes(setup, path):
    """Codes of an earlier run's lane.json, for a rerun of the same codes (the
    reference run at a shorter step, or a change of supply alone), with the
    stand-in's cursors or the model's figures file that came with them."""
    record = json.loads(Path(path).read_text())
    c = record["codes"]
    trims = [c["trims"][s] for s in SLICERS]
    taps = [c["taps"][k] for k in TAPS]
    codes = codes_from_lists(c["coarse"], c["fine"], trims, taps,
                             delay_code_range(delay_lines(lane_ports())), c.get("duty"))
    if record.get("source") == "model":
        saved = record.get("model", {})
        figures = Path(saved.get("figures", ""))
        if not figures.is_file() or "bit" not in saved:
            raise LaneError(f"{path} names no model figures file that is still there")
        found = {"coarse": c["coarse"], "fine": c["fine"], "duty": c["duty"], "trims": trims,
                 "taps": taps, "figures": figures, "bit": saved["bit"]}
        folder = setup.rundir / "model"
        folder.mkdir(parents=True, exist_ok=True)
        detail = {"model_bit": saved["bit"], "model_figures": str(figures)}
        return Codes(codes, "model", model_eye_at(setup, found, folder), detail)
    if "standin" not in record:
        raise LaneError(f"{path} holds no stand-in cursors")
    return standin_from(codes, record["standin"], setup)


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

    edges = np.sort(np.concatenate(clock_edges(waves, vdd, after=launch(n_pulse + 8))))
    shift = phase_shift(t_star, edges, ui)
    code, error = delay_code([shift, shift + ui], dly_table)
    return {"taps": taps, "coarse": code[0], "fine": code[1], "t_star": t_star,
            "latency": latency, "v_low": v_low, "v_high": v_high, "cursors": c,
            "levels": levels, "shift": shift, "placement_error": error}


def received_words(waves, vdd, after, order):
    t = m.trace(waves, "time")
    lc2 = m.trace(waves, "v(xlane.xbit.lc2)")
    strobes = m.crossings(t, lc2, vdd / 2, rising=False, after=after)
    streams = {}
    for name in order:
        streams[name] = m.logic_levels(m.sample(t, m.trace(waves, f"v({name})"), strobes), vdd)
    return m.interleave(streams, order), strobes


WORD_ORDERS = (["e0", "e1", "e2", "e3", "o0", "o1", "o2", "o3"],
               ["o0", "o1", "o2", "o3", "e0", "e1", "e2", "e3"])


def compare(waves, vdd, sent, after, checked):
    """Bit errors over `checked` bits, best of the two word orders; returns
    (index of the first sent bit compared, errors, order)."""
    best = None
    for order in WORD_ORDERS:
        received, _ = received_words(waves, vdd, after, order)
        if received.size < checked:
            raise LaneError(f"only {received.size} bits received, {checked} needed")
        window = received[:checked]
        shift, errors = m.align(window, sent, sent.size - checked)
        if best is None or errors < best[1]:
            best = (shift, errors, order)
    return best


def phase_margins(waves, setup, sent, grid, first, last):
    """Bus less the threshold that the DFE selects, at each phase's clock
    edges over sent bits first to last - 1; returns {phase: (margins,
    symbols)}."""
    t = m.trace(waves, "time")
    out, seen = {}, []
    line = {c: m.trace(waves, f"v(xlane.xbit.v{c})") for c in CANDIDATES}
    for k, edges in zip(PHASES, clock_edges(waves, setup.vdd)):
        bus = m.trace(waves, bus_of_phase(k))
        if edges.size == 0:
            raise LaneError(f"phase {k} has no clock edge")
        # The last edge is settled, and every earlier one lies a whole number of
        # cycles before it, so the phase's first edges after reset, which may come
        # a quarter UI off while the clock path settles, keep their bits.
        last_bit = int(np.rint((edges[-1] - grid(0)) / setup.ui))
        cycles = np.rint((edges - edges[-1]) / (4 * setup.ui)).astype(int)
        index = last_bit + 4 * cycles
        keep = (index >= max(first, 2)) & (index < last)
        if not keep.any():
            raise LaneError(f"phase {k} has no clock edge on bits {first} to {last - 1}")
        edges, index = edges[keep], index[keep]
        levels = {c: m.sample(t, line[c], edges) for c in CANDIDATES}
        vsel = m.selected_threshold(levels, sent[index - 1], sent[index - 2])
        out[k] = (m.sample(t, bus, edges) - vsel, sent[index])
        seen.append(index)
    seen = np.concatenate(seen)
    if np.unique(seen).size != seen.size:
        raise LaneError("two clock edges sample the same bit")
    return out


def sampling_spread(waves, setup, grid, first, last):
    """Worst peak-to-peak spread of the four phases' sampling edges over sent
    bits first to last - 1, in ps, and of the four threshold lines against
    vss_rx at those edges, in mV, which the model's comparison eye takes as
    its jitter and noise. The lines follow vss_rx within about 1 mV, as the
    terminated pad does, so their motion against the package reference is no
    noise at the slicer."""
    t = m.trace(waves, "time")
    window = (float(grid(first)) - setup.ui / 2, float(grid(last)) - setup.ui / 2)
    sampled, spans = [], []
    for edges in clock_edges(waves, setup.vdd):
        edges = edges[(edges >= window[0]) & (edges < window[1])]
        spans.append(edge_spread(edges, 4 * setup.ui)[1])
        sampled.append(edges)
    sampled = np.concatenate(sampled)
    ground = m.sample(t, m.trace(waves, "v(vss_rx)"), sampled)
    noise = max(float(np.ptp(m.sample(t, m.trace(waves, f"v(xlane.xbit.v{c})"), sampled) - ground))
                for c in CANDIDATES)
    return max(spans) * 1e12, noise * 1e3


def eye(waves, setup, sent, grid, first, last):
    """Inner eye at the slicer inputs against the threshold the DFE selects,
    over sent bits first to last - 1; returns (height, samples)."""
    margins = phase_margins(waves, setup, sent, grid, first, last)
    both = [np.concatenate([margins[k][i] for k in PHASES]) for i in (0, 1)]
    return m.eye_height(both[0], both[1]), int(both[0].size)


def phase_eyes(waves, setup, sent, grid, first, last):
    """Each phase's own eye over its own samples, in volts."""
    margins = phase_margins(waves, setup, sent, grid, first, last)
    return {k: m.eye_height(*margins[k]) for k in PHASES}


def peak_to_peak(time, value, start, stop):
    """Peak-to-peak of a waveform over [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise LaneError("peak-to-peak window outside the waveform")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise LaneError("peak-to-peak window holds fewer than two points")
    return float(value[inside].max() - value[inside].min())


def edge_spread(edges, period):
    """rms and peak-to-peak of edge times against their least-squares grid.

    Edge n belongs to the grid point nearest (edge - first edge) / period, so
    a missing edge leaves a gap and does not shift the others."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise LaneError(f"{edges.size} edges are too few for a spread")
    index = np.rint((edges - edges[0]) / period)
    if np.unique(index).size != index.size:
        raise LaneError("two edges fall on one grid point")
    slope, offset = np.polyfit(index, edges, 1)
    if abs(slope - period) > 0.05 * period:
        raise LaneError(f"edges repeat every {slope * 1e12:.2f} ps, not {period * 1e12:.2f} ps")
    residual = edges - (offset + slope * index)
    return float(np.sqrt(np.mean(residual ** 2))), float(residual.max() - residual.min())


def averaged_peak_to_peak(time, value, start, stop, span, step=0.25e-12):
    """Peak-to-peak over [start, stop] of the waveform's running mean over
    span; a ripple that repeats within the span leaves nothing."""
    if not span > 0 or stop - start < 2 * span:
        raise LaneError("the window holds fewer than two spans")
    grid = np.arange(start, stop, step)
    samples = m.sample(time, value, grid)
    count = int(round(span / step))
    mean = np.convolve(samples, np.ones(count) / count, mode="valid")
    return float(mean.max() - mean.min())


def supply_figures(waves, tx_window, rx_window, period):
    """TX rails against the package reference over the window in which the
    compared bits leave the pad, and the clock rails' difference over the
    window in which they are sampled, whole and as its running mean over the
    clock path's own period, which leaves its own ripple out; millivolts."""
    t = m.trace(waves, "time")
    ck = m.trace(waves, "v(vdd_ck)") - m.trace(waves, "v(vss_ck)")
    return {"vdd_tx_pp_mv": 1e3 * peak_to_peak(t, m.trace(waves, "v(vdd_tx)"), *tx_window),
            "vss_tx_pp_mv": 1e3 * peak_to_peak(t, m.trace(waves, "v(vss_tx)"), *tx_window),
            "ck_rail_pp_mv": 1e3 * peak_to_peak(t, ck, *rx_window),
            "ck_rail_wander_pp_mv": 1e3 * averaged_peak_to_peak(t, ck, *rx_window, period)}


def energy(waves, setup, start, stop):
    t = m.trace(waves, "time")
    power = {}
    for group, rail in ENERGY_GROUPS:
        volts = m.trace(waves, f"v(vdd_{rail})") - m.trace(waves, f"v(vss_{rail})")
        power[group] = m.mean_power(t, m.trace(waves, f"i(v.xlane.vam_{group})"), volts,
                                    start, stop)
    bit = sum(power[group] for group in BIT_GROUPS)
    shared = sum(power[group] for group, _ in ENERGY_GROUPS if group not in BIT_GROUPS)
    return m.energy_per_bit(bit, shared, setup.gbps), power


def transistors(paths, top):
    """Devices of top, expanded through the subcircuits in the given files."""
    own, children, current = {}, {}, None
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for line in text.splitlines():
            line = re.sub(r"\s*=\s*", "=", re.split(r"\s\$", line, maxsplit=1)[0])
            fields = line.split()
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
    """Delay of each (coarse, fine) code over code (0, 0), in seconds.

    The binary line's table deck gives the coarse steps at fine 0 and the mean
    fine step; the thermometer line's gives every coarse code at fine 0
    (dly_c0_ps ...) and every fine code (dly_f0_ps ...).
    """
    if "dly_c0_ps" in figures:
        coarse = listed(figures, "dly_c{}_ps")
        fine = listed(figures, "dly_f{}_ps")
        coarse, fine = coarse - coarse[0], fine - fine[0]
        if np.any(np.diff(coarse) <= 0) or np.any(np.diff(fine) <= 0):
            raise LaneError("the delay line is not monotonic")
    else:
        for name in ("coarse1_ps", "coarse2_ps", "coarse3_ps", "step_mean_ps"):
            if name not in figures:
                raise LaneError(f"the delay table deck printed no {name}")
        coarse = np.cumsum([0.0] + [figures[f"coarse{c}_ps"] for c in (1, 2, 3)])
        step = figures["step_mean_ps"]
        if step <= 0 or np.any(np.diff(coarse) <= 0):
            raise LaneError("the delay line is not monotonic")
        fine = step * np.arange(32)
    return {(c, f): (coarse[c] + fine[f]) * 1e-12
            for c in range(coarse.size) for f in range(fine.size)}


def listed(figures, pattern):
    """Figures pattern.format(0), pattern.format(1) ... up to the first gap."""
    values = []
    while pattern.format(len(values)) in figures:
        values.append(figures[pattern.format(len(values))])
    return np.array(values, dtype=float)




# -----------------------------------------------------------------------------
# the bench
# -----------------------------------------------------------------------------

def choose_codes(setup, source, saved, codes_file=None):
    if saved:
        return saved_codes(setup, saved)
    if source == "auto":
        source = "model" if (Path(__file__).resolve().parent / "model.py").is_file() else "standin"
    if source == "model":
        return model_codes(setup, codes_file)
    return standin_codes(setup)


def agreement(source, lane_eye, model_eye):
    """Model eye and its error against the lane's, in mV and percent. The
    stand-in's linear eye is printed under its own names, so that it can never
    pass for the model's agreement with the transistors."""
    if lane_eye == 0:
        raise LaneError("the lane eye is exactly zero, so the model error has no scale")
    prefix = {"model": "model_eye", "stand-in": "standin_eye"}[source]
    error = {"model": "eye_model_error_pct", "stand-in": "standin_eye_error_pct"}[source]
    return {f"{prefix}_mv": model_eye * 1e3,
            error: 100 * abs(lane_eye - model_eye) / abs(lane_eye)}


def run(setup, source="auto", saved=None, aggressors="worst-case", codes_file=None):
    ui = setup.ui
    progress = setup.progress
    sent_count = SETTLE_BITS + CHECKED_BITS + LATENCY_UI
    sent = m.prbs7(sent_count)
    stop_ui = FIRST_WORD_UI + sent_count

    progress.step("rx_ckbuf self-bias point")
    setup.self_bias = ckbuf_self_bias(setup)
    codes = choose_codes(setup, source, saved, codes_file)

    # The seeded aggressors need only the pad timing from the transmit run, so
    # it sends a short head of the stream ahead of its isolated pulses.
    progress.step("transmit run for the aggressor currents and the crosstalk sign")
    transmit = transmit_run(setup, sent if aggressors == "worst-case" else sent[:TRANSMIT_HEAD_BITS])
    (setup.rundir / "transmit.json").write_text(json.dumps(transmit, default=float))
    if aggressors == "worst-case":
        table, sign, shift = aggressor_sources(setup, sent, transmit)
    else:
        table, sign, shift = seeded_sources(setup, sent, transmit), 0, 0.0

    progress.step(f"PRBS7 run of {stop_ui} UI")
    stimulus = Stimulus(setup, sent, codes.codes, stop_ui, aggressors=table)
    waves, cpu_lane = run_lane(setup, "lane", stimulus, "lane PRBS7 run", setup.self_bias)
    return analyse(setup, waves, cpu_lane, sent, codes, transmit, (table, sign, shift),
                   aggressors)


def analyse(setup, waves, cpu_lane, sent, codes, transmit, neighbours, aggressors):
    """Figures of a finished PRBS run; neighbours holds the aggressor table,
    the neighbours' sign and their shift."""
    ui = setup.ui
    progress = setup.progress
    table, sign, shift = neighbours
    stop_ui = FIRST_WORD_UI + len(sent)

    # sampling time of sent bit n: the stand-in placed the clock on its own
    # timing run, the model on the pulse peak at the receive pad
    if "t_star" in codes.detail:
        grid0 = codes.detail["t_star"] - TIMING_PULSE * ui
    else:
        grid0 = transmit["pad_start"] + transmit["flight"]

    def grid(n):
        return grid0 + np.asarray(n) * ui

    progress.step("comparison, eye and energy")
    first, errors, order = compare(waves, setup.vdd, sent, float(grid(SETTLE_BITS)),
                                   CHECKED_BITS)
    last = first + CHECKED_BITS
    height, samples = eye(waves, setup, sent, grid, first, last)
    if samples != CHECKED_BITS:
        raise LaneError(f"the eye holds {samples} samples, {CHECKED_BITS} expected")
    pj, power = energy(waves, setup, float(setup.launch(first)), float(setup.launch(last)))
    spread = sampling_spread(waves, setup, grid, first, last)
    model_height = codes.eye(sent, first, last, neighbour_bits(sent, table, sign), shift,
                             spread)

    by_phase = phase_eyes(waves, setup, sent, grid, first, last)
    tx_window = (transmit["pad_start"] + first * ui, transmit["pad_start"] + last * ui)
    rx_window = (float(grid(first)), float(grid(last)))
    # c2 and the demultiplexers repeat every 8 UI
    supply = supply_figures(waves, tx_window, rx_window, 8 * ui)
    lp0 = clock_edges(waves, setup.vdd)[0]
    lp0 = lp0[(lp0 >= rx_window[0]) & (lp0 <= rx_window[1])]
    lp0_rms, lp0_pp = edge_spread(lp0, 4 * ui)

    files = [setup.netlist] + setup.channel + setup.hierarchy
    record = {"codes": codes.codes, "source": codes.source, "grid0": grid0,
              "first_bit": first, "order": order, "power_w": power, "cpu_s": setup.cpu,
              "neighbour_sign": sign, "neighbour_shift_ps": shift * 1e12,
              "self_bias": setup.self_bias, "aggressors": aggressors,
              "transmit": {k: v for k, v in transmit.items() if k != "tables"}}
    if codes.source == "stand-in":
        record["standin"] = codes.detail
    if codes.source == "model":
        record["model"] = {"figures": str(codes.detail["model_figures"]),
                           "bit": codes.detail["model_bit"]}
    (setup.rundir / "lane.json").write_text(json.dumps(record, indent=1, default=float))

    figures = {
        "bit_errors": errors,
        "bits_checked": CHECKED_BITS,
        "first_bit_checked": first,
        "eye_height_mv": height * 1e3,
        "eye_samples": samples,
        "codes_from_model": int(codes.source == "model"),
        "energy_pj_per_bit": pj,
        "cpu_s_per_bit": cpu_lane / stop_ui,
        "cpu_s_lane": cpu_lane,
        "cpu_s_decks": sum(setup.cpu.values()),
        "cpu_s_total": sr.process_cpu(),
        "simulated_ui": stop_ui,
        "transistors": transistors(files, "lane_top"),
        "delay_coarse": codes.codes["coarse"],
        "delay_fine": codes.codes["fine"],
        "tap_v11": codes.codes["taps"]["11"],
        "tap_v10": codes.codes["taps"]["10"],
        "tap_v01": codes.codes["taps"]["01"],
        "tap_v00": codes.codes["taps"]["00"],
        "trim_code": codes.codes["trims"]["mon"],
        "neighbour_sign": sign,
        "neighbour_shift_ps": shift * 1e12,
        "aggressors_worst_case": int(aggressors == "worst-case"),
        "xtalk_c0_mv": transmit["xtalk"][0] * 1e3,
        "pad_c0_mv": transmit["victim"][0] * 1e3,
        "other_bits_peak_ma": other_bits_peak(table) * 1e3,
        **supply,
        "lp0_edge_rms_ps": lp0_rms * 1e12,
        "lp0_edge_pp_ps": lp0_pp * 1e12,
        **{f"eye_p{k}_mv": by_phase[k] * 1e3 for k in PHASES},
        "edge_spread_pp_ps": spread[0],
        "line_noise_pp_mv": spread[1],
        "eye_phase_spread_mv": (max(by_phase.values()) - min(by_phase.values())) * 1e3,
    }
    figures.update(agreement(codes.source, height, model_height))
    if codes.source == "stand-in":
        figures["c0_mv"] = codes.detail["cursors"][0] * 1e3
        figures["h1_mv"] = codes.detail["cursors"][1] * 1e3
        figures["h2_mv"] = codes.detail["cursors"][2] * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor lane bench")
    parser.add_argument("corner", nargs="?", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("overrides", nargs="*", help="name=value")
    parser.add_argument("--rundir")
    parser.add_argument("--codes", choices=("auto", "model", "standin"), default="auto",
                        help="where the codes come from (auto: the model when scripts/model.py "
                        "exists)")
    parser.add_argument("--codes-json", help="reuse the codes of an earlier run's lane.json")
    parser.add_argument("--codes-file", help="with --codes model: the lane bit's codes from this "
                        "file, in the model's codes format with its duty line, in place of the "
                        "trained ones; the model still gives its figures and eye")
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP_PS)
    parser.add_argument("--aggressors", choices=("worst-case", "seeded"), default="worst-case",
                        help="worst-case: the fifteen bits switching together at the lane bit's "
                        "own measured current, neighbours on the worst pattern and alignment; "
                        "seeded: each neighbour and other bit its own PRBS7 with averaged "
                        "supply charge")
    args = parser.parse_args(argv)
    overrides = dict(item.split("=", 1) for item in args.overrides)
    tag = args.corner + "".join(f"-{k}{v}" for k, v in overrides.items())
    rundir = args.rundir or os.environ.get("SIGNOFF_DIR") or ROOT / "build/run/lane" / tag
    setup = Setup(args.corner, overrides, rundir, Progress(tag), args.max_step_ps)
    if args.codes_file and args.codes == "standin":
        parser.error("--codes-file goes with the model's codes")
    figures = run(setup, args.codes, args.codes_json, args.aggressors, args.codes_file)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

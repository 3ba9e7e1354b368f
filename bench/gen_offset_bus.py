#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gen_offset_bus.py   writes the slicer offset bench deck
# -----------------------------------------------------------------------------
"""The timing comes from scripts/offset.py, which runs the deck."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "lane"))
import offset as o             # noqa: E402
import hier                    # noqa: E402

DECK = ROOT / "bench" / "offset_bus.sp"
RULE = "* " + "-" * 77
SECTION = "* " + "=" * 77

# pin loads on the leaf clock lines besides the slicers, as in model_phase.sp
CLOCK_PINS = {"0": "0.4f+1.0f", "90": "0.4f+0.5f", "180": "0.4f+1.0f", "270": "0.4f+0.5f"}
CLOCK_EDGE_PS = 12.0


def at(ps):
    """A time in ps at 16 Gb/s, scaled to the header's rate."""
    return f"{{{ps:.6g}p*16/gbps}}"


def row(*fields):
    """One element line, its names and nodes in columns."""
    return "".join(f"{field:<15}" for field in fields[:-1]) + fields[-1]


def wrap(head, words, width=100):
    lines, line = [], head
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def section(title):
    return ["", SECTION, f"* {title}", SECTION]


def rig():
    lines = section("pad, termination, calibration switch and bus")
    lines += [row("Rpad", "padsrc", "pad", "{50*rscale}"),
              row("Xesd", "pad", "pad_esd"),
              row("Xterm", "pad", "vdd vss rx_term"),
              row("Xcalsw", "pad", "vmon cal bus vdd vss rx_calsw")]
    lines.append("* the bus as rx_bit wires it, fed from the centre of the slicer row")
    if o.BUS_OF != hier.BUS_OF_PHASE:
        raise SystemExit("the offset bench's slicer nodes differ from rx_bit's")
    for line in hier.centre_fed(hier.BUS_ROW, hier.BUS_LENGTH_UM, hier.M4_OHM_PER_UM):
        lines.append(row(*line.split()))

    lines += section("threshold lines behind their tap selectors")
    lines.append("* Each line is its tap voltage behind the selector's 10 kohm, with rx_vref's")
    lines.append("* line capacitor. The string and selectors are not placed.")
    for line, cap in (("v11", "0.5p"), ("v10", "0.5p"), ("v01", "0.5p"), ("v00", "0.5p"),
                      ("vmon", "1p")):
        lines += [row(f"V{line}", f"{line}s", "0", "{level}"),
                  row(f"R{line}", f"{line}s", line, "{10k*rscale}"),
                  row(f"C{line}", line, "vss", f"{{{cap}*cscale}}")]

    lines += section("leaf clocks and their routes across the bit")
    lines.append("* Each driver is a periodic trapezoid with 12 ps edges. A behavioural source")
    lines.append("* gives the same edges as a pulse source without posting a breakpoint at each")
    lines.append("* corner. Its period enters as a product, because numparam garbles a division")
    lines.append("* by a braced expression inside floor().")
    for phase in o.PHASES:
        delay = at(o.edge_ps(0, phase, 16) - CLOCK_EDGE_PS / 2)
        driver, middle, leaf = f"lp{phase}_drv", f"wlp{phase}", f"lp{phase}"
        into = f"(time-{delay}-{{4n/gbps}}*floor((time-{delay})*{{gbps/4n}}))"
        edge = f"{CLOCK_EDGE_PS:g}p"
        ramp = f"min({into}/{edge}, ({{2n/gbps+{edge}}}-{into})/{edge})"
        lines += [row(f"Bck{phase}", driver, "0",
                      f"V = time < {delay} ? 0 : {{vdd}}*max(0, min(1, {ramp}))"),
                  row(f"Rwlp{phase}_0", driver, middle, "{507.5*wire_scale}"),
                  row(f"Cwlp{phase}_0", middle, "vss", "{4.5f*wire_scale}"),
                  row(f"Rwlp{phase}_1", middle, leaf, "{507.5*wire_scale}"),
                  row(f"Cwlp{phase}_1", leaf, "vss", f"{{4.5f*wire_scale+{CLOCK_PINS[phase]}}}")]

    lines += section("candidate slicers and the monitor")
    for name in o.SLICERS:
        phase = o.PHASE_OF[name]
        trims = " ".join(f"tr_{name}_{b}" for b in range(6))
        lines.append(row(f"X{name}", o.BUS_OF[phase],
                         f"{o.REF_OF[name]} lp{phase} {trims} q_{name} qb_{name} vdd vss rx_slicer"))
    lines.append("")
    lines.append("* each candidate output drives one mux input, and the monitor's q runs 25 um")
    lines.append("* to a retimer input")
    for name in o.SLICERS:
        load = "{0.5f+4.5f*wire_scale}" if name == "mon" else "{1.3f+0.15f*wire_scale}"
        lines += [row(f"Cq_{name}", f"q_{name}", "vss", load),
                  row(f"Cqb_{name}", f"qb_{name}", "vss", "{1.3f+0.15f*wire_scale}")]
    return lines


def search():
    """Successive approximation of every trim code, one decision a cycle."""
    lines = section("trim search")
    lines += ["* A switch samples each slicer output onto a hold node at every step, and a",
              "* behavioural source forms the code from the held decisions and the time.",
              "* Strobes and pad levels are behavioural, because source corners would each",
              "* post a breakpoint. The hold switches and trim lines keep time constants of",
              "* 2 to 3 ps, because the trapezoidal rule rings on a node much faster than its",
              "* step and a hold node then keeps the ringing.",
              ".model swhold sw vt=0.5 vh=0 ron=3k roff=1e12",
              ""]
    for phase in o.PHASES:
        for step in range(o.SEARCH_STEPS):
            open_ps, close_ps = o.strobe_ps(step, phase)
            lines.append(row(f"Bst{phase}_{step}", f"st{phase}_{step}", "0",
                             f"V = (time > {at(open_ps)}) ? ((time < {at(close_ps)}) ? 1 : 0) : 0"))
    for name in o.SLICERS:
        phase = o.PHASE_OF[name]
        code = f"V(code_{name})"
        lines += ["", f"* {name}",
                  row(f"Bq_{name}", f"qh_{name}", "0", f"V = V(q_{name})")]
        for step in range(o.SEARCH_STEPS):
            held = f"h_{name}_{step}"
            lines += [row(f"Sh_{name}_{step}", held, f"qh_{name}", f"st{phase}_{step} 0 swhold"),
                      row(f"Ch_{name}_{step}", held, "0", "1f"),
                      row(f"Bd_{name}_{step}", f"d_{name}_{step}", "0",
                          f"V = V({held}) > {{vdd/2}} ? 1 : 0")]
        lines.append(row(f"Bcode_{name}", f"code_{name}", "0", "V = " + code_expression(name)))
        for bit in range(o.SAR_BITS):
            lines += [row(f"Btr_{name}_{bit}", f"trs_{name}_{bit}", "0",
                          f"V = {{vdd}}*(floor(({code}+0.5)/{1 << bit}) - 2*floor(({code}+0.5)/{2 << bit}))"),
                      row(f"Rtr_{name}_{bit}", f"trs_{name}_{bit}", f"tr_{name}_{bit}", "1k"),
                      row(f"Ctr_{name}_{bit}", f"tr_{name}_{bit}", "0", "2f")]
    return lines


def code_expression(name):
    """The code at every time, from the decisions held so far."""
    phase = o.PHASE_OF[name]
    d = [f"V(d_{name}_{step})" for step in range(o.SEARCH_STEPS)]
    result = " + ".join(f"{1 << (o.SAR_BITS - 1 - j)}*{d[j]}" for j in range(o.SAR_BITS))
    # The source's comparisons hold at equality, so they are made half a code off.
    raised = f"(({result}) < {o.CODE_TOP - 0.5} ? 1 : 0)"
    codes = [str(o.TRIM_MID)]
    for step in range(1, o.SAR_BITS):
        kept = " + ".join(f"{1 << (o.SAR_BITS - 1 - j)}*{d[j]}" for j in range(step))
        codes.append(f"{kept} + {1 << (o.SAR_BITS - 1 - step)}")
    codes.append(result)
    codes.append(f"{result} + {raised}")
    final = f"{result} + {raised}*({d[6]} + {d[7]} > 1.5 ? 1 : 0)"
    text = ""
    for step in range(o.SEARCH_STEPS):
        text += f"(time < {at(o.strobe_ps(step, phase)[1])}) ? ({codes[step]}) : "
    return text + f"({final})"


def stimulus():
    lines = section("supplies, calibration and pad")
    lines += [row("Vdd", "vdd", "0", "pwl(0 0 50p {vdd})"),
              row("Vss", "vss", "0", "0"),
              "",
              "* The run starts from zero with the supply ramped, and the slow lines and the",
              "* bus start at the level.",
              ".ic v(v11)=0.2 v(v10)=0.2 v(v01)=0.2 v(v00)=0.2 v(vmon)=0.2 v(bus)=0.2 v(bus_1)=0.2"
              " v(bus_2)=0.2 v(bus_3)=0.2 v(bus_end)=0.2"]

    switch = o.switch_ps()
    lines += ["",
              "* calibration until the search ends, then the bus is driven from the pad",
              row("Vcal", "cal", "0", f"pwl(0 {{vdd}} {at(switch)} {{vdd}} {at(switch + o.RAMP_PS)} 0)")]

    # The pad source sees the 50 ohm termination, so it is driven at twice
    # the level. Each cycle in operation holds its level for the whole cycle.
    points = [("0", "0")]
    for start, relative in o.pad_steps():
        value = f"{{2*(level{relative * 1e-3:+.6g})}}"
        points += [(at(start), points[-1][1]), (at(start + o.RAMP_PS), value)]
    # The source extrapolates its last segment, so the last level is held to the end.
    points.append((at(o.stop_ps(16) + 1000), points[-1][1]))
    lines.append("* pad idle in calibration, then the forcing level and the reads up and down")
    lines.append(row("Bpad", "padsrc", "0", "V = pwl(time,"))
    for n, (t, v) in enumerate(points):
        lines.append(f"+ {t}, {v}" + ("," if n < len(points) - 1 else ")"))
    return lines


def deck_text():
    lines = ["offset bench, seventeen slicers on the lane's bus",
             RULE,
             "* offset_bus.sp   seventeen slicers trimmed and read on the bus",
             RULE,
             "* Generated by bench/gen_offset_bus.py; edit the generator. scripts/offset.py",
             "* sets the level and adds the seed's mismatch.",
             "",
             ".param level = 0.2"]
    lines += rig()
    lines += search()
    lines += stimulus()
    saved = ["v(padsrc)", "v(pad)", "v(cal)", "v(bus)"] + [f"v({node})" for node in o.BUS_OF.values()]
    saved += [f"v(lp{p})" for p in o.PHASES]
    saved += [f"v({line})" for line in o.REF_LINES] + [f"v({line}s)" for line in o.REF_LINES]
    for name in o.SLICERS:
        saved += [f"v(q_{name})", f"v(code_{name})"]
        saved += [f"v(h_{name}_{step})" for step in range(o.SEARCH_STEPS)]
        saved += [f"v(tr_{name}_{bit})" for bit in range(o.SAR_BITS)]
    lines += section("analysis")
    lines += ["* Against gear at a 1 ps maximum step (one seed at each corner, two at ss), the",
              "* trapezoidal rule at 3 ps moved up to four codes by one and one read of 34 by one",
              "* level, as gear at 2 ps did. At 4 ps two codes moved by 2 and 5 at ss, and at 6 ps",
              "* the run stopped on its time step. Every step is the maximum step, so the Newton",
              "* tolerances only set the iterations a step. The looser ones below took 13 % fewer",
              "* and gave the same codes at the three corners.",
              ".option method=trap klu reltol=1e-2 vntol=1e-4 abstol=1e-9",
              f".tran 0.5p {at(o.stop_ps(16))} 0 {o.MAX_STEP_PS:g}p uic"]
    lines += wrap(".save", saved)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def main():
    DECK.write_text(deck_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gen_model_phase.py   writes the clock phase mismatch deck
# -----------------------------------------------------------------------------
"""The cells are shared subcircuits, so the deck gives each device of a copy its
own delvtrand with ngspice's alter command, by flattened device name. The
device list is read from the cells of this tree, and scripts/model.py refuses
the deck when the cells it runs on hold a different list."""

import random
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "lane"))
sys.path.insert(0, str(ROOT / "scripts"))
import hier                    # noqa: E402
import model                   # noqa: E402

DECK = ROOT / "bench" / "model_phase.sp"
NOMINAL = ROOT / "bench" / "model_phase_nominal.sp"
TX_BIT = ROOT / "lane" / "tx_bit.sp"
PACKAGE = ROOT / "channel" / "package.sp"
SEEDS = tuple(range(1, 9))

# Every device takes the same sigma whatever its fin count, as the mismatch
# rule gives it, so the wide tree drivers are drawn pessimistically.
SIGMA_V = 0.015
PHASES = ("0", "90", "180", "270")

# pin loads per clock line, in model_clock.sp's parameter names
LOADS = {
    "lp0":   "5*slicer + mux + retime_a",
    "lp90":  "4*slicer + mux + retime_b",
    "lp180": "4*slicer + mux + retime_a",
    "lp270": "4*slicer + mux + retime_b",
    "lc2":   "5*demux_a",
    "lc2b":  "5*demux_b",
}

# The package stand-in lumps the trace's 50 sections of 0.5 mm five at a time,
# with the vias where the package has them within a section.
LUMP = 5
SECTIONS = 10
VIAS_AFTER = (2, 6)

# transmit clock sources: first level, second level and the time of the first
# change; at time zero ck4_180 and ck4_270 are high
CLOCK_SOURCES = (("0", "{vdd}", "per/8"), ("0", "{vdd}", "3*per/8"),
                 ("{vdd}", "0", "per/8"), ("{vdd}", "0", "3*per/8"))

# duty code at the middle, offset binary, duty5 first
DUTY_MIDDLE = (1, 0, 0, 0, 0, 0)

# Saved per copy: the leaves for the phase figures, the divider outputs for the
# duty figures, rx_ckbuf's output and ck8 to tell where a clock stops.
SAVED = ("lp0", "lp90", "lp180", "lp270", "p0", "p90", "p180", "p270", "ckb", "ck8")


def has_duty_cells():
    return all((ROOT / "cells" / f"{name}.sp").is_file() for name in ("rx_dcc", "rx_dcd"))


def package_values():
    """R and L of package_arm, the victim line's shunt and the series L of one
    package section, from channel/package.sp."""
    bodies = model.subcircuits(PACKAGE.read_text())
    arm = [line.split()[:4] for line in bodies["package_arm"]]
    shunt = {f[0]: f for f in (line.split() for line in bodies["package_shunt"])}
    series = [line.split() for line in bodies["package_section"] if line.split()[0] == "La"]
    if not arm or not series or "Cv" not in shunt:
        raise SystemExit(f"{PACKAGE}: package_arm, package_shunt or package_section changed shape")
    return arm, shunt, float(series[0][3])


def scaled(expression, factor, invert=False):
    """A value or a {w*x} / {x/w} expression of package.sp at w = factor."""
    text = expression.strip("{}")
    text = re.sub(r"^w\*", "", text)
    text = re.sub(r"/w$", "", text)
    value = float(text)
    if "/w" in expression or invert:
        return value / factor
    return value * factor


def inductor(name, a, b, value):
    """An inductor line that starts from the current of parameter il_<name>."""
    return f"{name:<14}{a:<10}{b:<10}{value} ic={{il_{name[1:].lower()}}}"


def package_standin():
    """One line of the package, five sections to a lump, neighbours quiet,
    written flat so that every inductor has its own starting current."""
    arm, shunt, series_l = package_values()
    bodies = model.subcircuits(PACKAGE.read_text())
    rule = "* " + "=" * 77
    lines = [rule, "* package stand-in, one line", rule,
             "* Each lump's series arm is package_arm with every R and L five times over,",
             "* which is exactly five arms in series. The neighbours sit at the reference,",
             "* so their coupling capacitance loads the line to ground. Every inductor",
             "* starts with the current of its parameter, il_ and its name.",
             ".subckt phase_pkg tx rx",
             "Xpadtx        tx        pad_esd",
             "Xpadrx        rx        pad_esd"]

    def flat(cell, label, ends):
        for fields in bodies[cell]:
            name, a, b, value = fields.split()[:4]
            a, b = (ends.get(n, n if n == "0" else f"{label}_{n}") for n in (a, b))
            if name[0] in "Ll":
                lines.append(inductor(f"{name}_{label}", a, b, value))
            else:
                lines.append(f"{name + '_' + label:<14}{a:<10}{b:<10}{value}")

    flat("package_bump", "btx", {"die": "tx", "pkg": "s0"})
    flat("package_bump", "brx", {"die": "rx", "pkg": "e"})
    coupling = scaled(shunt["Cav"][3], 1) + scaled(shunt["Cvb"][3], 1)
    node = "s0"
    for k in range(SECTIONS):
        last = "e" if k == SECTIONS - 1 else f"s{k + 1}"
        if k in VIAS_AFTER:
            flat("package_via", f"v{k}a", {"top": node, "bottom": f"{node}v"})
            flat("package_via", f"v{k}b", {"top": f"{node}v", "bottom": f"{node}w"})
            node = f"{node}w"
        lines.append(inductor(f"Ls{k}", node, f"m{k}", f"{series_l * LUMP:.6g}"))
        for name, a, b, value in arm:
            a, b = ({"in": f"m{k}", "out": last}.get(n, f"s{k}_{n}") for n in (a, b))
            value = f"{float(value) * LUMP:.6g}"
            if name[0] in "Ll":
                lines.append(inductor(f"{name}_s{k}", a, b, value))
            else:
                lines.append(f"{name + '_s' + str(k):<14}{a:<10}{b:<10}{value}")
        lines.append(f"{'Cv_s' + str(k):<14}{last:<10}{'0':<10}"
                     f"{LUMP * (scaled(shunt['Cv'][3], 1) + coupling):.6g}")
        for name, fields in shunt.items():
            if name.startswith("Rdv"):
                cap = shunt["C" + name[1:]]
                inner = f"s{k}_{fields[2]}"
                lines.append(f"{name + '_s' + str(k):<14}{last:<10}{inner:<10}{scaled(fields[3], 1) / LUMP:.6g}")
                lines.append(f"{cap[0] + '_s' + str(k):<14}{inner:<10}{'0':<10}{scaled(cap[3], 1) * LUMP:.6g}")
        node = last
    lines += [".ends phase_pkg", ""]
    return lines


def inductor_params(lines):
    """Names of the starting-current parameters in the given deck lines."""
    return sorted(set(re.findall(r"ic=\{(il_\w+)\}", "\n".join(lines))))


def copy_body(duty):
    """Instance lines of one copy, wired by port name."""
    phases = {f"p{k}": f"p{k}" for k in PHASES}
    leaves = {f"t{k}": f"t{k}" for k in PHASES}
    common = {"vdd": "vdd", "vss": "vss"}
    codes = {f"fine{k}": f"fine{k}" for k in range(5)}
    codes.update({f"coarse{k}": f"coarse{k}" for k in range(2)})
    ck8 = ("ck8i", "ck8bi") if duty else ("ck8", "ck8b")
    clklane = hier.instance("clk", "tx_clklane",
                            {**{f"ck4_{k}": f"ck4_{k}" for k in PHASES}, "pad": "txc", **common},
                            hier.ports_of(TX_BIT, "tx_clklane"))
    body = [
        clklane,
        "Xpkg     txc rxc phase_pkg",
        hier.place("term", "rx_term", {"pad": "rxc", **common}),
        hier.place("buf", "rx_ckbuf", {"ckpad": "rxc", "ckb": "ckb", **common}),
        hier.place("dly", "rx_dly", {"ckb": "ckb", **codes, "upd": "upd", "ck8": ck8[0],
                                     "ck8b": ck8[1], **common}),
    ]
    if duty:
        body.append(hier.place("dcc", "rx_dcc", {"ck8i": "ck8i", "ck8bi": "ck8bi",
                                                 **{f"duty{k}": f"duty{k}" for k in range(6)},
                                                 "ck8": "ck8", "ck8b": "ck8b", **common}))
    body += [
        hier.place("div4", "rx_div4p", {"ck8": "ck8", "ck8b": "ck8b", "rst_n": "rst_n",
                                        **phases, **common}),
        hier.place("div2", "rx_div2g", {"p0": "p0", "rst_n": "rst_n", "c2": "c2", "c2b": "c2b",
                                        **common}),
        hier.place("tree", "rx_cktree", {**phases, "c2": "c2", "c2b": "c2b", **leaves,
                                         "tc2": "tc2", "tc2b": "tc2b", **common}),
        hier.place("loc", "rx_ckloc", {**leaves, "tc2": "tc2", "tc2b": "tc2b",
                                       **{f"l{k}": f"l{k}_drv" for k in
                                          ("p0", "p90", "p180", "p270", "c2", "c2b")},
                                       **common}),
    ]
    if duty:
        body.append(hier.place("dcd", "rx_dcd", {**phases, "chop": "vss", "strobe": "vss",
                                                 "dec": "dec", **common}))
    return body


def deck_text(nominal=False):
    """The seeded deck, or with nominal the settling run of copy 0 alone."""
    duty = has_duty_cells()
    netlist = "".join(p.read_text() for p in sorted((ROOT / "cells").glob("*.sp")))
    netlist += TX_BIT.read_text() + PACKAGE.read_text() + (ROOT / "channel" / "pad_esd.sp").read_text()
    netlist += "\n".join(package_standin()) + "\n"
    body = copy_body(duty)
    devices = model.copy_devices(body, netlist)
    rule = "* " + "=" * 77
    ports = ["ck4s_0", "ck4s_90", "ck4s_180", "ck4s_270", "rsts", "upds"]
    ports += [f"fine{k}" for k in range(5)] + [f"coarse{k}" for k in range(2)]
    if duty:
        ports += [f"duty{k}" for k in range(6)]
    standin = package_standin()
    name = "model_phase_nominal.sp" if nominal else "model_phase.sp"
    what = "clock path settling, no mismatch" if nominal else "whole clock path mismatch over fixed seeds"
    lines = [
        "model phase nominal settling bench" if nominal else "model phase mismatch bench",
        "* " + "-" * 77,
        f"* {name:<18}{what}",
        "* " + "-" * 77,
        "* Generated by bench/gen_model_phase.py from the cells; edit the generator and",
        "* run it again whenever a device of the copied cells changes.",
        "",
        "* scripts/model.py sets the delay code (dly_f0 to dly_f4, dly_c0, dly_c1, each 0",
        "* or 1) to the one trained on the link model.",
    ]
    if nominal:
        lines += [
            "* The package line and rx_dcc's ladder settle with time constants of 0.5 to",
            "* 1 ns, so scripts/model.py runs this copy without mismatch first and starts",
            "* every copy of model_phase.sp with their mean voltages and the line's mean",
            "* currents over its last period. rx_dly's load gates start at the levels of",
            "* the code for the same reason (their ramps take about 1 ns).",
        ]
    else:
        lines += [
            "* scripts/model.py adds the starting line charge and load gate levels, and",
            "* reads the edges of the last cycles from the saved waveforms. The 40-stage",
            "* delay line passes clean edges only about 1.5 ns after the clock starts, and",
            "* at ss the copies settle within 0.5 ps a period only after about 3 ns; a copy",
            "* that keeps its clock at ss only just, at the middle duty code, comes within",
            "* 0.2 ps of copy 0's period about 1 ns later still.",
        ]
    lines += [
        ".param ui     = {1n/gbps}",
        ".param per    = {4*ui}",
        ".param edge   = 12p",
        ".param trst   = 150p",
        f".param tstop  = {{{'2n*wire_scale + 4*per' if nominal else '2.5n*wire_scale + 10*per'}}}",
        ".param rck    = 100",
        ".param rdata  = 200",
        "",
        "* clock pin loads of the bit's blocks, as in model_clock.sp",
        ".param slicer=0.45f mux=0.4f retime_a=1.0f retime_b=0.5f demux_a=0.35f demux_b=0.45f",
        "",
        *standin,
        rule,
        "* one copy of the clock path",
        rule,
        "* Each copy has its own source resistors, so a copy's input load does not move",
        "* the edges of the others. Routes are the bit's 50 um M4 lines of rx_bit.",
        ".subckt phase_copy " + " ".join(ports) + " vdd vss",
    ]
    for k in PHASES:
        lines.append(f"{'Rck' + k:<9}{'ck4s_' + k:<9}{'ck4_' + k:<9}{{rck}}")
    lines += [f"{'Rrst':<9}{'rsts':<9}{'rst_n':<9}{{rdata}}",
              f"{'Rupd':<9}{'upds':<9}{'upd':<9}{{rdata}}", "", *body, ""]
    for line, load in LOADS.items():
        lines += [f"{'R' + line + '_0':<10}{line + '_drv':<11}{line + '_1':<9}{{507.5*wire_scale}}",
                  f"{'C' + line + '_0':<10}{line + '_1':<11}{'vss':<9}{{4.5f*wire_scale}}",
                  f"{'R' + line + '_1':<10}{line + '_1':<11}{line:<9}{{507.5*wire_scale}}",
                  f"{'C' + line + '_1':<10}{line:<11}{'vss':<9}{{4.5f*wire_scale + {load}}}"]
    lines += [".ends phase_copy", ""]

    lines += [rule, "* supplies, reset, codes and the transmit clocks", rule]
    if nominal:
        lines += ["* the package stand-in starts without current"]
        params = inductor_params(standin)
        for k in range(0, len(params), 6):
            lines.append(".param " + " ".join(f"{p}=0" for p in params[k:k + 6]))
    lines += ["Vdd      vdd      0   pwl(0 0 50p {vdd})",
              "Vss      vss      0   0",
              "Vrst     rsts     0   pwl(0 0 {trst} 0 {trst+15p} {vdd})",
              "Vupd     upds     0   pwl(0 0 50p {vdd} 100p {vdd} 115p 0)"]
    for k in range(5):
        lines.append(f"{'Vfine' + str(k):<9}{'fine' + str(k):<9}0   {{vdd*dly_f{k}}}")
    for k in range(2):
        lines.append(f"{'Vcoarse' + str(k):<9}{'coarse' + str(k):<9}0   {{vdd*dly_c{k}}}")
    if duty:
        lines.append("* duty code 32, the middle")
        for k, level in enumerate(reversed(DUTY_MIDDLE)):
            lines.append(f"{'Vduty' + str(k):<9}{'duty' + str(k):<9}0   {{{level}*vdd}}")
    lines.append("* ck4_0 rises at per/8, and ck4_180 and ck4_270 start high")
    for k, (first, second, at) in zip(PHASES, CLOCK_SOURCES):
        lines.append(f"{'Vck' + k:<9}{'ck4s_' + k:<9}0   pulse({first} {second} {{{at}-edge/2}} "
                     "{edge} {edge} {per/2-edge} {per})")
    copies = (0,) if nominal else (0,) + SEEDS
    lines.append("")
    if not nominal:
        lines.append("* copy 0 has no mismatch, the others carry the seeded draws")
    for c in copies:
        lines.append(f"X{c:<8}" + " ".join(ports) + " vdd vss phase_copy")
    lines += ["", rule, "* analysis", rule,
              ".option method=gear klu reltol=3e-3 abstol=1e-10 vntol=3e-6"]
    if nominal:
        lines += ["* The operating point of the self-biased receiver and the resting dividers",
                  "* does not converge, so the runs start from zero, here with rx_ckbuf's",
                  "* coupling node at mid supply.",
                  ".ic v(x0.xbuf.x)={vdd/2} v(x0.xbuf.y1)={vdd/2}",
                  ".tran 1p {tstop} 0 2p uic",
                  ".save all",
                  ".end"]
        return "\n".join(lines) + "\n"
    lines += [
        ".tran 1p {tstop} 0 2p uic",
        ".save time v(ck4s_0) " + " ".join(f"v(x{c}.{n})" for c in copies for n in SAVED),
        "",
        rule,
        f"* device mismatch, delvtrand normal with sigma {SIGMA_V * 1e3:g} mV, seed = copy",
        rule,
        "* alter runs before the netlist's transient, which batch mode starts after .endc.",
        ".control",
    ]
    for seed in SEEDS:
        draw = random.Random(seed)
        for device in devices:
            lines.append(f"alter n.x{seed}.{device} delvtrand={draw.gauss(0.0, SIGMA_V):.6f}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    DECK.write_text(deck_text())
    NOMINAL.write_text(deck_text(nominal=True))
    print(f"wrote {DECK.relative_to(ROOT)} and {NOMINAL.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# -----------------------------------------------------------------------------
# test_hier.py   known answers for the rx_bit bus of lane/hier.py
# -----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "lane"))
import hier  # noqa: E402

SECTION_OHM = 20.3 * 12.5
SECTION_FF = 0.18 * 12.5


def elements(text, kind):
    """(name, a, b, value) of every R or C line, value as written before *wire_scale."""
    out = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0][0] == kind:
            value = re.fullmatch(r"\{([0-9.]+)f?\*wire_scale\}", fields[3])
            if value:
                out.append((fields[0], fields[1], fields[2], float(value.group(1))))
    return out


def ohms_from(text, start):
    """Resistance from start to every node of the resistor tree that holds it."""
    edges = {}
    for _, a, b, r in elements(text, "R"):
        edges.setdefault(a, []).append((b, r))
        edges.setdefault(b, []).append((a, r))
    found, todo = {start: 0.0}, [start]
    while todo:
        node = todo.pop()
        for other, r in edges.get(node, []):
            if other not in found:
                found[other] = found[node] + r
                todo.append(other)
    return found


def slicer_inputs(text):
    inputs = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[-1] == "rx_slicer":
            inputs[fields[0][1:]] = fields[1]
    return inputs


# bus of rx_bit

def test_bus_fed_from_the_centre():
    text = hier.rx_bit()
    ohms = ohms_from(text, "bus")
    inputs = slicer_inputs(text)
    node = {k: inputs[f"s11p{k}"] for k in hier.PHASES}
    assert ohms[node["90"]] == pytest.approx(SECTION_OHM, rel=1e-3)
    assert ohms[node["180"]] == pytest.approx(SECTION_OHM, rel=1e-3)
    assert ohms[node["0"]] == pytest.approx(2 * SECTION_OHM, rel=1e-3)
    assert ohms[node["270"]] == pytest.approx(2 * SECTION_OHM, rel=1e-3)
    # the two ends lie on opposite sides of the feed
    assert ohms_from(text, node["0"])[node["270"]] == pytest.approx(4 * SECTION_OHM, rel=1e-3)


def test_slicers_of_a_phase_share_its_node():
    inputs = slicer_inputs(hier.rx_bit())
    assert len(inputs) == 17
    for k in hier.PHASES:
        assert {inputs[f"s{c}p{k}"] for c in hier.CANDIDATES} == {hier.BUS_OF_PHASE[k]}
    assert inputs["mon"] == hier.BUS_OF_PHASE["0"]
    assert len(set(hier.BUS_OF_PHASE.values())) == 4


def test_bus_wire_totals():
    text = hier.rx_bit()
    bus = set(hier.BUS_ROW)
    rs = [r for _, a, b, r in elements(text, "R") if a in bus and b in bus]
    cs = [c for _, a, _, c in elements(text, "C") if a in bus]
    assert sum(rs) == pytest.approx(20.3 * 50, rel=1e-3)
    assert sum(cs) == pytest.approx(0.18 * 50, rel=1e-3)
    # no wire cap on the feed node itself, each section's cap sits away from it
    assert all(a != "bus" for _, a, _, _ in elements(text, "C"))


# route helpers

def test_centre_fed_known_answer():
    lines = hier.centre_fed(("w2", "w1", "m", "e1", "e2"), 40.0, 10.0)
    rs = elements("\n".join(lines), "R")
    cs = elements("\n".join(lines), "C")
    assert sorted((a, b) for _, a, b, _ in rs) == [("e1", "e2"), ("m", "e1"), ("m", "w1"),
                                                    ("w1", "w2")]
    assert all(r == pytest.approx(100.0) for *_, r in rs)
    assert sorted(a for _, a, _, _ in cs) == ["e1", "e2", "w1", "w2"]
    assert all(c == pytest.approx(0.18 * 10) for *_, c in cs)


def test_route_helpers_refuse_bad_rows():
    with pytest.raises(ValueError):
        hier.centre_fed(("a", "b", "c", "d"), 50.0, 20.3)
    with pytest.raises(ValueError):
        hier.centre_fed(("a",), 50.0, 20.3)
    with pytest.raises(ValueError):
        hier.rc_path("x", ["a"], 10.0, 20.3)
    with pytest.raises(ValueError):
        hier.rc_path("x", ["a", "b", "a"], 10.0, 20.3)


# DFE decision routes of rx_bit

M4_OHM = 20.3
WIRE_FF = 0.18


def decision_caps(text, k):
    """Wire capacitance of every section on decision d<k>'s routes."""
    return sum(c for name, _, _, c in elements(text, "C") if name.startswith(f"Cd{k}"))


def test_decision_routes_follow_the_mux_row():
    text = hier.rx_bit()
    # muxes at 12.5 um pitch in phase order, so d270 runs back over three
    # positions to p0 and d180 back over two to the p0 mux's dm2
    for k, m1_um, m2_um in (("0", 12.5, 25), ("90", 12.5, 25), ("180", 12.5, 25),
                            ("270", 37.5, 25)):
        ohms = ohms_from(text, f"d{k}")
        assert ohms[f"d{k}_m1"] == pytest.approx(M4_OHM * m1_um, rel=1e-3)
        assert ohms[f"d{k}_m2"] == pytest.approx(M4_OHM * m2_um, rel=1e-3)
        assert ohms[f"d{k}_rt"] == pytest.approx(M4_OHM * 25, rel=1e-3)
    # total wire on each decision: 50 um, or 62.5 um where the two taps lie on
    # opposite sides (d180) or the trunk passes the dm2 tap (d270)
    for k, length in (("0", 50), ("90", 50), ("180", 62.5), ("270", 62.5)):
        assert decision_caps(text, k) == pytest.approx(WIRE_FF * length, rel=1e-3)


def test_decision_taps_reach_the_right_inputs():
    placed = instances(hier.rx_bit())
    for i, k in enumerate(hier.PHASES):
        mux = placed[f"Xmux{k}"][1]
        assert mux["d"] == f"d{k}"
        assert mux["dm1"] == f"d{hier.PHASES[(i - 1) % 4]}_m1"
        assert mux["dm2"] == f"d{hier.PHASES[(i - 2) % 4]}_m2"
        assert placed["Xretime"][1][f"d{i}"] == f"d{k}_rt"
    assert placed["Xretime"][1]["m"] == "m_rt"
    assert placed["Xmon"][1]["q"] == "m"


def test_decision_routes_refuse_bad_rings():
    with pytest.raises(ValueError):
        hier.decision_routes(("0", "90"))
    with pytest.raises(ValueError):
        hier.decision_routes(("0", "90", "0", "270"))


# duty corrector and detector in lane_top

def instances(text):
    """Instance name to (cell, {port: net}) from the cells' own port lists."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and (ROOT / "cells" / f"{fields[-1]}.sp").is_file():
            ports = hier.cell_ports(fields[-1])
            found[fields[0]] = (fields[-1], dict(zip(ports, fields[1:-1])))
    return found


def test_duty_corrector_sits_between_delay_line_and_divider():
    placed = instances(hier.lane_top())
    dly, dcc, div = placed["Xdly"][1], placed["Xdcc"][1], placed["Xdiv4"][1]
    assert (dcc["ck8i"], dcc["ck8bi"]) == (dly["ck8"], dly["ck8b"])
    assert (div["ck8"], div["ck8b"]) == (dcc["ck8"], dcc["ck8b"])
    assert dly["ck8"] != div["ck8"] and dly["ck8b"] != div["ck8b"]
    assert [dcc[f"duty{b}"] for b in range(6)] == [f"duty{b}" for b in range(6)]


def test_duty_detector_reads_the_divider_phases():
    placed = instances(hier.lane_top())
    div, dcd = placed["Xdiv4"][1], placed["Xdcd"][1]
    assert [dcd[k] for k in ("p0", "p90", "p180")] == [div[k] for k in ("p0", "p90", "p180")]
    assert (dcd["chop"], dcd["strobe"], dcd["dec"]) == ("dcd_chop", "dcd_strobe", "dcd_dec")


def test_duty_blocks_on_the_clock_rails():
    placed = instances(hier.lane_top())
    for name in ("Xdly", "Xdcc", "Xdcd", "Xdiv4"):
        assert placed[name][1]["vss"] == "vss_ck"
        assert placed[name][1]["vdd"] == placed["Xdly"][1]["vdd"]


def test_duty_ports_of_lane_top():
    ports = hier.lane_top_ports()
    for name in [f"duty{b}" for b in range(6)] + ["dcd_chop", "dcd_strobe", "dcd_dec"]:
        assert ports.count(name) == 1

# -----------------------------------------------------------------------------
# test_offset.py   known answers for the slicer offset bench
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "bench"))
import gen_offset_bus          # noqa: E402
import measure as m            # noqa: E402
import offset as o             # noqa: E402

VDD = 0.7
GBPS = 16
LEVEL = 0.2


# -----------------------------------------------------------------------------
# trim search
# -----------------------------------------------------------------------------

def slicer(offset_mv, step_mv):
    """Decision at a code of an ideal slicer whose input sits on its reference:
    one while the trip point, which rises with the code, is below the input."""
    return lambda code: int(offset_mv + (code - 32) * step_mv < 0)


def run_search(decide):
    decisions, code = [], o.TRIM_MID
    for step in range(o.SEARCH_STEPS):
        decisions.append(decide(code))
        code = o.search_codes(decisions + [0] * (o.SEARCH_STEPS - len(decisions)))[step]
    return decisions, o.search_codes(decisions)


def test_search_starts_at_32_and_tests_the_top_bit_first():
    decisions = [1, 0, 1, 1, 0, 0, 1, 0]
    assert o.tried_codes(decisions) == [32, 48, 40, 44, 46, 45, 44, 45]
    assert o.search_codes(decisions)[o.SAR_BITS - 1] == 44


def test_search_keeps_a_bit_on_one():
    assert o.search_codes([1] * 8) == [48, 56, 60, 62, 63, 63, 63, 63]
    assert o.search_codes([0] * 8) == [16, 8, 4, 2, 1, 0, 1, 0]


def test_search_finds_the_highest_code_deciding_one():
    # trip point 20 mV low at code 32, 3 mV a code: codes up to 38 decide one
    decisions, codes = run_search(slicer(-20.0, 3.0))
    assert codes[-1] == 38
    assert decisions[-2:] == [1, 0]
    # and 20 mV high: codes up to 25
    assert run_search(slicer(20.0, 3.0))[1][-1] == 25


def test_rounding_takes_the_code_above_only_when_both_decide_one():
    base = [1, 0, 1, 1, 0, 1]
    assert o.search_codes(base + [1, 1])[-1] == 46
    assert o.search_codes(base + [1, 0])[-1] == 45
    assert o.search_codes(base + [0, 1])[-1] == 45
    assert o.search_codes([1] * 6 + [1, 1])[-1] == 63


def test_range_ends_are_flagged_from_the_sixth_step():
    assert o.range_end(o.search_codes([1] * 8))
    assert o.range_end(o.search_codes([0] * 8))
    assert not o.range_end(o.search_codes([1, 0, 1, 1, 0, 1, 1, 0]))


def test_search_needs_eight_binary_decisions():
    with pytest.raises(o.OffsetError):
        o.search_codes([1, 0, 1])
    with pytest.raises(o.OffsetError):
        o.search_codes([1, 0, 1, 1, 0, 2, 0, 0])


# -----------------------------------------------------------------------------
# the search as the deck runs it
# -----------------------------------------------------------------------------

def search_waves(decide_by_slicer, dt=1e-12):
    """Hold nodes, code and trim lines of a run whose slicers decide as given."""
    time = np.arange(0.0, o.stop_ps(GBPS) * 1e-12 + 20e-12, dt)
    waves = {"time": time}
    for name in o.SLICERS:
        decisions, codes = run_search(decide_by_slicer(name))
        code = np.full_like(time, float(o.TRIM_MID))
        for step in range(o.SEARCH_STEPS):
            close = o.strobe_ps(step, o.PHASE_OF[name], GBPS)[1] * 1e-12
            code[time >= close] = codes[step]
            waves[f"v(h_{name}_{step})"] = np.where(time >= close, VDD * decisions[step], 0.0)
        waves[f"v(code_{name})"] = code
        for bit in range(o.SAR_BITS):
            waves[f"v(tr_{name}_{bit})"] = np.full_like(time, VDD * ((codes[-1] >> bit) & 1))
    return waves


def test_waveforms_give_every_code():
    found = o.read_search(search_waves(lambda name: slicer(-20.0 if name == "mon" else 10.0, 3.0)),
                          VDD, GBPS)
    assert found["mon"]["code"] == 38
    assert found["s00p270"]["code"] == 28
    assert not any(entry["range_end"] for entry in found.values())


def test_waveforms_flag_a_slicer_beyond_the_trim():
    waves = search_waves(lambda name: slicer(-150.0 if name == "s11p90" else 0.0, 3.0))
    found = o.read_search(waves, VDD, GBPS)
    assert found["s11p90"]["range_end"] and found["s11p90"]["code"] == 63
    assert not found["s11p0"]["range_end"]


def test_undecided_hold_fails():
    waves = search_waves(lambda name: slicer(0.0, 3.0))
    waves["v(h_s10p180_4)"] = np.full_like(waves["time"], VDD / 2)
    with pytest.raises(o.OffsetError):
        o.read_search(waves, VDD, GBPS)


def test_codes_that_disagree_with_the_search_fail():
    waves = search_waves(lambda name: slicer(0.0, 3.0))
    close = o.strobe_ps(3, "0", GBPS)[1] * 1e-12
    waves["v(code_mon)"] = np.where(waves["time"] > close, waves["v(code_mon)"] + 1,
                                    waves["v(code_mon)"])
    with pytest.raises(o.OffsetError):
        o.read_search(waves, VDD, GBPS)


def test_trim_lines_that_disagree_with_the_code_fail():
    waves = search_waves(lambda name: slicer(0.0, 3.0))
    waves["v(tr_s01p90_0)"] = VDD - waves["v(tr_s01p90_0)"]
    with pytest.raises(o.OffsetError):
        o.read_search(waves, VDD, GBPS)


def test_missing_hold_node_fails():
    waves = search_waves(lambda name: slicer(0.0, 3.0))
    del waves["v(h_s00p0_7)"]
    with pytest.raises(m.MeasureError):
        o.read_search(waves, VDD, GBPS)


# -----------------------------------------------------------------------------
# log and raw file
# -----------------------------------------------------------------------------

GOOD_LOG = "Doing analysis at TEMP = 25.000000\nNo. of Data Rows : 2813\n"


def test_finished_log_passes():
    o.check_log(GOOD_LOG)


def test_log_of_a_crash_fails():
    with pytest.raises(o.OffsetError):
        o.check_log(GOOD_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1.8e-09\n")
    with pytest.raises(o.OffsetError):
        o.check_log(GOOD_LOG + "run simulation(s) aborted\n")


def test_log_without_data_fails():
    with pytest.raises(o.OffsetError):
        o.check_log("Doing analysis at TEMP = 25.000000\n")
    with pytest.raises(o.OffsetError):
        o.check_log("No. of Data Rows : 7\n")


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_raw(tmp_path / "offset.raw")
    (tmp_path / "offset.raw").write_bytes(b"Title: x\nNo. Variables: 3\nVariables:\n\x00\x13")
    with pytest.raises(m.MeasureError):
        m.read_raw(tmp_path / "offset.raw")


# -----------------------------------------------------------------------------
# offset from the reads in operation
# -----------------------------------------------------------------------------

def test_flip_offset_of_a_known_ramp():
    levels = np.arange(-10, 11) * 1e-3
    offset, bracket = o.flip_offset(levels, (levels > 3.2e-3).astype(int))[:2]
    assert offset == pytest.approx(3.5e-3)
    assert bracket == pytest.approx((3e-3, 4e-3))
    offset = o.flip_offset(levels, (levels > -6.7e-3).astype(int))[0]
    assert offset == pytest.approx(-6.5e-3)


def test_flip_offset_in_any_read_order():
    levels = np.array([4, -2, 8, 0, -8, 2, -4]) * 1e-3
    offset = o.flip_offset(levels, (levels > 1e-3).astype(int))[0]
    assert offset == pytest.approx(1e-3)


def test_flip_offset_beyond_the_reads_is_a_bound():
    levels = np.arange(-5, 6) * 1e-3
    offset, _, side = o.flip_offset(levels, np.ones(levels.size, dtype=int))
    assert side == "below" and offset == pytest.approx(-5e-3)
    offset, _, side = o.flip_offset(levels, np.zeros(levels.size, dtype=int))
    assert side == "above" and offset == pytest.approx(5e-3)


def test_flip_offset_bad_input_fails():
    with pytest.raises(o.OffsetError):
        o.flip_offset([0.0, 1e-3], [0, 1, 1])
    with pytest.raises(o.OffsetError):
        o.flip_offset([0.0, np.nan], [0, 1])
    with pytest.raises(o.OffsetError):
        o.flip_offset([0.0, 1e-3], [0, 2])


def waves_for(trips_mv, level=LEVEL, dt=0.5e-12):
    """Waveforms of a run whose slicers trip at the given offsets (mV), with
    the pad source at twice the level behind its 50 ohm match."""
    stop = o.stop_ps(GBPS) * 1e-12 + 20e-12
    time = np.arange(0.0, stop, dt)
    waves = {"time": time}
    pad = np.zeros_like(time)
    for index, relative in enumerate(o.READ_LEVELS_MV):
        start = o.edge_ps(o.read_cycle(index), "0", GBPS) * 1e-12 - o.STAIR_LEAD_PS * 1e-12
        pad[time >= start] = 2 * (level + relative * 1e-3)
    waves["v(padsrc)"] = pad
    for line in o.REF_LINES:
        waves[f"v({line}s)"] = np.full_like(time, level)
    for phase in o.PHASES:
        clock = np.zeros_like(time)
        for cycle in range(o.read_cycle(len(o.READ_LEVELS_MV)) + 1):
            edge = o.edge_ps(cycle, phase, GBPS) * 1e-12 + 8e-12
            clock[(time >= edge) & (time < edge + 125e-12)] = VDD
        waves[f"v(lp{phase})"] = clock
    for name, trip in trips_mv.items():
        q = np.zeros_like(time)
        for index, relative in enumerate(o.READ_LEVELS_MV):
            edge = o.edge_ps(o.read_cycle(index), o.PHASE_OF[name], GBPS) * 1e-12
            q[(time >= edge + 60e-12) & (time < edge + 310e-12)] = VDD * (relative > trip)
        waves[f"v(q_{name})"] = q
    return waves


def test_residuals_are_pad_levels_at_the_flip():
    trips = {name: 0.0 for name in o.SLICERS}
    trips["s10p90"] = 6.0
    trips["mon"] = -9.0
    found = o.residuals(waves_for(trips), VDD, GBPS)
    low, high = o.READ_LEVELS_MV[o.READ_LEVELS_MV.index(8) - 1], 8
    assert found["s10p90"]["offset"] == pytest.approx((low + high) / 2 * 1e-3)
    assert found["mon"]["offset"] < -8e-3
    assert abs(found["s11p0"]["offset"]) <= 3e-3


def test_a_swapped_output_is_not_monotonic():
    waves = waves_for({name: 0.0 for name in o.SLICERS})
    waves["v(q_s01p180)"] = VDD - waves["v(q_s01p180)"]
    found = o.residuals(waves, VDD, GBPS)
    assert not found["s01p180"]["monotonic"]
    assert found["s00p180"]["monotonic"]


def test_missing_waveform_fails():
    waves = waves_for({name: 0.0 for name in o.SLICERS})
    del waves["v(q_s00p0)"]
    with pytest.raises(Exception):
        o.residuals(waves, VDD, GBPS)


def test_short_waveforms_fail():
    waves = waves_for({name: 0.0 for name in o.SLICERS})
    keep = waves["time"] < 2e-9
    with pytest.raises(o.OffsetError):
        o.residuals({k: v[keep] for k, v in waves.items()}, VDD, GBPS)


def test_worst_in_both_orders():
    a, b = {"offset": -9e-3}, {"offset": 5e-3}
    assert o.worst([a, b]) is a
    assert o.worst([b, a]) is a
    with pytest.raises(o.OffsetError):
        o.worst([])


# -----------------------------------------------------------------------------
# levels, mismatch and deck
# -----------------------------------------------------------------------------

def test_tap_levels():
    assert o.tap_volts(31, VDD) == pytest.approx(0.175)
    assert o.tap_volts(0, VDD) == pytest.approx(6 / 148 * VDD)
    assert len(o.level_taps("ss")) == 8
    with pytest.raises(o.OffsetError):
        o.level_taps("nokit")


def test_mismatch_is_fixed_by_seed():
    devices = ["xs11p0.nin", "xs11p0.nref"]
    assert o.draw_mismatch(1101, devices) == o.draw_mismatch(1101, devices)
    assert o.draw_mismatch(1101, devices) != o.draw_mismatch(1203, devices)
    values = [v for _, v in o.draw_mismatch(7, [f"d{i}" for i in range(4000)])]
    assert np.std(values) == pytest.approx(o.VT_SIGMA_MV * 1e-3, rel=0.05)


def test_deck_matches_its_generator():
    assert o.DECK.read_text() == gen_offset_bus.deck_text()


def test_every_device_of_the_rig_is_drawn():
    netlist = "".join(p.read_text() for p in sorted((ROOT / "cells").glob("*.sp")))
    devices = o.rig_devices(o.DECK.read_text(), netlist + o.PAD.read_text())
    slicer = o.rig_devices("t\nXs a b c d e f g h i j k vdd vss rx_slicer\n", netlist)
    assert len(slicer) > 30
    for name in o.SLICERS:
        assert [d for d in devices if d.startswith(f"x{name}.")] == [
            d.replace("xs.", f"x{name}.", 1) for d in slicer]
    assert "xcalsw.nmn_cal" in devices


def test_run_deck_sets_the_level_and_alters_every_device():
    mismatch = [("xs11p0.nin", 0.01), ("xcalsw.nmn_pad", -0.02)]
    text = o.run_text(o.DECK.read_text(), "h.spice", "c.spice", [], 0.125, mismatch)
    lines = text.splitlines()
    assert lines[1:3] == [".include h.spice", ".include c.spice"]
    assert ".param level = 0.125" in lines
    assert "alter n.xs11p0.nin delvtrand=0.010000" in lines
    assert "alter n.xcalsw.nmn_pad delvtrand=-0.020000" in lines
    assert lines[-1] == ".end" and lines[-2] == ".endc"
    ic = next(line for line in lines if line.startswith(".ic "))
    assert "v(vmon)=0.125" in ic and "0.2" not in ic


def test_run_deck_needs_its_level():
    text = o.DECK.read_text().replace(".param level = 0.2\n", "")
    with pytest.raises(o.OffsetError):
        o.run_text(text, "h", "c", [], 0.1, [])

# -----------------------------------------------------------------------------
# test_duty.py   duty step rule and duty bench measurements
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import duty  # noqa: E402


def detector(balance, offset):
    """rise(chop, code) of a detector whose chop-0 point sits offset codes above
    the true balance and whose chop-1 point sits as far below it."""
    points = {0: balance + offset, 1: balance - offset}
    return lambda chop, code: code < points[chop]


# duty step

def test_pick_code_without_offset():
    assert duty.pick_code(detector(40.3, 0.0)) == (41, 41, 40, 0)


@pytest.mark.parametrize("offset", [3.2, -3.2])
def test_pick_code_cancels_the_offset_both_signs(offset):
    code, c0, c1, status = duty.pick_code(detector(40.3, offset))
    assert status == 0 and code == 41
    assert c0 != c1


# Each flip lies midway between its last two codes, so searches up and down
# land alike.
@pytest.mark.parametrize("balance, offset, expected", [(20.6, 2.0, 21), (20.1, 1.3, 20),
                                                       (45.6, 2.0, 46), (45.2, 1.3, 45),
                                                       (31.5, 2.0, 32)])
def test_pick_code_both_directions(balance, offset, expected):
    assert duty.pick_code(detector(balance, offset))[0] == expected


def test_pick_code_rounds_half_up():
    # c0 = 35 (first fall going up), c1 = 32 (first rise going down)
    rise = {0: lambda code: code < 34.5, 1: lambda code: code < 32.5}
    assert duty.pick_code(lambda chop, code: rise[chop](code)) == (34, 35, 32, 0)


def test_pick_code_range_end_sets_status():
    assert duty.pick_code(detector(70.0, 0.0)) == (63, None, None, 1)
    assert duty.pick_code(detector(-5.0, 0.0)) == (0, None, None, 1)
    # chop 0 flips inside the range, chop 1 never does
    assert duty.pick_code(detector(62.0, 3.0))[3] == 1


# figures

LAW = {0: 28.0, 16: 46.0, 31: 63.0, 32: 64.0, 33: 65.2, 48: 82.0, 63: 104.0}
PS = 1e-12
VDD = 0.7
PERIOD = 250 * PS


def test_law_figures_known_answer():
    points, stopped = duty.law_points(LAW)
    assert stopped == []
    figures = duty.law_figures(points, stopped)
    assert figures["duty_ps_per_code"] == pytest.approx(1.1)
    assert figures["duty_range_low_ps"] == pytest.approx(-36.0)
    assert figures["duty_range_high_ps"] == pytest.approx(40.0)
    assert figures["duty_code_clock_low"] == 0 and figures["duty_code_clock_high"] == 63
    assert figures["duty_law_monotonic"] == 1.0
    assert figures["duty_law_stopped_codes"] == 0
    assert duty.law_at(points, 40) == pytest.approx(65.2 + (82.0 - 65.2) * 7 / 15)


def test_law_figures_catch_a_reversed_step():
    law = dict(LAW)
    law[33] = 63.5
    assert duty.law_figures(*duty.law_points(law))["duty_law_monotonic"] == 0.0


@pytest.mark.parametrize("drop", [0, 31, 33, 63])
def test_law_points_missing_fail(drop):
    law = {k: v for k, v in LAW.items() if k != drop}
    with pytest.raises(duty.DutyError):
        duty.law_points(law)


def test_law_points_span_ends_at_a_stopped_code():
    # 48 stops, so 63 lies beyond the span even though it passes a clock
    law = dict(LAW)
    law[48] = None
    points, stopped = duty.law_points(law)
    assert list(points) == [0, 16, 31, 32, 33] and stopped == [48]
    figures = duty.law_figures(points, stopped)
    assert figures["duty_code_clock_high"] == 33
    assert figures["duty_range_high_ps"] == pytest.approx(1.2)
    assert figures["duty_law_stopped_codes"] == 1
    with pytest.raises(duty.NoClock):
        duty.law_at(points, 34)
    law[0] = None
    points, stopped = duty.law_points(law)
    assert list(points) == [16, 31, 32, 33] and stopped == [0, 48]
    assert duty.law_figures(points, stopped)["duty_range_low_ps"] == pytest.approx(-18.0)
    with pytest.raises(duty.NoClock):
        duty.law_at(points, 15)


@pytest.mark.parametrize("code", [31, 32, 33])
def test_law_points_stopped_middle_fails(code):
    with pytest.raises(duty.DutyError, match="no clock"):
        duty.law_points({**LAW, code: None})


def test_law_at_outside_fails():
    points = duty.law_points(LAW)[0]
    with pytest.raises(duty.DutyError):
        duty.law_at(points, 64)


# waves with linear edges, so that the crossings of vdd/2 are exact

def clock(time, first_rise, high, period, edge=10 * PS, stop=None):
    """A clock whose crossings of VDD/2 rise at first_rise + n*period and fall
    high later; it holds its last level after stop."""
    points = [(0.0, 0.0)]
    start = first_rise - edge / 2
    while start < time[-1]:
        if stop is not None and start > stop:
            break
        points += [(start, 0.0), (start + edge, VDD), (start + high, VDD),
                   (start + high + edge, 0.0)]
        start += period
    t, v = zip(*points)
    return np.interp(time, t, v)


def law_waves(first_rise, q, stop=None, tstop=duty.LAW_TSTOP):
    time = np.arange(0.0, tstop + PS / 2, PS)
    return {"time": time, "v(vdd)": np.full_like(time, VDD),
            "v(p0)": clock(time, first_rise, PERIOD / 2, PERIOD),
            "v(p90)": clock(time, first_rise + q, PERIOD / 2, PERIOD, stop=stop)}


@pytest.mark.parametrize("q", [60.0, 66.0])
def test_law_value_known_answer(q):
    assert duty.law_value(law_waves(13 * PS, q * PS), PERIOD) == pytest.approx(q, abs=1e-6)


def test_law_value_wraps_into_the_period():
    # p90 rising 40 ps before p0 reads 210 ps, not -40 ps
    assert duty.law_value(law_waves(100 * PS, -40 * PS), PERIOD) == pytest.approx(210.0, abs=1e-6)


def test_law_value_stopped_clock_is_none():
    assert duty.law_value(law_waves(13 * PS, 60 * PS, stop=0.9e-9), PERIOD) is None
    assert duty.law_value(law_waves(13 * PS, 60 * PS, stop=1.1e-9), PERIOD) is None


def test_law_value_garbled_or_short_waves_fail():
    waves = law_waves(13 * PS, 60 * PS)
    waves["v(p90)"][700] = np.nan
    with pytest.raises(duty.DutyError, match="garbled"):
        duty.law_value(waves, PERIOD)
    waves = law_waves(13 * PS, 60 * PS)
    del waves["v(p0)"]
    with pytest.raises(duty.DutyError, match="no vector"):
        duty.law_value(waves, PERIOD)
    with pytest.raises(duty.DutyError, match="ends at"):
        duty.law_value(law_waves(13 * PS, 60 * PS, tstop=1.2e-9), PERIOD)


def test_carry_pulses_known_answer():
    time = np.arange(0.0, duty.CARRY_TSTOP + PS / 2, PS)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD),
             "v(ck8)": clock(time, 7 * PS, 64.5 * PS, 125 * PS)}
    highs, lows = duty.carry_pulses(waves, 125 * PS)
    assert highs == pytest.approx([64.5] * 7, abs=1e-6)
    assert lows == pytest.approx([60.5] * 7, abs=1e-6)
    waves["v(ck8)"] = clock(time, 7 * PS, 64.5 * PS, 125 * PS, stop=1.5e-9)
    with pytest.raises(duty.DutyError, match="no clock"):
        duty.carry_pulses(waves, 125 * PS)


def path_waves(copies, stop=None, tstop=duty.PATH_TSTOP):
    """copies is {copy: (p0 to p90, p90 to p180) in ps}; p0 and p90 are high
    for 125 ps, p180 for 100 ps."""
    time = np.arange(0.0, tstop + PS / 2, PS)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for c, (q, r) in copies.items():
        first = (20 + 3 * c) * PS
        waves[f"v(x{c}.p0)"] = clock(time, first, 125 * PS, PERIOD)
        waves[f"v(x{c}.p90)"] = clock(time, first + q * PS, 125 * PS, PERIOD,
                                      stop=(stop or {}).get(c))
        waves[f"v(x{c}.p180)"] = clock(time, first + (q + r) * PS, 100 * PS, PERIOD)
    return waves


def test_path_figures_known_answer_and_a_stopped_copy():
    waves = path_waves({0: (62.5, 62.5), 1: (58.0, 66.0), 2: (66.0, 58.0)}, stop={2: 1.0e-9})
    out = duty.path_figures(waves, (0, 1, 2), PERIOD)
    # ova runs from p90's rise to p0's fall, ovb from p180's rise to p90's fall
    assert out[0] == pytest.approx({"q": 62.5, "ova": 62.5, "ovb": 62.5}, abs=1e-6)
    assert out[1] == pytest.approx({"q": 58.0, "ova": 67.0, "ovb": 59.0}, abs=1e-6)
    assert out[2] is None


def test_path_figures_garbled_or_missing_fail():
    waves = path_waves({0: (62.5, 62.5), 1: (58.0, 66.0)})
    del waves["v(x1.p180)"]
    with pytest.raises(duty.DutyError, match="no vector"):
        duty.path_figures(waves, (0, 1), PERIOD)
    waves = path_waves({0: (62.5, 62.5)})
    waves["v(x0.p0)"][-1] = np.inf
    with pytest.raises(duty.DutyError, match="garbled"):
        duty.path_figures(waves, (0,), PERIOD)
    with pytest.raises(duty.DutyError, match="ends at"):
        duty.path_figures(path_waves({0: (62.5, 62.5)}, tstop=1.4e-9), (0,), PERIOD)


def detector_figures(points=None):
    """Deck figures whose copies flip at the given points (ps), with a
    preamplifier gain of -2 mV a ps."""
    figures = {"detector_step_ps": 8.0}
    for c in (0,) + duty.SEEDS:
        for k in (0, 1):
            point = (points or {}).get((c, k), 0.0)
            figures[f"copy{10 * c + k}_lo_pre_mv"] = -2.0 * (-8.0 - point)
            figures[f"copy{10 * c + k}_hi_pre_mv"] = -2.0 * (8.0 - point)
    return figures


def test_detector_offsets_known_answer():
    errors = duty.detector_offsets(detector_figures({(3, 0): 2.5, (3, 1): -1.5}))
    assert errors[3] == pytest.approx((2.5, -1.5))
    assert errors[0] == pytest.approx((0.0, 0.0))


def test_detector_offsets_either_slope():
    figures = detector_figures({(5, 1): 3.0})
    for side in ("lo", "hi"):
        figures[f"copy51_{side}_pre_mv"] *= -1
    assert duty.detector_offsets(figures)[5][1] == pytest.approx(3.0)


def test_detector_offsets_missing_or_no_flip_fail():
    figures = detector_figures()
    del figures["copy81_hi_pre_mv"]
    with pytest.raises(duty.DutyError):
        duty.detector_offsets(figures)
    figures = detector_figures({(2, 0): 9.0})
    with pytest.raises(duty.DutyError):
        duty.detector_offsets(figures)
    figures = detector_figures()
    del figures["detector_step_ps"]
    with pytest.raises(duty.DutyError):
        duty.detector_offsets(figures)


def test_decision_follows_overlaps_and_offset():
    points = duty.law_points(LAW)[0]
    # at code 32 p0 to p90 is 64 ps: ovb - ova is 2*(64 - 62.5) = 3 ps
    path = {"q": 64.0, "ova": 61.0, "ovb": 64.0}
    rise = duty.decision(path, points, (0.0, 0.0))
    assert not rise(0, 32) and rise(0, 30)
    code, _, _, status = duty.pick_code(rise)
    assert status == 0 and code == 31
    # a detector that sees 2 ps short at chop 0 and 2 ps long at chop 1
    rise = duty.decision(path, points, (2.0, -2.0))
    assert rise(0, 32) and not rise(1, 30)
    assert duty.pick_code(rise)[0] == 31


def test_carry_figures_known_answer_and_missing():
    points = duty.law_points(LAW)[0]
    highs, lows = [64.5] * 7, [60.5] * 7
    highs[2] = 61.5
    out = duty.carry_figures(highs, lows, points)
    assert out["carry_high_min_ps"] == pytest.approx(61.5)
    assert out["carry_shortening_ps"] == pytest.approx(1.5)
    with pytest.raises(duty.DutyError):
        duty.carry_figures(highs, lows[:6], points)


def test_seed_code_lost_where_the_law_passes_no_clock():
    law = dict(LAW)
    law[48] = None
    points = duty.law_points(law)[0]
    errors = (0.0, 0.0)
    # at code 32 p0 to p90 is 64 ps: ovb - ova = 3 ps, code 31 inside the span
    assert duty.seed_code({"q": 64.0, "ova": 61.0, "ovb": 64.0}, points, errors)[0] == 31
    # 20 ps short needs a code above 33, where the span ends
    assert duty.seed_code({"q": 44.0, "ova": 81.0, "ovb": 44.0}, points, errors) is None
    assert duty.seed_code(None, points, errors) is None


def seed_runs(q_at_codes):
    at_start = {c: {"q": 50.0 + c} for c in (0,) + duty.SEEDS}
    at_codes = {c: {"q": q} for c, q in zip((0,) + duty.SEEDS, q_at_codes)}
    picks = {c: (32, 32, 32, 0) for c in (0,) + duty.SEEDS}
    return at_start, at_codes, picks


@pytest.mark.parametrize("order", [1, -1])
def test_seed_figures_known_answer_both_orders(order):
    values = [62.0, 61.2, 63.1, 62.4, 62.9, 61.9, 62.2, 63.6, 62.0][::order]
    figures, lost = duty.seed_figures(*seed_runs([62.5] + values[:8]))
    assert lost == [] and figures["duty_lost_seeds"] == 0
    assert figures["p0_p90_min_ps"] == min(values[:8])
    assert figures["p0_p90_max_ps"] == max(values[:8])
    assert figures["p0_p90_code32_min_ps"] == 51.0
    assert figures["p0_p90_code32_max_ps"] == 58.0


def test_seed_figures_lost_seeds_give_zero():
    at_start, at_codes, picks = seed_runs([62.5] + [62.0 + 0.1 * k for k in range(8)])
    at_codes[3] = None
    picks[6] = None
    at_start[6] = None
    figures, lost = duty.seed_figures(at_start, at_codes, picks)
    assert lost == [3, 6] and figures["duty_lost_seeds"] == 2
    assert figures["p0_p90_min_ps"] == 0.0
    assert figures["p0_p90_kept_min_ps"] == pytest.approx(62.0)
    assert figures["p0_p90_max_ps"] == pytest.approx(62.7)
    assert figures["p0_p90_code32_max_ps"] == 58.0


def test_with_codes():
    text = "title\n.param code0=32 code1=32 code2=32\n.end\n"
    out = duty.with_codes(text, {0: 30, 2: 35})
    assert ".param code0=30 code1=32 code2=35" in out
    with pytest.raises(duty.DutyError):
        duty.with_codes("title\n.end\n", {0: 30})


# generated decks

def test_decks_match_their_generator_and_the_cells(tmp_path):
    sys.path.insert(0, str(ROOT / "bench"))
    import gen_duty
    import spicerun as sr
    assert gen_duty.PATH_DECK.read_text() == gen_duty.path_deck()
    assert gen_duty.DETECTOR_DECK.read_text() == gen_duty.detector_deck()
    assert gen_duty.LAW_DECK.read_text() == gen_duty.law_deck()
    netlist = tmp_path / "cells.sp"
    sr.write_netlist(netlist)
    duty.check_decks(netlist)


def test_check_decks_refuses_a_missing_draw(tmp_path, monkeypatch):
    import spicerun as sr
    netlist = tmp_path / "cells.sp"
    sr.write_netlist(netlist)
    deck = tmp_path / "duty_path.sp"
    text = duty.PATH_DECK.read_text()
    deck.write_text(text.replace("alter n.x3.xdcc.nslp ", "* alter n.x3.xdcc.nslp ", 1))
    assert deck.read_text() != text
    monkeypatch.setattr(duty, "PATH_DECK", deck)
    with pytest.raises(duty.DutyError):
        duty.check_decks(netlist)

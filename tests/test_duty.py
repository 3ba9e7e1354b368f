# -----------------------------------------------------------------------------
# test_duty.py   duty step rule and duty bench measurements
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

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

LAW = {"law0_ps": 28.0, "law16_ps": 46.0, "law31_ps": 63.0, "law32_ps": 64.0,
       "law33_ps": 65.2, "law48_ps": 82.0, "law63_ps": 104.0}


def test_law_figures_known_answer():
    points = duty.law_points(LAW)
    figures = duty.law_figures(points)
    assert figures["duty_ps_per_code"] == pytest.approx(1.1)
    assert figures["duty_range_low_ps"] == pytest.approx(-36.0)
    assert figures["duty_range_high_ps"] == pytest.approx(40.0)
    assert figures["duty_law_monotonic"] == 1.0
    assert duty.law_at(points, 40) == pytest.approx(65.2 + (82.0 - 65.2) * 7 / 15)


def test_law_figures_catch_a_reversed_step():
    law = dict(LAW, law33_ps=63.5)
    assert duty.law_figures(duty.law_points(law))["duty_law_monotonic"] == 0.0


@pytest.mark.parametrize("drop", ["law0_ps", "law31_ps", "law33_ps", "law63_ps"])
def test_law_points_missing_fail(drop):
    law = {k: v for k, v in LAW.items() if k != drop}
    with pytest.raises(duty.DutyError):
        duty.law_points(law)


def test_law_at_outside_fails():
    with pytest.raises(duty.DutyError):
        duty.law_at(duty.law_points(LAW), 64)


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
    points = duty.law_points(LAW)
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


def test_path_figures_missing_fail():
    figures = {"copy0_q_ps": 1.0, "copy0_ova_ps": 1.0}
    with pytest.raises(duty.DutyError):
        duty.path_figures(figures, (0,))


def test_carry_figures_known_answer_and_missing():
    points = duty.law_points(LAW)
    figures = {f"carry_high{n}_ps": 64.5 for n in range(1, 8)}
    figures.update({f"carry_low{n}_ps": 60.5 for n in range(1, 8)})
    figures["carry_high3_ps"] = 61.5
    out = duty.carry_figures(figures, points)
    assert out["carry_high_min_ps"] == pytest.approx(61.5)
    assert out["carry_shortening_ps"] == pytest.approx(1.5)
    del figures["carry_low7_ps"]
    with pytest.raises(duty.DutyError):
        duty.carry_figures(figures, points)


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

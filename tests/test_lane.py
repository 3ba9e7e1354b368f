# -----------------------------------------------------------------------------
# test_lane.py   known answers for the lane bench's own code
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import lane  # noqa: E402
import measure as m  # noqa: E402

UI = 62.5e-12


# codes

def test_trim_code_sign_and_scale():
    # a trip point 9 mV high needs the code lowered by 9 mV of steps
    assert lane.trim_code(9.0, 3.0) == 29
    assert lane.trim_code(-9.0, 3.0) == 35
    assert lane.trim_code(6.0, 3.0) == 30
    assert lane.trim_code(-500.0, 3.0) == 63
    assert lane.trim_code(500.0, 3.0) == 0
    with pytest.raises(lane.LaneError):
        lane.trim_code(1.0, 0.0)


def test_tap_code_round_trip():
    assert lane.tap_code(0.35, 0.7) == 60
    assert lane.tap_code(0.05, 0.7) == 0
    assert lane.tap_code(0.0, 0.7) == 0
    assert lane.tap_code(0.7, 0.7) == 63
    assert lane.tap_volts(lane.tap_code(0.2, 0.7), 0.7) == pytest.approx(0.2)


def test_thresholds_place_h1_and_h2():
    v = lane.thresholds(0.0, 0.30, 0.06, 0.02)
    assert v["mid"] == pytest.approx(0.15)
    assert v["11"] == pytest.approx(0.19)
    assert v["10"] == pytest.approx(0.17)
    assert v["01"] == pytest.approx(0.13)
    assert v["00"] == pytest.approx(0.11)


def triangle(t, peak, width):
    return np.clip(1 - np.abs(t - peak) / width, 0, None)


def test_best_sampling_time_at_clean_peak():
    t = np.linspace(0, 2e-9, 20001)
    pulse = 0.1 * triangle(t, 500e-12, UI)
    assert lane.best_sampling_time(t, pulse, 495e-12, UI) == pytest.approx(500e-12, abs=1.1e-12)


def test_best_sampling_time_avoids_precursor():
    # flat top from 480 to 535 ps and a narrow pre-cursor spike that a sample
    # at 500 ps would see one UI early: the best point keeps clear of it
    t = np.linspace(0, 2e-9, 20001)
    top = np.clip(np.minimum((t - 475e-12) / 5e-12, (540e-12 - t) / 5e-12), 0, 1)
    pulse = 0.1 * top + 0.03 * triangle(t, 500e-12 - UI, 12.5e-12)
    best = lane.best_sampling_time(t, pulse, 505e-12, UI)
    assert 480e-12 <= best <= 535e-12
    assert abs(best - 500e-12) > 12e-12
    assert abs(lane.best_sampling_time(t, 0.1 * top, 505e-12, UI) - 505e-12) < 25e-12


def test_phase_shift_known_answers():
    edges = 10e-12 + np.arange(20) * UI
    assert lane.phase_shift(40e-12, edges, UI) == pytest.approx(30e-12)
    assert lane.phase_shift(40e-12, edges + 40e-12, UI) == pytest.approx(52.5e-12)
    with pytest.raises(lane.LaneError):
        lane.phase_shift(0.0, [], UI)


def test_delay_code_nearest_either_order():
    table = {(0, f): f * 1.5e-12 for f in range(32)}
    table.update({(1, f): 34e-12 + f * 1.5e-12 for f in range(32)})
    assert lane.delay_code([3.1e-12], table)[0] == (0, 2)
    assert lane.delay_code([80e-12, 36.1e-12], table)[0] == (0, 24)
    assert lane.delay_code([36.1e-12, 80e-12], table)[0] == (0, 24)
    assert lane.delay_code([100e-12, 79.9e-12], table)[0] == (1, 31)
    assert lane.delay_code([79.9e-12, 100e-12], table)[0] == (1, 31)


def test_delay_ramp_levels():
    levels = lane.delay_ramp_levels({"fine": 0b10101, "coarse": 2})
    assert [levels[f"gt{k}"] for k in range(1, 16)] == [1] * 5 + [0] * 10
    assert (levels["gf4"], levels["gc0"], levels["gc1"]) == (1, 0, 1)
    levels = lane.delay_ramp_levels({"fine": 15, "coarse": 1})
    assert sum(levels[f"gt{k}"] for k in range(1, 16)) == 15
    assert (levels["gf4"], levels["gc0"], levels["gc1"]) == (0, 1, 0)


def test_dly_table_from_figures():
    figures = {"coarse1_ps": 33.0, "coarse2_ps": 34.0, "coarse3_ps": 35.0, "step_mean_ps": 1.5}
    table = lane.dly_table_from(figures)
    assert table[(0, 0)] == 0.0
    assert table[(2, 10)] == pytest.approx((67 + 15) * 1e-12)
    assert table[(3, 31)] == pytest.approx((102 + 46.5) * 1e-12)
    with pytest.raises(lane.LaneError):
        lane.dly_table_from(dict(figures, coarse2_ps=-1.0))
    with pytest.raises(KeyError):
        lane.dly_table_from({"step_mean_ps": 1.0})


def test_timing_pattern_shape():
    bits, n_pulse, run = lane.timing_pattern()
    assert bits[n_pulse] == 1
    assert bits[:n_pulse].sum() == 0 and bits[n_pulse + 1:run[0]].sum() == 0
    assert bits[run[0]:run[1]].all() and run[1] == bits.size
    assert run[0] - n_pulse >= 12


# deck structure

def test_transistors_expand_hierarchy(tmp_path):
    net = tmp_path / "n.sp"
    net.write_text(".subckt inv a y vdd vss\nNp y a vdd vdd pmos_rvt l=20n nfin=1\n"
                   "Nn y a vss vss nmos_rvt l=20n nfin=1\n.ends inv\n"
                   ".subckt buf a y vdd vss\nX1 a m vdd vss inv\nX2 m y vdd vss inv\n"
                   "Cw m vss 1f\n.ends buf\n"
                   ".subckt top a y vdd vss\nX1 a b vdd vss buf\nX2 b y vdd vss inv\n.ends top\n")
    assert lane.transistors([net], "top") == 6
    with pytest.raises(lane.LaneError):
        lane.transistors([net], "none")


def test_bit_wave_edges():
    points = lane.bit_wave([0, 1, 1, 0], 100e-12, UI, 0.0, 0.7, 10e-12)
    assert points[0] == (0.0, 0.0)
    assert points[1:3] == [(100e-12 + UI, 0.0), (100e-12 + UI + 10e-12, 0.7)]
    assert points[3:] == [(100e-12 + 3 * UI, 0.7), (100e-12 + 3 * UI + 10e-12, 0.0)]


# bit comparison from demultiplexed words

def synthetic_words(sent, start, words, order, vdd=0.7, flip=None):
    period = 8 * UI
    t = np.arange(0, (words + 2) * period, 1e-12)
    lc2 = np.where((t % period) < period / 2, vdd, 0.0)
    waves = {"time": t, "v(xlane.xbit.lc2)": lc2}
    for slot, name in enumerate(order):
        level = np.zeros(t.size)
        for j in range(words + 2):
            bit = sent[start + 8 * j + slot]
            if flip is not None and (j, slot) == flip:
                bit ^= 1
            level[(t >= j * period) & (t < (j + 1) * period)] = vdd * bit
        waves[f"v({name})"] = level
    return waves


def test_compare_finds_order_and_errors():
    sent = m.prbs7(400)
    order = ["o0", "o1", "o2", "o3", "e0", "e1", "e2", "e3"]
    waves = synthetic_words(sent, 50, 20, order)
    shift, errors, found = lane.compare(waves, 0.7, sent, 0.0, 128)
    assert (shift, errors, found) == (50, 0, order)
    waves = synthetic_words(sent, 50, 20, order, flip=(3, 5))
    assert lane.compare(waves, 0.7, sent, 0.0, 128)[1] == 1


def test_compare_too_few_bits():
    sent = m.prbs7(400)
    waves = synthetic_words(sent, 0, 4, ["e0", "e1", "e2", "e3", "o0", "o1", "o2", "o3"])
    with pytest.raises(lane.LaneError):
        lane.compare(waves, 0.7, sent, 0.0, 128)

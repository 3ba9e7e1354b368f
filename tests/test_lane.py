# -----------------------------------------------------------------------------
# test_lane.py   known answers for the lane bench's own code
# -----------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "channel"))
import aggressors as agg  # noqa: E402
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
    assert lane.tap_code(0.3, 0.7) == 57
    assert lane.tap_code(0.02, 0.7) == 0
    assert lane.tap_code(0.0, 0.7) == 0
    assert lane.tap_code(0.7, 0.7) == 63
    assert lane.tap_volts(lane.tap_code(0.175, 0.7), 0.7) == pytest.approx(0.175)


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
    assert (levels["gf4"], levels["gc0"], levels["gc1"], levels["gc2"]) == (1, 1, 1, 0)
    levels = lane.delay_ramp_levels({"fine": 15, "coarse": 1})
    assert sum(levels[f"gt{k}"] for k in range(1, 16)) == 15
    assert (levels["gf4"], levels["gc0"], levels["gc1"], levels["gc2"]) == (0, 1, 0, 0)
    levels = lane.delay_ramp_levels({"fine": 16, "coarse": 3})
    assert sum(levels[f"gt{k}"] for k in range(1, 16)) == 0
    assert (levels["gf4"], levels["gc0"], levels["gc1"], levels["gc2"]) == (1, 1, 1, 1)
    levels = lane.delay_ramp_levels({"fine": 0, "coarse": 0})
    assert sum(levels.values()) == 0


def test_dly_table_from_figures():
    figures = {"coarse1_ps": 33.0, "coarse2_ps": 34.0, "coarse3_ps": 35.0, "step_mean_ps": 1.5}
    table = lane.dly_table_from(figures)
    assert table[(0, 0)] == 0.0
    assert table[(2, 10)] == pytest.approx((67 + 15) * 1e-12)
    assert table[(3, 31)] == pytest.approx((102 + 46.5) * 1e-12)
    with pytest.raises(lane.LaneError):
        lane.dly_table_from(dict(figures, coarse2_ps=-1.0))
    with pytest.raises(lane.LaneError):
        lane.dly_table_from({"step_mean_ps": 1.0})


def test_dly_table_from_thermometer_figures():
    figures = {f"dly_c{k}_ps": 40.0 + 30.0 * k for k in range(4)}
    figures.update({f"dly_f{k}_ps": 40.0 + 1.5 * k for k in range(32)})
    table = lane.dly_table_from(figures)
    assert len(table) == 4 * 32
    assert table[(0, 0)] == 0.0
    assert table[(2, 10)] == pytest.approx((60 + 15) * 1e-12)
    figures["dly_f7_ps"] = figures["dly_f5_ps"]
    with pytest.raises(lane.LaneError):
        lane.dly_table_from(figures)


def test_delay_code_levels_binary_and_thermometer():
    codes = {"coarse": 2, "fine": 0b10110}
    binary = lane.delay_code_levels(codes, None)
    assert [binary[f"fine{b}"] for b in range(5)] == [0, 1, 1, 0, 1]
    assert (binary["coarse0"], binary["coarse1"]) == (0, 1)
    thermometer = lane.delay_code_levels(codes, (12, 31))
    assert [thermometer[f"fth{u}"] for u in range(31)] == [1] * 22 + [0] * 9
    assert [thermometer[f"cth{u}"] for u in range(12)] == [1, 1] + [0] * 10
    ramps = lane.delay_ramp_levels(codes, (12, 31))
    assert sum(ramps[f"gf{u}"] for u in range(31)) == 22
    assert sum(ramps[f"gc{u}"] for u in range(12)) == 2
    assert lane.delay_lines(["ckb", "fth0", "fth1", "cth0", "upd"]) == (1, 2)
    assert lane.delay_lines(["ckb", "fine0", "coarse0"]) is None
    assert lane.delay_code_range((12, 31)) == (12, 31)
    assert lane.delay_code_range(None) == (3, 31)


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
                   ".subckt top a y vdd vss\nX1 a b vdd vss buf\nX2 b y vdd vss inv\n"
                   "X3 vdd vss sup\n+ bumps = 3 r = 40m\n.ends top\n"
                   ".subckt sup vdd vss\nC1 vdd vss 1p\n.ends sup\n")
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


def test_compare_finds_either_word_order():
    sent = m.prbs7(400)
    for order in lane.WORD_ORDERS:
        waves = synthetic_words(sent, 37, 20, order)
        assert lane.compare(waves, 0.7, sent, 0.0, 127) == (37, 0, order)


# eye at the slicer inputs

LINES = {"11": 0.30, "10": 0.20, "01": 0.15, "00": 0.05}
ONE_MARGIN, ZERO_MARGIN = 0.040, 0.025


def synthetic_eye(sent, grid0, bits, dead_phase=None):
    """Bus nodes that hold, in each sampling slot, the selected threshold plus
    40 mV for a one or minus 25 mV for a zero, but only on the node that the
    slot's phase reads; every other node holds the opposite symbol there."""
    vdd = 0.7
    dt = 1e-12
    t = np.arange(0, grid0 + (bits + 2) * UI, dt)
    slot = np.floor((t - grid0) / UI + 0.5).astype(int)
    waves = {"time": t}
    for key, volts in LINES.items():
        waves[f"v(xlane.xbit.v{key})"] = np.full(t.size, volts)
    for k, phase in enumerate(lane.PHASES):
        # rising edge 10 ps before each sampling time of the phase's bits
        local = (t - grid0 - k * UI + 10e-12) % (4 * UI)
        clock = np.where(local < 2 * UI, vdd, 0.0)
        clock[t < grid0 - UI] = 0.0
        if phase == dead_phase:
            clock[:] = 0.0
        waves[f"v(xlane.xbit.lp{phase})"] = clock
        bus = np.zeros(t.size)
        for n in range(2, bits):
            here = slot == n
            key = f"{sent[n - 1]}{sent[n - 2]}"
            own = n % 4 == k
            one = bool(sent[n]) == own
            bus[here] = LINES[key] + (ONE_MARGIN if one else -ZERO_MARGIN)
        waves[lane.bus_of_phase(phase).lower()] = bus
    return waves


def test_eye_known_answer_and_sample_count():
    sent = m.prbs7(200)
    grid0 = 200e-12
    waves = synthetic_eye(sent, grid0, 160)
    setup = type("S", (), {"vdd": 0.7, "ui": UI})()
    grid = lambda n: grid0 + np.asarray(n) * UI
    height, samples = lane.eye(waves, setup, sent, grid, 10, 137)
    assert height == pytest.approx(ONE_MARGIN + ZERO_MARGIN, abs=1e-9)
    assert samples == 127


def test_eye_keeps_the_bit_of_an_early_edge_off_its_grid():
    # Steady edges lie 0.14 UI after their grid points; lp0's first edge in the
    # window comes 0.45 UI later still, as while the clock path settles, and
    # must still sample its own bit.
    sent = m.prbs7(200)
    grid0 = 200e-12
    waves = synthetic_eye(sent, grid0, 160)
    t = waves["time"]
    lp0 = waves["v(xlane.xbit.lp0)"]
    rising = np.flatnonzero((lp0[1:] > 0.35) & (lp0[:-1] <= 0.35)) + 1
    first = rising[t[rising] > grid0 + 11 * UI][0]
    lp0[first:first + 28] = 0.0
    setup = type("S", (), {"vdd": 0.7, "ui": UI})()
    grid = lambda n: grid0 - 0.3 * UI + np.asarray(n) * UI
    height, samples = lane.eye(waves, setup, sent, grid, 10, 137)
    assert height == pytest.approx(ONE_MARGIN + ZERO_MARGIN, abs=1e-9)
    assert samples == 127


def test_eye_rejects_phase_without_edges():
    sent = m.prbs7(200)
    waves = synthetic_eye(sent, 200e-12, 160, dead_phase="180")
    setup = type("S", (), {"vdd": 0.7, "ui": UI})()
    with pytest.raises(lane.LaneError):
        lane.eye(waves, setup, sent, lambda n: 200e-12 + np.asarray(n) * UI, 10, 137)


def test_bus_of_phase_distinct():
    nodes = [lane.bus_of_phase(k) for k in lane.PHASES]
    assert len(set(nodes)) == 4


# energy

def test_energy_known_answer():
    t = np.linspace(0, 2e-9, 2001)
    inside = (t >= 0.5e-9) & (t <= 1.5e-9)
    amps = {"txbit": 2e-3, "txsh": 16e-3, "rxbit": 1e-3, "rxck": 0.5e-3, "rxsh": 32e-3}
    waves = {"time": t, "v(vdd_tx)": np.full(t.size, 0.7), "v(vss_tx)": np.zeros(t.size),
             "v(vdd_rx)": np.full(t.size, 0.7), "v(vss_rx)": np.full(t.size, 0.05),
             "v(vdd_ck)": np.full(t.size, 0.69), "v(vss_ck)": np.full(t.size, 0.01)}
    for group, current in amps.items():
        # ten times the current outside the window
        waves[f"i(v.xlane.vam_{group})"] = np.where(inside, current, 10 * current)
    setup = type("S", (), {"gbps": 16})()
    pj, power = lane.energy(waves, setup, 0.5e-9, 1.5e-9)
    assert power["txbit"] == pytest.approx(1.4e-3)
    assert power["rxck"] == pytest.approx(0.34e-3)
    assert power["rxsh"] == pytest.approx(21.76e-3)
    # (2 x 0.7 + 1 x 0.65 + 0.5 x 0.68) mW a bit, (16 x 0.7 + 32 x 0.68) / 16 mW shared
    assert pj == pytest.approx((2.39e-3 + 2.06e-3) / 16e9 * 1e12)
    # the leaf counted with the shared part would be 1/16 of itself
    assert pj > (2.05e-3 + (11.2e-3 + 22.1e-3) / 16) / 16e9 * 1e12 + 1e-6


# codes from the model and the stand-in eye

def test_codes_from_lists_order_and_range():
    codes = lane.codes_from_lists(2, 17, list(range(17)), [36, 32, 24, 20, 28], duty=35)
    assert codes["trims"]["s11p0"] == 0 and codes["trims"]["s10p0"] == 1
    assert codes["trims"]["s00p270"] == 15 and codes["trims"]["mon"] == 16
    assert codes["taps"] == {"11": 36, "10": 32, "01": 24, "00": 20, "mon": 28}
    assert (codes["coarse"], codes["fine"], codes["duty"]) == (2, 17, 35)
    for bad in ((2, 17, list(range(16)), [1] * 5), (2, 17, [1] * 17, [1] * 4),
                (4, 0, [1] * 17, [1] * 5), (0, 32, [1] * 17, [1] * 5),
                (0, 0, [1] * 16 + [64], [1] * 5), (0, 0, [1] * 17, [1.5] * 5)):
        with pytest.raises(lane.LaneError):
            lane.codes_from_lists(*bad, duty=32)


@pytest.mark.parametrize("duty", [None, 64, -1, 31.5, True])
def test_codes_from_lists_needs_a_duty_code(duty):
    with pytest.raises(lane.LaneError):
        lane.codes_from_lists(2, 17, [1] * 17, [1] * 5, duty=duty)


def test_duty_bits_drive_the_corrector():
    codes = lane.codes_from_lists(2, 17, [1] * 17, [1] * 5, duty=0b100110)
    stimulus = lane.Stimulus.__new__(lane.Stimulus)
    stimulus.codes = codes
    levels = lane.Stimulus.code_levels(stimulus)
    assert [levels[f"duty{b}"] for b in range(6)] == [0, 1, 1, 0, 0, 1]
    assert levels["dcd_chop"] == 0 and levels["dcd_strobe"] == 0


def test_pulse_eye_known_answer():
    # level 50 mV + 200 b(n) + 60 b(n-1) + 20 b(n-2) mV against taps at
    # 150 + 60 d1 + 20 d2 mV leaves 100 mV either side
    cursors = {0: 0.200, 1: 0.060, 2: 0.020}
    # (at 0.74 V the string taps fall on exact 5 mV steps)
    taps = {"11": 40, "10": 36, "01": 28, "00": 24, "mon": 32}
    sent = m.prbs7(200)
    assert lane.pulse_eye(cursors, 0.05, taps, 0.74, sent, 10, 137) == pytest.approx(0.2)
    crossed = dict(taps, **{"10": 28, "01": 36})
    assert lane.pulse_eye(cursors, 0.05, crossed, 0.74, sent, 10, 137) == pytest.approx(0.12)
    with pytest.raises(lane.LaneError):
        lane.pulse_eye(cursors, 0.05, taps, 0.74, sent, 1, 137)


def test_derive_codes_known_answer():
    # cursors 200, 60 and 20 mV on a 50 mV floor; the clock edges sit 20 ps
    # after the pulse peak modulo one UI, so the code must add 20 ps
    vdd = 0.74
    setup = type("S", (), {"vdd": vdd, "ui": UI})()
    bits, n_pulse, run = lane.timing_pattern()
    launch = lambda n: (lane.FIRST_WORD_UI + np.asarray(n)) * UI
    t = np.arange(0, launch(bits.size + 10), 0.25e-12)
    latency = 150e-12
    bus = np.full(t.size, 0.05)
    for n in np.nonzero(bits)[0]:
        for k, height in ((0, 0.2), (1, 0.06), (2, 0.02)):
            bus += height * triangle(t, launch(n) + latency + k * UI, UI)
    t_peak = launch(n_pulse) + latency
    waves = {"time": t, "v(xlane.xbit.bus)": bus}
    for k, phase in enumerate(lane.PHASES):
        local = (t - (t_peak - 20e-12) - k * UI) % (4 * UI)
        waves[f"v(xlane.xbit.lp{phase})"] = np.where(local < 2 * UI, vdd, 0.0)
    table = {(0, f): f * 1.5e-12 for f in range(32)}
    table.update({(1, f): 34e-12 + f * 1.5e-12 for f in range(32)})
    found = lane.derive_codes(setup, waves, bits, n_pulse, run, launch, table)
    assert found["t_star"] == pytest.approx(t_peak, abs=1.1e-12)
    assert found["cursors"][0] == pytest.approx(0.2, abs=2e-3)
    assert found["cursors"][1] == pytest.approx(0.06, abs=2e-3)
    assert found["v_high"] == pytest.approx(0.33, abs=1e-3)
    assert found["taps"] == {"11": 40, "10": 36, "01": 28, "00": 24, "mon": 32}
    assert (found["coarse"], found["fine"]) == (0, 13)


# aggressors

def test_neighbour_sign_follows_crosstalk_sign():
    victim = {-1: 0.005, 0: 0.2, 1: 0.05, 2: 0.02, 3: 0.01}
    rising = {-1: 0.0, 0: 0.003, 1: 0.0, 2: 0.0, 3: 0.0}
    falling = {k: -v for k, v in rising.items()}
    assert agg.worst_neighbour_sign(victim, rising) == -1
    assert agg.worst_neighbour_sign(victim, falling) == 1
    # a tail that adds to the victim's own beyond the DFE taps
    tail = {-1: 0.0, 0: 0.0, 1: 0.0, 2: 0.0, 3: 0.004}
    assert agg.worst_neighbour_sign(victim, tail) == 1
    assert agg.worst_neighbour_sign(victim, {k: -v for k, v in tail.items()}) == -1
    with pytest.raises(ValueError):
        agg.worst_neighbour_sign(victim, {0: 0.0})


def test_neighbour_data_and_pattern():
    assert agg.neighbour_data([1, 0, 0, 1], 1) == [1, 0, 0, 1]
    assert agg.neighbour_data([1, 0, 0, 1], -1) == [0, 1, 1, 0]
    points = agg.pattern_pwl([0, 1, 1, 0], 16, 0.7, 10.0, 100.0)
    assert points[0] == (0.0, 0.0)
    assert points[1:3] == [pytest.approx((100e-12 + UI, 0.0)),
                           pytest.approx((100e-12 + UI + 10e-12, 0.7))]
    assert points[3:5] == [pytest.approx((100e-12 + 3 * UI, 0.7)),
                           pytest.approx((100e-12 + 3 * UI + 10e-12, 0.0))]
    with pytest.raises(ValueError):
        agg.neighbour_data([1, 0], 0)
    with pytest.raises(ValueError):
        agg.pattern_pwl([0, 2], 16)


def test_b_source_holds_its_ends():
    text = agg.b_source("Bx", "a", "0", [(1e-10, 0.2), (1e-9, 0.5)], "I")
    assert text.startswith("Bx a 0 I=pwl(time, 0.000000e+00, 2.000000e-01, 1.000000e-10")
    assert text.endswith("1.000000e+00, 5.000000e-01)")
    for bad in (("Vx", [(0, 0), (1, 1)], "V"), ("Bx", [(0, 0)], "V"),
                ("Bx", [(0, 0), (0, 1)], "V"), ("Bx", [(0, 0), (1, float("nan"))], "V"),
                ("Bx", [(0, 0), (1, 1)], "Q")):
        with pytest.raises(ValueError):
            agg.b_source(bad[0], "a", "0", bad[1], bad[2])


def test_transmit_bits_layout():
    sent = m.prbs7(50)
    victim, neighbour, n_victim, n_neighbour = lane.transmit_bits(sent)
    assert victim[:50].tolist() == sent.tolist()
    assert victim[50:].sum() == 1 and victim[n_victim] == 1
    assert neighbour.sum() == 1 and neighbour[n_neighbour] == 1
    assert n_victim - 50 >= 40 and n_neighbour - n_victim >= 40
    assert victim.size - n_neighbour >= 40


def test_self_bias_from_log():
    assert lane.self_bias_from("Circuit: x\nv(xbuf.x) = 3.475156e-01\n", 0.7) == \
        pytest.approx(0.3475156)
    for log in ("v(xbuf.y1) = 0.3\n", "v(xbuf.x) = 0.9\n", "v(xbuf.x) = -0.1\n",
                "v(xbuf.x) = nonsense\n"):
        with pytest.raises(lane.LaneError):
            lane.self_bias_from(log, 0.7)


def test_pad_launch_and_pulse_base():
    setup = type("S", (), {"ui": UI, "launch": staticmethod(
        lambda n: (lane.FIRST_WORD_UI + np.asarray(n)) * UI)})()
    t = np.arange(0, 120 * UI, 0.5e-12)
    # pulse 40 leaves the pad 230 ps after its launch; an earlier pulse at 10
    # must not be taken for it
    txd = 0.05 + 0.25 * (triangle(t, setup.launch(40) + 230e-12 + UI / 2, UI)
                         + triangle(t, setup.launch(10) + 230e-12 + UI / 2, UI))
    found = lane.pad_launch(t, txd, 40, setup)
    assert found == pytest.approx(lane.FIRST_WORD_UI * UI + 230e-12, abs=0.6e-12)
    with pytest.raises(lane.LaneError):
        lane.pad_launch(t, txd, 400, setup)
    base = lane.pulse_at(t, txd + 0.01, float(setup.launch(40)))
    assert np.median(base[t < setup.launch(35)][-100:]) == pytest.approx(0.0, abs=1e-12)


def test_agreement_names_and_scale():
    # 20 mV apart on a 100 mV lane eye, in either order
    assert lane.agreement("model", 0.100, 0.120) == pytest.approx(
        {"model_eye_mv": 120.0, "eye_model_error_pct": 20.0})
    assert lane.agreement("model", 0.120, 0.100)["eye_model_error_pct"] == \
        pytest.approx(100 * 0.02 / 0.12)
    standin = lane.agreement("stand-in", 0.100, 0.080)
    assert "eye_model_error_pct" not in standin
    assert standin["standin_eye_error_pct"] == pytest.approx(20.0)
    with pytest.raises(lane.LaneError):
        lane.agreement("model", 0.0, 0.1)
    with pytest.raises(KeyError):
        lane.agreement("guess", 0.1, 0.1)


def test_saved_codes_round_trip(tmp_path, monkeypatch):
    # offsets of the stand-in's cursors become strings in lane.json
    monkeypatch.setattr(lane, "lane_ports", lambda: ["fine0", "coarse0"])
    codes = lane.codes_from_lists(1, 16, [32] * 17, [33, 29, 20, 15, 24], duty=30)
    found = {"cursors": {-1: 0.004, 0: 0.2, 1: 0.06, 2: 0.02}, "v_low": 0.05, "t_star": 2e-9}
    record = {"codes": codes, "standin": found}
    path = tmp_path / "lane.json"
    path.write_text(json.dumps(record))
    setup = type("S", (), {"vdd": 0.7})()
    saved = lane.saved_codes(setup, path)
    assert saved.codes == codes
    assert saved.detail["cursors"][0] == pytest.approx(0.2)
    assert saved.detail["t_star"] == pytest.approx(2e-9)
    sent = m.prbs7(60)
    direct = lane.standin_from(codes, found, setup)
    assert saved.eye(sent, 10, 50) == pytest.approx(direct.eye(sent, 10, 50))
    path.write_text(json.dumps({"codes": codes}))
    with pytest.raises(lane.LaneError):
        lane.saved_codes(setup, path)


# supply and clock figures

def test_peak_to_peak_inside_its_window():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.7 + 0.01 * np.sin(2 * np.pi * t / 1e-9)
    v[t > 8e-9] += 0.5
    assert lane.peak_to_peak(t, v, 1e-9, 7e-9) == pytest.approx(0.02, rel=1e-3)
    assert lane.peak_to_peak(t, v, 1e-9, 9e-9) == pytest.approx(0.52, rel=1e-3)
    with pytest.raises(lane.LaneError):
        lane.peak_to_peak(t, v, 5e-9, 11e-9)


def test_running_mean_leaves_the_clock_ripple_out():
    t = np.arange(0, 40 * UI, 0.25e-12)
    ripple = 0.004 * np.sin(2 * np.pi * t / UI)
    assert lane.averaged_peak_to_peak(t, ripple, 2 * UI, 30 * UI, UI) < 1e-5
    # a 2 mV step half way stays whole, the ripple goes
    step = ripple + np.where(t >= 16 * UI, 0.002, 0.0)
    assert lane.averaged_peak_to_peak(t, step, 2 * UI, 30 * UI, UI) == \
        pytest.approx(0.002, rel=0.01)
    # half the span keeps a ripple of twice the period
    slow = 0.004 * np.sin(np.pi * t / UI)
    assert lane.averaged_peak_to_peak(t, slow, 2 * UI, 30 * UI, UI) > 0.004
    assert lane.averaged_peak_to_peak(t, slow, 2 * UI, 30 * UI, 2 * UI) < 1e-5
    with pytest.raises(lane.LaneError):
        lane.averaged_peak_to_peak(t, ripple, 2 * UI, 3 * UI, UI)


def test_edge_spread_known_answer():
    period = 4 * UI
    k = np.arange(40)
    # a grid 0.2 ps a period slow, which the fit takes out, and +-1 ps alternating
    edges = 1e-9 + k * (period + 0.2e-12) + np.where(k % 2, 1e-12, -1e-12)
    rms, pp = lane.edge_spread(edges, period)
    assert rms == pytest.approx(1e-12, rel=0.01)
    assert pp == pytest.approx(2e-12, rel=0.01)
    # a missing edge leaves the others on their grid points
    rms, pp = lane.edge_spread(np.delete(edges, 7), period)
    assert pp == pytest.approx(2e-12, rel=0.02)
    # one edge 3 ps late in a clean grid
    clean = 1e-9 + k * period
    clean[20] += 3e-12
    rms, pp = lane.edge_spread(clean, period)
    assert pp == pytest.approx(3e-12 * (1 - 1 / 40), rel=0.02)
    with pytest.raises(lane.LaneError):
        lane.edge_spread(edges[:2], period)
    # twice the period puts two edges on one grid point
    with pytest.raises(lane.LaneError):
        lane.edge_spread(edges, 2 * period)


def test_supply_figures_windows_and_rails():
    t = np.linspace(0, 4e-9, 4001)
    waves = {"time": t,
             "v(vdd_tx)": 0.7 + np.where((t > 1e-9) & (t < 1.2e-9), 0.05, 0.0),
             "v(vss_tx)": np.where((t > 1e-9) & (t < 1.2e-9), -0.03, 0.0)
             + np.where(t > 3.5e-9, 0.3, 0.0),
             "v(vdd_ck)": 0.69 + np.where(t > 2.5e-9, 0.001, 0.0),
             "v(vss_ck)": 0.005 + np.where(t > 2.5e-9, 0.003, 0.0)}
    figures = lane.supply_figures(waves, (0.5e-9, 3e-9), (1e-9, 3e-9), 8 * UI)
    assert figures["vdd_tx_pp_mv"] == pytest.approx(50.0)
    assert figures["vss_tx_pp_mv"] == pytest.approx(30.0)
    # vss_ck rises 3 mV against vdd_ck's 1 mV, so the difference falls by 2 mV
    assert figures["ck_rail_pp_mv"] == pytest.approx(2.0)
    assert figures["ck_rail_wander_pp_mv"] == pytest.approx(2.0, rel=0.01)


def test_phase_eyes_each_on_its_own_samples():
    sent = m.prbs7(200)
    grid0 = 200e-12
    waves = synthetic_eye(sent, grid0, 160)
    # p180's ones 30 mV nearer their lines, on its own samples only
    t = waves["time"]
    slot = np.floor((t - grid0) / UI + 0.5).astype(int)
    ones = np.isin(slot, [n for n in range(2, 160) if sent[n] and n % 4 == 2])
    node = lane.bus_of_phase("180").lower()
    waves[node] = waves[node] - 0.030 * ones
    setup = type("S", (), {"vdd": 0.7, "ui": UI})()
    grid = lambda n: grid0 + np.asarray(n) * UI
    eyes = lane.phase_eyes(waves, setup, sent, grid, 10, 137)
    for k in ("0", "90", "270"):
        assert eyes[k] == pytest.approx(ONE_MARGIN + ZERO_MARGIN, abs=1e-9)
    assert eyes["180"] == pytest.approx(ONE_MARGIN - 0.030 + ZERO_MARGIN, abs=1e-9)
    height, _ = lane.eye(waves, setup, sent, grid, 10, 137)
    assert height == pytest.approx(eyes["180"], abs=1e-9)


# neighbours

def test_xtalk_at_reads_shifted_cursors():
    # a triangle 4 mV high at +10 ps after the sampling point of cursor 0
    step = 0.5e-12
    times = -3 * UI + step * np.arange(int(round(16 * UI / step)) + 1)
    wave = {"start": -3 * UI, "step": step,
            "values": (0.004 * np.clip(1 - np.abs(times - 10e-12) / 20e-12, 0, None)).tolist()}
    offsets = list(range(-2, 11))
    assert lane.xtalk_at(wave, UI, offsets, 0.0)[0] == pytest.approx(0.002)
    # neighbours 10 ps earlier bring the peak onto the sampling point
    assert lane.xtalk_at(wave, UI, offsets, -10e-12)[0] == pytest.approx(0.004)
    assert lane.xtalk_at(wave, UI, offsets, 10e-12)[0] == pytest.approx(0.0)
    with pytest.raises(lane.LaneError):
        lane.xtalk_at(wave, UI, offsets, -4 * UI)


def test_neighbour_shifts_nearest_first():
    shifts = lane.neighbour_shifts()
    assert shifts[0] == 0.0
    assert max(shifts) == pytest.approx(lane.NEIGHBOUR_WINDOW_PS * 1e-12)
    assert min(shifts) == pytest.approx(-lane.NEIGHBOUR_WINDOW_PS * 1e-12)
    assert np.all(np.diff(np.abs(shifts)) >= 0)


def test_worst_neighbour_finds_sign_and_shift():
    victim = {-1: 0.005, 0: 0.2, 1: 0.05, 2: 0.02, 3: 0.01}

    def xtalk(shift):
        # main-cursor crosstalk rising with the shift, -2 to +4 mV
        return {-1: 0.0, 0: 0.001 + 0.2 * shift / 1e-9, 1: 0.0, 2: 0.0, 3: 0.0}
    shifts = [0.0, -10e-12, 10e-12, -15e-12, 15e-12]
    # +4 mV of crosstalk closes the eye most with the complement, at +15 ps
    assert agg.worst_neighbour(victim, xtalk, shifts) == (-1, 15e-12)
    assert agg.worst_neighbour(victim, xtalk, shifts[::-1]) == (-1, 15e-12)
    # the same crosstalk either way: the first shift given wins
    same = lambda s: xtalk(abs(s))
    assert agg.worst_neighbour(victim, same, [15e-12, -15e-12]) == (-1, 15e-12)
    assert agg.worst_neighbour(victim, same, [-15e-12, 15e-12]) == (-1, -15e-12)
    with pytest.raises(ValueError):
        agg.worst_neighbour(victim, xtalk, [])


def test_neighbour_eye_known_answer():
    victim = {-1: 0.005, 0: 0.2, 1: 0.05, 2: 0.02, 3: 0.01}
    xtalk = {-1: 0.001, 0: 0.002, 1: 0.003, 2: 0.0, 3: -0.001}
    # 200 + 2*2 - |5 + 2| - |0 + 6| - |0| - |10 - 2| for the copy
    assert agg.neighbour_eye(victim, xtalk, 1) == pytest.approx(0.183)
    # 200 - 4 - |5 - 2| - |-6| - |10 + 2| for the complement
    assert agg.neighbour_eye(victim, xtalk, -1) == pytest.approx(0.175)
    with pytest.raises(ValueError):
        agg.neighbour_eye(victim, xtalk, 0)


# model's eye at the lane's alignment

FIGURES = """# test figures
corner                ss
pulse_dt_ps           1
pulse_xtalk_a_mv      1 2 3 4 5 6
pulse_xtalk_b_mv      -1 -2 -3 -4 -5 -6
pulse_victim_mv       10 20 30 40 50 60
"""


def read_back(path):
    rows = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            rows[fields[0]] = fields[1:]
    return rows


def test_shifted_figures_move_both_neighbours(tmp_path):
    source = tmp_path / "corner.fig"
    source.write_text(FIGURES)
    out = tmp_path / "shifted.fig"
    assert lane.shifted_figures(source, 2.0, out) == 2
    rows = read_back(out)
    assert rows["pulse_xtalk_a_mv"] == ["0", "0", "1", "2", "3", "4"]
    assert rows["pulse_xtalk_b_mv"] == ["0", "0", "-1", "-2", "-3", "-4"]
    assert rows["pulse_victim_mv"] == ["10", "20", "30", "40", "50", "60"]
    lane.shifted_figures(source, -2.4, out)
    assert read_back(out)["pulse_xtalk_a_mv"] == ["3", "4", "5", "6", "6", "6"]


@pytest.mark.parametrize("text", [
    FIGURES.replace("pulse_dt_ps           1", "pulse_dt_ps           x"),
    FIGURES.replace("pulse_dt_ps           1\n", ""),
    FIGURES.replace("pulse_xtalk_b_mv", "pulse_other_mv"),
    FIGURES.replace("pulse_dt_ps           1", "pulse_dt_ps           0"),
])
def test_shifted_figures_garbled_fail(tmp_path, text):
    source = tmp_path / "corner.fig"
    source.write_text(text)
    with pytest.raises(lane.LaneError):
        lane.shifted_figures(source, 2.0, tmp_path / "out.fig")


def test_saved_model_codes_round_trip(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "lane_ports", lambda: ["fine0", "coarse0"])
    codes = lane.codes_from_lists(2, 24, [32] * 17, [33, 29, 20, 15, 24], duty=34)
    figures = tmp_path / "corner.fig"
    figures.write_text(FIGURES)
    record = {"codes": codes, "source": "model", "model": {"figures": str(figures), "bit": 8}}
    path = tmp_path / "lane.json"
    path.write_text(json.dumps(record))
    setup = type("S", (), {"vdd": 0.665, "rundir": tmp_path / "rerun", "header": "h",
                           "netlist": "n"})()
    saved = lane.saved_codes(setup, path)
    assert saved.source == "model" and saved.codes == codes
    calls = []

    class Model:
        @staticmethod
        def lane_eye(header, netlist, folder, found, bits, first, last, neighbours, spread=None):
            calls.append((Path(found["figures"]).name, found["bit"], found["fine"]))
            return 0.1
    monkeypatch.setitem(sys.modules, "model", Model)
    assert saved.eye(m.prbs7(60), 10, 50) == pytest.approx(0.1)
    assert saved.eye(m.prbs7(60), 10, 50, (None, None), 3e-12) == pytest.approx(0.1)
    assert calls == [("corner.fig", 8, 24), ("corner_shifted.fig", 8, 24)]
    # a record whose figures file is gone cannot give the model's eye
    figures.unlink()
    with pytest.raises(lane.LaneError):
        lane.saved_codes(setup, path)


def test_dcc_ladder_level_known_answer():
    # code 32: 0.7752 of the ladder's 31/64 and 0.2247 of half the supply
    assert lane.dcc_ladder_volts(32, 0.7) == pytest.approx(0.7 * 0.48789, rel=1e-3)
    assert lane.dcc_ladder_volts(0, 0.7) > lane.dcc_ladder_volts(63, 0.7)
    assert lane.dcc_ladder_volts(63, 0.7) == pytest.approx(0.7 * 0.22474 / 2, rel=1e-3)

# -----------------------------------------------------------------------------
# test_measure.py   known answers for the lane measurements
# -----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure as m  # noqa: E402


# prbs7

def test_prbs7_period_and_weight():
    bits = m.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64
    # 127 is prime, so any record with both symbols has the full period
    assert bits[:127].min() == 0 and bits[:127].max() == 1


def test_prbs7_recurrence():
    bits = m.prbs7(300).astype(int)
    for n in range(7, 300):
        assert bits[n] == bits[n - 6] ^ bits[n - 7]


def test_prbs7_first_bits():
    assert m.prbs7(14).tolist() == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1]


def test_prbs7_bad_seed():
    with pytest.raises(m.MeasureError):
        m.prbs7(10, seed=0)


# edges and samples

def test_crossings_rising_and_falling():
    t = np.linspace(0, 1e-9, 1001)
    v = 0.35 - 0.35 * np.cos(2 * np.pi * 4e9 * t)
    rise = m.crossings(t, v, 0.35, rising=True)
    fall = m.crossings(t, v, 0.35, rising=False)
    assert rise == pytest.approx([62.5e-12, 312.5e-12, 562.5e-12, 812.5e-12], abs=0.05e-12)
    assert fall == pytest.approx([187.5e-12, 437.5e-12, 687.5e-12, 937.5e-12], abs=0.05e-12)


def test_crossings_interpolate_and_after():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert m.crossings(t, v, 0.25).tolist() == pytest.approx([0.25, 2.25])
    assert m.crossings(t, v, 0.25, after=1.0).tolist() == pytest.approx([2.25])


def test_crossings_bad_input():
    with pytest.raises(m.MeasureError):
        m.crossings([0.0, 1.0], [0.0], 0.5)


def test_sample_and_range():
    t = np.array([0.0, 10.0])
    v = np.array([0.0, 1.0])
    assert m.sample(t, v, [2.5, 5.0]).tolist() == pytest.approx([0.25, 0.5])
    with pytest.raises(m.MeasureError):
        m.sample(t, v, [11.0])


def test_logic_levels_unknown():
    assert m.logic_levels([0.0, 0.7, 0.35, 0.2, 0.5], 0.7).tolist() == [0, 1, -1, 0, 1]


# comparison

def test_align_finds_shift_and_counts_errors():
    sent = m.prbs7(200)
    received = sent[37:37 + 127].copy()
    received[[5, 80]] ^= 1
    received[100] = -1
    assert m.align(received, sent, 60) == (37, 3)


def test_align_record_too_long():
    with pytest.raises(m.MeasureError):
        m.align(np.zeros(50), np.zeros(20), 5)


def test_interleave_order():
    streams = {"e0": [1, 0], "e1": [0, 0], "o0": [1, 1]}
    assert m.interleave(streams, ["e0", "e1", "o0"]).tolist() == [1, 0, 1, 0, 0, 1]
    assert m.interleave(streams, ["o0", "e0", "e1"]).tolist() == [1, 1, 0, 1, 0, 0]
    with pytest.raises(m.MeasureError):
        m.interleave({"a": [1], "b": [1, 0]}, ["a", "b"])


# eye height

def test_eye_height_known_answer_both_orders():
    margin = [0.050, -0.020, 0.030, -0.040, 0.080]
    bits = [1, 0, 1, 0, 1]
    assert m.eye_height(margin, bits) == pytest.approx(0.050)
    assert m.eye_height(margin[::-1], bits[::-1]) == pytest.approx(0.050)


def test_eye_height_closed_is_negative():
    assert m.eye_height([0.01, 0.02], [1, 0]) == pytest.approx(-0.01)


def test_eye_height_needs_both_symbols():
    with pytest.raises(m.MeasureError):
        m.eye_height([0.1, 0.2], [1, 1])


def test_selected_threshold_uses_d1_then_d2():
    n = 4
    levels = {"11": np.full(n, 0.30), "10": np.full(n, 0.20),
              "01": np.full(n, 0.15), "00": np.full(n, 0.05)}
    picked = m.selected_threshold(levels, [1, 1, 0, 0], [1, 0, 1, 0])
    assert picked.tolist() == pytest.approx([0.30, 0.20, 0.15, 0.05])
    with pytest.raises(m.MeasureError):
        m.selected_threshold(levels, [1, 2, 0, 0], [1, 0, 1, 0])


# energy

def test_mean_power_and_energy():
    t = np.linspace(0, 1e-9, 101)
    i = np.full(t.size, 2e-3)
    assert m.mean_power(t, i, 0.7, 0.0, 1e-9) == pytest.approx(1.4e-3)
    with pytest.raises(m.MeasureError):
        m.mean_power(t, i, 0.7, 0.0, 2e-9)
    assert m.energy_per_bit(1e-3, 16e-3, 16) == pytest.approx(0.125)
    assert m.energy_per_bit(1e-3, 16e-3, 16, share=1) == pytest.approx(1.0625)


# raw files

def write_rc_raw(folder):
    deck = folder / "rc.sp"
    deck.write_text("rc step\nv1 a 0 pwl(0 0 1p 1)\nr1 a b 1k\nc1 b 0 1p\n"
                    ".tran 1p 3n\n.end\n")
    raw = folder / "rc.raw"
    subprocess.run(["ngspice", "-b", "-r", str(raw), str(deck)], cwd=folder,
                   capture_output=True, check=True)
    return raw


def test_read_raw_rc_step(tmp_path):
    waves = m.read_raw(write_rc_raw(tmp_path))
    t = m.trace(waves, "time")
    v = m.trace(waves, "v(b)")
    assert m.sample(t, v, [1e-9])[0] == pytest.approx(1 - np.exp(-1), abs=0.01)
    with pytest.raises(m.MeasureError):
        m.trace(waves, "v(nothere)")


def test_read_raw_missing_and_garbled(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_raw(tmp_path / "none.raw")
    raw = write_rc_raw(tmp_path)
    data = raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(m.MeasureError):
        m.read_raw(cut)
    junk = tmp_path / "junk.raw"
    junk.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 2\n")
    with pytest.raises(m.MeasureError):
        m.read_raw(junk)


def test_mean_power_keeps_to_its_window():
    # 1 mA inside 0.4 to 0.6 ns and 5 mA outside
    t = np.linspace(0, 1e-9, 1001)
    i = np.where((t >= 0.4e-9) & (t <= 0.6e-9), 1e-3, 5e-3)
    assert m.mean_power(t, i, 0.7, 0.4e-9, 0.6e-9) == pytest.approx(0.7e-3, rel=1e-9)
    assert m.mean_power(t, i, 0.7, 0.0, 0.2e-9) == pytest.approx(3.5e-3, rel=1e-9)


def test_energy_per_bit_divides_shared_only():
    assert m.energy_per_bit(2e-3, 0.0, 16) == pytest.approx(0.125)
    assert m.energy_per_bit(0.0, 32e-3, 16) == pytest.approx(0.125)
    assert m.energy_per_bit(0.0, 32e-3, 16, share=1) == pytest.approx(2.0)


# raw file progress

def test_raw_progress_complete_and_cut(tmp_path):
    raw = write_rc_raw(tmp_path)
    waves = m.read_raw(raw)
    points, last = m.raw_progress(raw)
    assert points == waves["time"].size
    assert last == pytest.approx(3e-9)
    data = raw.read_bytes()
    cut = tmp_path / "cut.raw"
    # three whole points and part of a fourth are cut off
    cut.write_bytes(data[: len(data) - 3 * 8 * len(waves) - 5])
    points, last = m.raw_progress(cut)
    assert points == waves["time"].size - 4
    assert last == pytest.approx(waves["time"][-5])


def test_raw_progress_before_data(tmp_path):
    assert m.raw_progress(tmp_path / "none.raw") is None
    early = tmp_path / "early.raw"
    early.write_bytes(b"Title: x\nNo. Variables: 2\n")
    assert m.raw_progress(early) is None
    header = tmp_path / "header.raw"
    header.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 0\nBinary:\n")
    assert m.raw_progress(header) == (0, 0.0)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nBinary:\n" + bytes(64))
    with pytest.raises(m.MeasureError):
        m.raw_progress(garbled)

# -----------------------------------------------------------------------------
# test_channel.py   package channel, supply model and aggressor sources
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))
sys.path.insert(0, str(ROOT / "scripts"))

import aggressors  # noqa: E402
import response  # noqa: E402
import spicerun  # noqa: E402

UI = 62.5e-12


def integral(points):
    time, value = np.array(points).T
    return float(np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2))


# =============================================================================
# aggressor sources
# =============================================================================
def test_prbs7_repeats_every_127_bits():
    data = aggressors.prbs7(254, 0x35)
    assert data[:127] == data[127:]
    assert sum(data[:127]) == 64


def test_neighbour_pwl_is_deterministic():
    first = aggressors.neighbour_pwl(16, 127, 0x35)
    assert first == aggressors.neighbour_pwl(16, 127, 0x35)
    assert first != aggressors.neighbour_pwl(16, 127, 0x4B)


def test_neighbour_pwl_timing_and_swing():
    points = aggressors.neighbour_pwl(16, 127, 0x35, vdd=0.7, edge_ps=15)
    time, volt = np.array(points).T
    assert set(np.round(volt, 9)) == {0.0, 0.7}
    assert time[-1] == pytest.approx(127 * UI)

    # every edge starts on a UI boundary and lasts 15 ps
    moving = np.nonzero(np.diff(volt))[0]
    starts = time[moving] / UI
    assert np.allclose(starts, np.round(starts))
    assert np.allclose(time[moving + 1] - time[moving], 15e-12)
    assert len(moving) == 64


def test_tx_supply_charge_per_transition():
    bits = 127
    points = aggressors.tx_supply_pwl(16, bits, dc_ma=0.4, charge_fc=25)
    lanes = [aggressors.prbs7(bits + 1, seed)
             for seed in aggressors.lane_seeds(aggressors.SUPPLY_SEED, 15)]
    toggles = sum(sum(a != b for a, b in zip(d, d[1:])) for d in lanes)
    dc = 15 * 0.4e-3
    assert min(v for _, v in points) == pytest.approx(dc)
    assert points[-1][0] == pytest.approx(bits * UI)
    assert integral(points) - dc * bits * UI == pytest.approx(toggles * 25e-15, rel=1e-9)


def test_rx_supply_period_and_charge():
    points = aggressors.rx_supply_pwl(16, 8, dc_ma=1.5, charge_pc=0.3)
    dc = 15 * 1.5e-3
    assert integral(points) - dc * 8 * UI == pytest.approx(2 * 15 * 0.3e-12, rel=1e-9)

    # one peak in every UI, all equal
    time, amp = np.array(points).T
    peaks = time[amp > dc * 1.01]
    assert len(peaks) == 8
    assert np.allclose(np.diff(peaks), UI)
    assert points == aggressors.rx_supply_pwl(16, 8)
    assert aggressors.rx_supply_pwl(20, 8)[-1][0] == pytest.approx(8 * 50e-12)


@pytest.mark.parametrize("call", [
    lambda: aggressors.prbs7(-1, 1),
    lambda: aggressors.prbs7(10, 0),
    lambda: aggressors.prbs7(10, 128),
    lambda: aggressors.neighbour_pwl(16, -5, 0x35),
    lambda: aggressors.neighbour_pwl(-16, 10, 0x35),
    lambda: aggressors.neighbour_pwl(16, 10, 0x35, edge_ps=70),
    lambda: aggressors.tx_supply_pwl(16, 10, others=0),
    lambda: aggressors.tx_supply_pwl(16, 10, charge_fc=-1),
    lambda: aggressors.rx_supply_pwl(16, 10, width_ps=float("nan")),
    lambda: aggressors.pwl_source("Rbad", "a", "b", [(0, 0), (1, 1)]),
    lambda: aggressors.pwl_source("Vok", "a", "b", [(0, 0), (0, 1)]),
])
def test_bad_values_raise(call):
    with pytest.raises(ValueError):
        call()


@pytest.mark.parametrize("call", [
    lambda: aggressors.prbs7("10", 1),
    lambda: aggressors.prbs7(10.5, 1),
    lambda: aggressors.neighbour_pwl("16", 10, 0x35),
    lambda: aggressors.tx_supply_pwl(16, True),
    lambda: aggressors.rx_supply_pwl(16, 10, dc_ma="1.5"),
])
def test_garbled_types_raise(call):
    with pytest.raises(TypeError):
        call()


@pytest.mark.parametrize("argv", [["tx", "--bits", "-3"], ["tx", "--bits", "x"],
                                  ["both"], ["rx", "--gbps", "0"]])
def test_command_line_rejects_garbled_args(argv):
    with pytest.raises(SystemExit) as stop:
        aggressors.main(argv)
    assert stop.value.code == 2


def test_pwl_source_line_reads_back():
    points = aggressors.rx_supply_pwl(16, 6)
    text = aggressors.pwl_source("Iothers", "vdd_die", "vss_die", points)
    lines = text.splitlines()
    assert lines[0].startswith("Iothers vdd_die vss_die pwl(")
    assert all(line.startswith("+ ") for line in lines[1:])
    body = " ".join([lines[0].split("pwl(", 1)[1]] + [line[2:] for line in lines[1:]])
    numbers = body.rstrip(")").split()
    back = np.array([float(x) for x in numbers]).reshape(-1, 2)
    assert np.allclose(back, np.array(points), rtol=1e-6, atol=0)


# =============================================================================
# response helpers
# =============================================================================
def test_pulse_from_transfer_rc_known_answer():
    tau, start = 20e-12, 100e-12
    freq = 0.125e9 * np.arange(1, 3201)
    transfer = 1 / (1 + 2j * np.pi * freq * tau)
    time, volt = response.pulse_from_transfer(freq, transfer, 1.0, UI, edge=0,
                                              start=start, resolution=0.25e-12)
    x = time - start
    exact = np.where(x < 0, 0, np.where(x < UI, 1 - np.exp(-x / tau),
                                        (1 - np.exp(-UI / tau)) * np.exp(-(x - UI) / tau)))
    assert np.abs(volt - exact).max() < 0.01
    assert volt.max() == pytest.approx(1 - np.exp(-UI / tau), abs=0.005)


def test_pulse_from_transfer_rejects_uneven_grid():
    freq = np.geomspace(1e8, 5e10, 100)
    with pytest.raises(ValueError):
        response.pulse_from_transfer(freq, np.ones(100), 1.0, UI)


def test_loss_of_known_s21():
    freq = np.array([1e9, 8e9, 16e9])
    s21 = 10 ** (-np.array([1.0, 8.0, 12.0]) / 20) * np.exp(-1j * freq * 1e-10)
    assert response.loss_db(freq, s21, 8e9) == pytest.approx(8.0, abs=1e-9)


def test_read_wrdata_complex_and_real(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(a) v(a) v(b)\n 1e9 0.5 -0.5 2\n 2e9 0.25 0.125 3\n")
    freq, vectors = response.read_wrdata(path)
    assert freq.tolist() == [1e9, 2e9]
    assert vectors["v(a)"].tolist() == [0.5 - 0.5j, 0.25 + 0.125j]
    assert vectors["v(b)"].tolist() == [2.0, 3.0]


@pytest.mark.parametrize("text", ["", " frequency v(a)\n",
                                  " frequency v(a)\n 1e9 abc\n",
                                  " frequency v(a) v(b)\n 1e9 1 2\n 2e9 1\n",
                                  " time v(a)\n 0 nan\n 1 0\n"])
def test_read_wrdata_garbled_raises(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        response.read_wrdata(path)


def test_read_wrdata_missing_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        response.read_wrdata(tmp_path / "absent.txt")


# =============================================================================
# package at tt
# =============================================================================
@pytest.fixture(scope="module")
def channel(tmp_path_factory):
    return response.run_channel(tmp_path_factory.mktemp("channel"), "tt")


def test_loss_at_8g(channel):
    assert response.loss_db(channel["freq"], channel["s21"], 8e9) == pytest.approx(8.0, abs=0.5)
    losses = [response.loss_db(channel["freq"], channel["s21"], f) for f in (4e9, 8e9, 16e9)]
    assert losses == sorted(losses)


def test_pulse_matches_ifft(channel):
    vdd = channel["values"]["vdd"]
    time, volt = response.pulse_from_transfer(channel["freq"], channel["transfer"], vdd, UI)
    spice = response.cursors(channel["time"], channel["rxv"], UI)
    model = response.cursors(time, volt, UI)
    peak = spice["c0"]
    assert peak > 0.1
    for name in ("c0", "h1", "h2"):
        assert abs(spice[name] - model[name]) < 0.03 * peak, name
    assert model["t_peak"] == pytest.approx(spice["t_peak"], abs=2e-12)

    grid = np.arange(0, response.TRAN_END, 0.5e-12)
    error = np.interp(grid, channel["time"], channel["rxv"]) - np.interp(grid, time, volt)
    assert np.abs(error).max() < 0.03 * peak


def test_crosstalk_present_and_small(channel):
    peak = channel["rxv"].max()
    launch = channel["txv"].max()
    far = max(np.abs(channel["rxa"]).max(), np.abs(channel["rxb"]).max())
    near = np.abs(channel["txa"]).max()
    assert 0.005 * peak < far < 0.10 * peak
    assert 0.005 * launch < near < 0.10 * launch


def test_bench_prints_figures(tmp_path):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    spicerun.write_header(header, "tt")
    cells.write_text("")
    names = ("loss_8g_db", "c0_mv", "h1_mv", "h2_mv", "pre1_mv", "delay_ps",
             "fext_pct", "next_pct")
    figures = spicerun.run_deck(ROOT / "bench/channel.sp", tmp_path, header, cells,
                                sorted((ROOT / "channel").glob("*.sp")), expect=names)
    assert figures["loss_8g_db"] == pytest.approx(8.0, abs=0.5)
    assert figures["c0_mv"] > 3 * figures["h1_mv"] > 0

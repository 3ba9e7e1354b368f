# -----------------------------------------------------------------------------
# test_supply.py   slicer aperture and clock jitter figures
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402

PS = 1e-12
VDD = 0.7
UI_PS = 62.5


# =============================================================================
# aperture
# =============================================================================
def gaussian(taus, centre, sigma):
    return np.exp(-0.5 * ((taus - centre) / sigma) ** 2) / (sigma * np.sqrt(2 * np.pi))


def test_aperture_of_a_gaussian():
    taus = np.arange(-20.0, 61.0, 1.0)
    width, centre = model.aperture(taus, gaussian(taus, 18.0, 5.0))
    assert width == pytest.approx(2 * 1.2816 * 5.0, abs=0.1)
    assert centre == pytest.approx(18.0, abs=0.05)


def test_aperture_scales_with_the_weight_width():
    taus = np.arange(-40.0, 81.0, 1.0)
    narrow, _ = model.aperture(taus, gaussian(taus, 20.0, 4.0))
    wide, _ = model.aperture(taus, gaussian(taus, 20.0, 8.0))
    assert wide == pytest.approx(2 * narrow, rel=0.02)


def test_aperture_in_either_order():
    taus = np.arange(-12.0, 43.0, 3.0)
    weights = gaussian(taus, 10.0, 4.0) + 0.4 * gaussian(taus, 20.0, 3.0)
    weights /= weights.sum() * 3.0
    forward = model.aperture(taus, weights)
    backward = model.aperture(taus[::-1], weights[::-1])
    assert backward == pytest.approx(forward)


def test_aperture_centre_follows_a_late_lobe():
    taus = np.arange(-12.0, 43.0, 3.0)
    early = gaussian(taus, 10.0, 4.0)
    late = 0.5 * gaussian(taus, 10.0, 4.0) + 0.5 * gaussian(taus, 25.0, 4.0)
    assert model.aperture(taus, late)[1] > model.aperture(taus, early)[1] + 5.0


@pytest.mark.parametrize("taus, weights, message", [
    (np.arange(0.0, 12.0, 3.0), np.full(4, 1 / 12), "five or more"),
    (np.array([0, 3, 6, 9, 13.0]), np.full(5, 1 / 15), "evenly spaced"),
    (np.array([0, 3, 3, 6, 9.0]), np.full(5, 1 / 15), "evenly spaced"),
    (np.arange(-12.0, 43.0, 3.0), 0.5 * gaussian(np.arange(-12.0, 43.0, 3.0), 15, 5), "sum to"),
    (np.arange(-12.0, 43.0, 3.0), 2.0 * gaussian(np.arange(-12.0, 43.0, 3.0), 15, 5), "sum to"),
    (np.arange(0.0, 30.0, 3.0), np.full(10, 1 / 30), "edge of the pulse window"),
    (np.arange(0.0, 30.0, 3.0), np.r_[np.full(9, 1 / 27), np.nan], "not finite"),
])
def test_aperture_refuses_bad_weights(taus, weights, message):
    with pytest.raises(model.BenchError, match=message):
        model.aperture(taus, weights)


def test_aperture_refuses_a_window_cut_at_the_start():
    # half the weight lies before the first position
    taus = np.arange(0.0, 30.0, 3.0)
    weights = np.r_[[0.5 / 3], np.full(9, 0.5 / 27)]
    with pytest.raises(model.BenchError, match="edge of the pulse window"):
        model.aperture(taus, weights)


def aperture_waves(weights_per_ps, lag_ps=3.0):
    """model_aperture.sp waveforms for the given weight at each rig."""
    period = 4 * UI_PS * PS
    time = np.arange(0.0, 20 * period, 0.5 * PS)
    phase = np.mod(time - period / 2 - lag_ps * PS + period / 2, period) - period / 2
    clock = np.clip(phase / (10 * PS) + 0.5, 0, 1) * VDD
    clock = np.where((phase > period / 4), 0.0, clock)
    waves = {"time": time, "v(xnone.clk)": clock, "v(xnone.x)": np.full_like(time, 5e-3)}
    for name, weight in zip(model.APERTURE_RIGS, weights_per_ps):
        shift = weight * model.APERTURE_AREA_PS * model.APERTURE_AMP_MV * 1e-3
        waves[f"v(x{name}.x)"] = np.full_like(time, 5e-3 - shift)
    return waves


def test_aperture_figures_from_the_rigs():
    taus = np.array(list(model.APERTURE_RIGS.values()))
    weights = gaussian(taus, 14.0, 5.0)
    figures = model.aperture_figures(aperture_waves(weights), VDD, UI_PS)
    assert figures["aperture_ps"] == pytest.approx(2 * 1.2816 * 5.0, abs=0.3)
    # the 50 % point is read after the clock pin, 3 ps behind its source
    assert figures["aperture_centre_ps"] == pytest.approx(11.0, abs=0.3)


def test_aperture_figures_need_every_rig():
    taus = np.array(list(model.APERTURE_RIGS.values()))
    waves = aperture_waves(gaussian(taus, 14.0, 5.0))
    del waves["v(xp15.x)"]
    with pytest.raises(Exception):
        model.aperture_figures(waves, VDD, UI_PS)


def test_aperture_figures_refuse_an_inverted_sign():
    taus = np.array(list(model.APERTURE_RIGS.values()))
    with pytest.raises(model.BenchError):
        model.aperture_figures(aperture_waves(-gaussian(taus, 14.0, 5.0)), VDD, UI_PS)


# =============================================================================
# clock jitter
# =============================================================================
PERIOD = 4 * UI_PS * PS


def test_edge_jitter_known_answer():
    wobble = np.tile([1.0, -1.0], 12) * PS
    edges = 2e-9 + PERIOD * np.arange(24) + wobble
    rms, pp = model.edge_jitter(edges, PERIOD)
    assert rms == pytest.approx(1.0 * PS, rel=1e-3)
    assert pp == pytest.approx(2.0 * PS, rel=1e-3)
    # a steady offset or a slightly different period is no jitter
    rms, _ = model.edge_jitter(3e-9 + 1.001 * PERIOD * np.arange(24), PERIOD)
    assert rms < 1e-3 * PS


def test_edge_jitter_of_one_late_edge_in_either_place():
    for late in (3, 17):
        edges = 2e-9 + PERIOD * np.arange(24)
        edges[late] += 4 * PS
        rms, pp = model.edge_jitter(edges, PERIOD)
        assert pp == pytest.approx(4 * PS, rel=0.02)
        assert rms == pytest.approx(4 * PS * np.sqrt(23) / 24, rel=0.05)


@pytest.mark.parametrize("edges, message", [
    (2e-9 + PERIOD * np.arange(10), "too few"),
    (2e-9 + PERIOD * np.r_[np.arange(10), np.arange(11, 24)], "missing"),
    (2e-9 + PERIOD * np.r_[np.arange(12), 11.5, np.arange(12, 24)], "missing"),
    (2e-9 + 2 * PERIOD * np.arange(24), "missing"),
    (np.r_[2e-9 + PERIOD * np.arange(23), np.nan], "not finite"),
])
def test_edge_jitter_refuses_bad_edges(edges, message):
    with pytest.raises(model.BenchError, match=message):
        model.edge_jitter(edges, PERIOD)


def jitter_waves(shifts_ps):
    """Leaf waveforms with the given shift of each lp0 edge; the other
    phases are clean."""
    time = np.arange(0.0, 9e-9, 0.25 * PS)
    waves = {"time": time}
    for k, name in enumerate(model.LEAF_PHASES):
        first = 100 * PS + k * UI_PS * PS
        edges = first + PERIOD * np.arange(int(9e-9 / PERIOD) + 1)
        if name == "lp0":
            edges = edges + np.resize(shifts_ps, edges.size) * PS
        value = np.zeros_like(time)
        for edge in edges:
            value += np.clip((time - edge) / (10 * PS) + 0.5, 0, 1)
            value -= np.clip((time - edge - PERIOD / 2) / (10 * PS) + 0.5, 0, 1)
        waves[f"v({name}_far)"] = value * VDD
    return waves


def test_jitter_figures_known_answer():
    shifts = [1.5, -1.5]
    figures = model.jitter_figures(jitter_waves(shifts), VDD, UI_PS)
    # the same edges against their own least-squares line
    edges = 100 * PS + PERIOD * np.arange(36) + np.resize(shifts, 36) * PS
    after = model.JITTER_RESET_PS * PS + model.JITTER_START_CYCLES * PERIOD
    edges = edges[(edges > after) & (edges < 9e-9 - PERIOD / 4)]
    index = np.arange(edges.size)
    residual = edges - np.polyval(np.polyfit(index, edges, 1), index)
    assert figures["clock_jitter_lp0_ps_rms"] == pytest.approx(residual.std() / PS, abs=0.02)
    assert figures["clock_jitter_lp0_ps_rms"] == pytest.approx(1.5, abs=0.1)
    assert figures["clock_jitter_ps_rms"] == pytest.approx(residual.std() / PS, abs=0.02)
    assert figures["clock_jitter_ps_pp"] == pytest.approx(np.ptp(residual) / PS, abs=0.04)


def test_jitter_figures_need_every_leaf():
    waves = jitter_waves([0.0])
    del waves["v(lp180_far)"]
    with pytest.raises(Exception):
        model.jitter_figures(waves, VDD, UI_PS)


def test_jitter_figures_refuse_a_stopped_leaf():
    waves = jitter_waves([0.0])
    waves["v(lp90_far)"] = np.where(waves["time"] > 4e-9, 0.0, waves["v(lp90_far)"])
    with pytest.raises(model.BenchError):
        model.jitter_figures(waves, VDD, UI_PS)


def pwl_points(line):
    body = line[line.index("pwl(") + 4:line.rindex(")")].split()
    values = np.array(body, dtype=float)
    return values[0::2], values[1::2]


def test_jitter_sources_data_and_timing():
    lines = model.jitter_sources(16, VDD, 100.0)
    sources = {line.split()[0]: line for line in lines if line.startswith("V")}
    assert sorted(sources) == [f"Vq{k}" for k in range(4)]
    sent = []
    for k in range(4):
        tq, vq = pwl_points(sources[f"Vq{k}"])
        # every change starts half a UI after a ck4_0 edge
        starts = tq[2::2]
        phase = np.mod(starts - 100 * PS - 0.5 * UI_PS * PS, PERIOD)
        assert np.all(np.minimum(phase, PERIOD - phase) < 1e-15)
        sent.append(np.interp(100 * PS + (np.arange(1, 20) + 0.9) * PERIOD, tq, vq) > VDD / 2)
    # the four streams carry the PRBS7 in order, word by word
    word_bits = np.array(sent).T.reshape(-1).astype(int)
    assert list(word_bits) == list(np.asarray(model.m.prbs7(4 * 21), dtype=int)[4:4 + word_bits.size])


# =============================================================================
# comparison eye of the model
# =============================================================================
sys.path.insert(0, str(ROOT / "tests"))
import test_model as tm  # noqa: E402


def eye_run(tmp_path, *options):
    return tm.model("eye", "--figures", tm.figures(tmp_path / "f.fig"), "--codes",
                    tm.codes(tmp_path / "c", [26, 22, 14, 10, 20]),
                    "--bits", tm.prbs_bits(tmp_path / "b"), *options)


def test_model_eye_takes_the_lane_spread(tmp_path):
    plain = eye_run(tmp_path)
    assert tm.figure(plain, "eye_dj_ps_pp") == pytest.approx(0.05 * UI_PS)
    assert tm.figure(plain, "eye_noise_mv_pp") == 0
    spread = eye_run(tmp_path, "--eye-jitter-ps-pp", "2.5", "--eye-noise-mv-pp", "12")
    assert spread.returncode == 0, spread.stderr
    assert tm.figure(spread, "eye_dj_ps_pp") == pytest.approx(2.5)
    assert tm.figure(spread, "eye_height_mv") == pytest.approx(
        tm.figure(plain, "eye_height_mv") - 12, abs=1e-6)


@pytest.mark.parametrize("option, value", [
    ("--eye-jitter-ps-pp", "-1"), ("--eye-jitter-ps-pp", "-1.5"), ("--eye-jitter-ps-pp", "62.5"), ("--eye-jitter-ps-pp", "x"),
    ("--eye-noise-mv-pp", "-1"), ("--eye-noise-mv-pp", "nan"),
])
def test_model_eye_refuses_a_bad_spread(tmp_path, option, value):
    r = eye_run(tmp_path, option, value)
    assert r.returncode != 0
    assert "eye_height_mv" not in r.stdout


# =============================================================================
# lane neighbours and sampling spread
# =============================================================================
import lane  # noqa: E402

UI = UI_PS * PS


def neighbour_pad(time, start, lag, high=0.35, edge=15 * PS):
    """An isolated one-UI pulse at a neighbour's pad whose 50 % points lie
    lag after the source's."""
    rise = np.clip((time - start - lag) / edge + 0.5, 0, 1)
    fall = np.clip((time - start - lag - UI) / edge + 0.5, 0, 1)
    return high * (rise - fall)


@pytest.mark.parametrize("lag_ps", [7.5, 2.0, -3.0])
def test_neighbour_lag_known_answer(lag_ps):
    time = np.arange(0.0, 4e-9, 0.5 * PS)
    pad = neighbour_pad(time, 2e-9, lag_ps * PS)
    assert lane.neighbour_lag(time, pad, 2e-9, UI) == pytest.approx(lag_ps * PS, abs=0.05 * PS)


def test_neighbour_lag_refuses_a_missing_pulse():
    time = np.arange(0.0, 4e-9, 0.5 * PS)
    with pytest.raises(lane.LaneError):
        lane.neighbour_lag(time, np.zeros_like(time), 2e-9, UI)
    with pytest.raises(lane.LaneError):
        lane.neighbour_lag(time, neighbour_pad(time, 2e-9, 0.0), 5e-9, UI)
    # a pulse a UI late belongs to another bit
    with pytest.raises(lane.LaneError):
        lane.neighbour_lag(time, neighbour_pad(time, 2e-9, 1.2 * UI), 2e-9, UI)


def spread_waves(lp0_shifts_ps, line_ripple_mv):
    """Lane waveforms with the given lp0 edge shifts and a ripple on v10."""
    time = np.arange(0.0, 12e-9, 0.5 * PS)
    waves = {"time": time}
    for k, name in enumerate(("lp0", "lp90", "lp180", "lp270")):
        edges = 1e-9 + k * UI + 4 * UI * np.arange(40)
        if name == "lp0":
            edges = edges + np.resize(lp0_shifts_ps, edges.size) * PS
        value = np.zeros_like(time)
        for edge in edges:
            value += np.clip((time - edge) / (10 * PS) + 0.5, 0, 1)
            value -= np.clip((time - edge - 2 * UI) / (10 * PS) + 0.5, 0, 1)
        waves[f"v(xlane.xbit.{name})"] = value * VDD
    for c, level in zip(lane.CANDIDATES, (0.17, 0.15, 0.13, 0.11)):
        waves[f"v(xlane.xbit.v{c})"] = np.full_like(time, level)
    waves["v(xlane.xbit.v10)"] = 0.15 + line_ripple_mv * 1e-3 * np.sin(2 * np.pi * time / (8 * UI))
    # vss_rx bounces and every line follows it
    bounce = 5e-3 * np.sin(2 * np.pi * time / (13 * UI))
    waves["v(vss_rx)"] = bounce
    for c in lane.CANDIDATES:
        waves[f"v(xlane.xbit.v{c})"] = waves[f"v(xlane.xbit.v{c})"] + bounce
    return waves


def test_sampling_spread_known_answer():
    setup = type("S", (), {"vdd": VDD, "ui": UI})()
    waves = spread_waves([2.0, -2.0, -2.0, 2.0], 0.0)
    jitter, noise = lane.sampling_spread(waves, setup, lambda n: 1e-9 + n * UI, 8, 120)
    assert jitter == pytest.approx(4.0, abs=0.1)
    assert noise == pytest.approx(0.0, abs=1e-9)
    waves = spread_waves([0.0], 3.0)
    jitter, noise = lane.sampling_spread(waves, setup, lambda n: 1e-9 + n * UI, 8, 120)
    assert jitter < 0.05
    assert 1.0 < noise < 6.0 + 1e-6


def test_sampling_spread_refuses_a_short_window():
    setup = type("S", (), {"vdd": VDD, "ui": UI})()
    with pytest.raises(lane.LaneError):
        lane.sampling_spread(spread_waves([0.0], 0.0), setup, lambda n: 1e-9 + n * UI, 8, 12)


def test_sampling_spread_needs_the_ground_rail():
    setup = type("S", (), {"vdd": VDD, "ui": UI})()
    waves = spread_waves([0.0], 0.0)
    del waves["v(vss_rx)"]
    with pytest.raises(Exception):
        lane.sampling_spread(waves, setup, lambda n: 1e-9 + n * UI, 8, 120)


def test_jitter_code_lines():
    lines = model.jitter_code_lines({"coarse": 2, "fine": 25})
    high = {line.split()[1] for line in lines if line.startswith("Vcode_") and "pwl" in line}
    low = {line.split()[1] for line in lines if line.startswith("Vcode_") and line.endswith(" 0")}
    assert high == {"fine0", "fine3", "fine4", "coarse1"}
    assert low == {"fine1", "fine2", "coarse0"}
    ics = {line for line in lines if line.startswith(".ic")}
    assert ".ic v(xdly.gt9)={1*vdd}" in ics and ".ic v(xdly.gt10)={0*vdd}" in ics
    # the coarse groups switch as a thermometer: coarse 2 holds gc0 and gc1 on
    assert ".ic v(xdly.gc0)={1*vdd}" in ics and ".ic v(xdly.gc1)={1*vdd}" in ics
    assert ".ic v(xdly.gc2)={0*vdd}" in ics

# -----------------------------------------------------------------------------
# test_model_bench.py   model bench measurements and figures file
# -----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import model  # noqa: E402

PS = 1e-12
UI = 62.5 * PS
VDD = 0.7


def square(time, first, period, high, vdd=VDD, edge=5 * PS):
    """Clock rising at first + n period, high for `high`, with linear edges."""
    phase = np.mod(time - first + period / 2, period) - period / 2
    up = np.clip(phase / edge + 0.5, 0, 1)
    down = np.clip((phase - high) / edge + 0.5, 0, 1)
    value = np.where(phase < 0, up, up - down) * vdd
    return np.where(time < first - edge, 0.0, value)


def rising(time, value, after=0.0):
    return measure.crossings(time, value, VDD / 2, rising=True, after=after)


# =============================================================================
# .meas results
# =============================================================================
DECK = """bench
.meas tran t_rise when v(a)=0.5 rise=1
.meas tran step_mv param='t_rise*2'
.end
"""


def test_measures_all_present():
    values = model.checked_measures(DECK, "t_rise = 1.5e-10\nstep_mv = 3e-10\n")
    assert values == {"t_rise": 1.5e-10, "step_mv": 3e-10}


def test_measure_failed_raises():
    with pytest.raises(model.BenchError, match="step_mv"):
        model.checked_measures(DECK, "t_rise = 1.5e-10\nstep_mv = failed\n")


def test_measure_missing_raises():
    with pytest.raises(model.BenchError, match="t_rise"):
        model.checked_measures(DECK, "step_mv = 3e-10\n")


def test_deck_without_measures_raises():
    with pytest.raises(model.BenchError):
        model.checked_measures("bench\n.end\n", "x = 1\n")


# =============================================================================
# pulse response
# =============================================================================
def test_pulse_baseline_removes_periodic_kick():
    time = np.arange(0, 3000, 0.25) * PS
    period = 4 * UI
    kick = 0.02 * np.sin(2 * np.pi * time / period) ** 9
    launch = 1500 * PS
    # triangle of 200 mV peaking 250 ps after the launch, 60 ps each side
    pulse = 0.2 * np.clip(1 - np.abs(time - launch - 250 * PS) / (60 * PS), 0, None)
    bus = 0.005 + kick + pulse
    base = model.periodic_baseline(time, bus, 200 * PS, period, 2)
    samples = model.pulse_samples(time, bus, launch, 1 * PS, 500, base)
    assert np.argmax(samples) == 250
    assert samples.max() == pytest.approx(0.2, abs=1e-3)
    assert np.abs(samples[:150]).max() < 1e-3
    assert samples.min() > -1e-3


def test_baseline_window_outside_waveform_raises():
    time = np.arange(0, 1000) * PS
    with pytest.raises(model.BenchError):
        model.periodic_baseline(time, np.zeros_like(time), 900 * PS, 250 * PS, 2)


def test_nearest_edge_outside_window_raises():
    edges = np.array([100, 350, 600]) * PS
    assert model.nearest_edge(edges, 340 * PS, 30 * PS) == pytest.approx(350 * PS)
    with pytest.raises(model.BenchError):
        model.nearest_edge(edges, 475 * PS, 30 * PS)
    with pytest.raises(model.BenchError):
        model.nearest_edge([], 0.0, 1.0)


def synthetic_pulse_bench():
    """Waveforms shaped like model_pulse.sp with known responses."""
    time = np.arange(0, 4400, 0.5) * PS
    period = 4 * UI
    tck0 = model.PULSE_TCK0_PS * PS
    waves = {"time": time, "v(ck4_0)": square(time, tck0, period, period / 2)}
    kick = 0.01 * np.cos(2 * np.pi * (time - tck0) / period)
    bus = 0.003 + kick
    shapes = {"victim": (0.2, 260), "xtalk_a": (0.01, 200), "xtalk_b": (-0.006, 210)}
    for name, (peak, delay) in shapes.items():
        launch = tck0 + model.PULSE_LAUNCH_CYCLES[name] * period
        bus = bus + peak * np.clip(1 - np.abs(time - launch - delay * PS) / (50 * PS), 0, None)
    for k, phase in enumerate(model.PHASES):
        waves[f"v(t{phase})"] = square(time, tck0 + (k + 0.5) * UI, period, period / 2)
        waves[f"v(xbit.lp{phase})"] = square(time, tck0 + (k + 0.5) * UI + (20 + k) * PS,
                                             period, period / 2)
    nodes = {s: "bus_1" for s in model.SLICERS}
    waves["v(xbit.bus_1)"] = bus
    return waves, nodes


def test_pulse_figures_known_responses():
    waves, nodes = synthetic_pulse_bench()
    out = model.pulse_figures(waves, VDD, 62.5, nodes)
    victim, a, b = out["pulse_victim_mv"], out["pulse_xtalk_a_mv"], out["pulse_xtalk_b_mv"]
    assert victim.size == 1000 and a.size == 750 and b.size == 750
    assert np.argmax(victim) == 260 and victim.max() == pytest.approx(200, abs=0.5)
    assert np.argmax(a) == 200 and a.max() == pytest.approx(10, abs=0.2)
    assert np.argmin(b) == 210 and b.min() == pytest.approx(-6, abs=0.2)
    assert out["bus_zero_mv"] == pytest.approx(3, abs=0.2)
    assert out["leaf_delay_ps"] == pytest.approx([20, 21, 22, 23], abs=0.1)


def test_pulse_figures_missing_node_raises():
    waves, nodes = synthetic_pulse_bench()
    del waves["v(xbit.lp90)"]
    with pytest.raises(measure.MeasureError):
        model.pulse_figures(waves, VDD, 62.5, nodes)


def bit_and_cells():
    bit = (ROOT / "lane" / "rx_bit.sp").read_text()
    cells = "".join(p.read_text() for p in sorted((ROOT / "cells").glob("*.sp")))
    return bit, cells


def test_pulse_bit_drops_reference_and_demux():
    bit, cells = bit_and_cells()
    text = model.pulse_bit(bit, cells)
    cells_used = [line.split()[-1] for line in text.splitlines() if line.startswith("X")]
    assert "rx_vref" not in cells_used and "rx_demux" not in cells_used
    assert cells_used.count("rx_dfemux") == 4 and cells_used.count("rx_retime") == 1
    assert "Vtap_v11 tap_v11 vss {vline}" in text
    assert "Chold_v10 v10 vss {0.5p*cscale}" in text
    assert "Chold_vmon vmon vss {1p*cscale}" in text
    assert text.count("Rtap_") == 5


def test_pulse_bit_one_candidate_a_phase():
    bit, cells = bit_and_cells()
    lines = model.pulse_bit(bit, cells).splitlines()
    slicers = [line.split()[0] for line in lines if line.endswith("rx_slicer")]
    assert slicers == ["Xs11p0", "Xs11p90", "Xs11p180", "Xs11p270", "Xmon"]
    assert "Xs11p90 in_p90 ref_p90 clk_p90" in next(x for x in lines if x.startswith("Xs11p90"))
    assert "Vsense_in_p90 bus_2 in_p90 0" in lines
    # each copied candidate draws the running slicer's current from its own nets
    assert "Fin_s01p180 bus_3 vss Vsense_in_p180 1" in lines
    assert "Fref_s00p0 v00 vss Vsense_ref_p0 1" in lines
    assert "Fclk_s10p270 lp270 vss Vsense_clk_p270 1" in lines
    assert "Eq_s10p90 s10_90 vss s11_90 vss 1" in lines
    assert sum(x.startswith("Fin_") for x in lines) == 12
    assert sum(x.startswith("Eq_") for x in lines) == 12


def test_pulse_bit_garbled_raises():
    bit, cells = bit_and_cells()
    without = "\n".join(line for line in bit.splitlines() if not line.startswith("Xvref"))
    with pytest.raises(model.BenchError, match="rx_vref"):
        model.pulse_bit(without, cells)
    with pytest.raises(model.BenchError, match="v00"):
        model.pulse_bit(bit, cells.replace("Chold_v00", "Cfixed_v00"))
    with pytest.raises(model.BenchError, match="Xs01p90"):
        model.pulse_bit(bit.replace("Xs01p90 bus_2", "Xs01p90 bus_3"), cells)
    without = "\n".join(line for line in bit.splitlines() if not line.startswith("Xs00p180"))
    with pytest.raises(model.BenchError, match="sixteen"):
        model.pulse_bit(without, cells)


def test_pulse_deck_ties_candidates_alike():
    bit, _ = bit_and_cells()
    deck = (ROOT / "bench" / "model_pulse.sp").read_text()
    model.pulse_ties(deck, bit)
    joined = re.sub(r"\n\+", " ", deck)
    nets = re.search(r"^Xbit\s+(.*)$", joined, re.MULTILINE).group(1).split()
    ports = re.search(r"^\.subckt\s+rx_bit\s+(.*)$", re.sub(r"\n\+", " ", bit),
                      re.MULTILINE).group(1).split()

    def with_nets(values):
        return re.sub(r"^Xbit\s+.*$", "Xbit " + " ".join(values), joined, flags=re.MULTILINE)
    assert with_nets(nets) != joined
    model.pulse_ties(with_nets(nets), bit)
    for port in ("tr_s01p90_0", "c00_3"):
        changed = list(nets)
        k = ports.index(port)
        changed[k] = "hi" if changed[k] != "hi" else "vss"
        with pytest.raises(model.BenchError, match="apart"):
            model.pulse_ties(with_nets(changed), bit)
    with pytest.raises(model.BenchError, match="match"):
        model.pulse_ties(with_nets(nets[1:]), bit)


def test_slicer_nodes_of_rx_bit():
    nodes = model.slicer_nodes(ROOT / "lane" / "rx_bit.sp")
    assert set(nodes) == set(model.SLICERS)


def test_slicer_nodes_missing_slicer_raises(tmp_path):
    path = tmp_path / "rx_bit.sp"
    path.write_text(".subckt rx_bit pad\nXs11p0 bus_1 v11 lp0 a b c d e f q qb vdd vss rx_slicer\n.ends\n")
    with pytest.raises(model.BenchError, match="s10p0"):
        model.slicer_nodes(path)


# =============================================================================
# clock path
# =============================================================================
def test_mean_delay_takes_next_edge():
    first = np.array([0, 250, 500]) * PS
    second = np.array([30, 280, 530]) * PS
    assert model.mean_delay(first, second, 250 * PS) == pytest.approx(30 * PS)
    assert model.mean_delay(second, first, 250 * PS) == pytest.approx(220 * PS)
    with pytest.raises(model.BenchError):
        model.mean_delay(first, [], 250 * PS)


def test_circular_mean_across_wrap():
    assert model.circular_mean([249, 1], 250) % 250 == pytest.approx(0, abs=1e-9) or \
        model.circular_mean([249, 1], 250) == pytest.approx(250, abs=1e-9)
    assert model.circular_mean([10, 14], 250) == pytest.approx(12)


def test_clock_delay_window_starts_at_flight():
    launch = np.arange(0, 10) * 250.0
    leaf = launch + 100.0
    assert model.clock_delay(launch, leaf, 180.0, 250.0) == pytest.approx(350.0)
    assert model.clock_delay(launch, leaf, 50.0, 250.0) == pytest.approx(100.0)
    assert model.clock_delay(launch, leaf + 40, 180.0, 250.0) == pytest.approx(390.0)
    with pytest.raises(model.BenchError):
        model.clock_delay(launch, leaf, -1.0, 250.0)


def test_phase_errors_signs_and_phases():
    base = np.arange(5) * 250.0
    edges = {0: base, 1: base + 62.5 + 3.0, 2: base + 125.0, 3: base + 187.5 - 2.0}
    assert model.phase_errors(edges, 62.5) == pytest.approx([0, 3, 0, -2], abs=1e-9)
    edges = {0: base + 5.0, 1: base + 62.5, 2: base + 125.0 + 1.0, 3: base + 187.5}
    assert model.phase_errors(edges, 62.5) == pytest.approx([0, -5, -4, -5], abs=1e-9)
    with pytest.raises(model.BenchError):
        model.phase_errors({0: base, 1: base}, 62.5)


def test_clock_figures_known_delay():
    time = np.arange(0, 3400, 0.5) * PS
    period = 4 * UI
    tck0 = 100 * PS
    waves = {"time": time, "v(ck4_0)": square(time, tck0, period, period / 2)}
    arrive = tck0 + 190 * PS
    waves["v(rxc)"] = np.where(time > arrive, 0.15 + 0.07 * np.sin(2 * np.pi * (time - arrive) / (2 * UI)), 0.0)
    leaf_first = tck0 + 113 * PS
    offsets = [0.0, 1.5, 1.0, -1.0]
    for k, phase in enumerate(model.PHASES):
        waves[f"v(lp{phase}_far)"] = square(time, leaf_first + k * UI + offsets[k] * PS, period, period / 2)
    out = model.clock_figures(waves, VDD, 62.5)
    # lp0 is 113 ps after a launch edge mod 250 ps, placed above the 190 ps flight
    assert out["clock_flight_ps"] == pytest.approx(190, abs=1)
    assert out["clock_delay_ps"] == pytest.approx(363, abs=0.2)
    assert out["phase_error_ps"] == pytest.approx([0, 1.5, 1.0, -1.0], abs=0.2)


def test_clock_figures_without_far_end_raises():
    time = np.arange(0, 3400, 0.5) * PS
    waves = {"time": time, "v(ck4_0)": square(time, 100 * PS, 4 * UI, 2 * UI),
             "v(rxc)": square(time, 290 * PS, 2 * UI, UI)}
    for phase in model.PHASES:
        waves[f"v(t{phase})"] = square(time, 200 * PS, 4 * UI, 2 * UI)
    with pytest.raises(measure.MeasureError):
        model.clock_figures(waves, VDD, 62.5)


def test_fine_laws_linear_over_each_coarse_range():
    table = {"fine31_c1_ps": 62.0, "fine31_c2_ps": 93.0, "fine31_c3_ps": 31.0}
    laws = model.fine_laws(table, 4)
    assert sorted(laws) == ["dly_fine_c1_ps", "dly_fine_c2_ps", "dly_fine_c3_ps"]
    assert laws["dly_fine_c1_ps"][10] == pytest.approx(20.0)
    assert laws["dly_fine_c2_ps"][31] == pytest.approx(93.0)
    assert laws["dly_fine_c3_ps"][25] == pytest.approx(25.0)
    assert laws["dly_fine_c2_ps"][0] == 0.0


def test_fine_laws_bad_tables_raise():
    good = {"fine31_c1_ps": 62.0}
    assert len(model.fine_laws(good, 2)) == 1
    with pytest.raises(model.BenchError):
        model.fine_laws(good, 3)
    with pytest.raises(model.BenchError):
        model.fine_laws({"fine31_c1_ps": -1.0}, 2)


def test_clock_settled_time_known_answer():
    # reset at 1.5 ns, then three ck4 cycles of 4 UI
    assert model.clock_settled_s(62.5) == pytest.approx(2.25e-9, rel=1e-12)
    assert model.clock_settled_s(50.0) == pytest.approx(2.10e-9, rel=1e-12)


def test_process_cpu_counts_finished_child_runs():
    import subprocess
    before = model.sr.process_cpu()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3000000))"], check=True)
    after = model.sr.process_cpu()
    assert after - before > 0.05


# =============================================================================
# die supply
# =============================================================================
HEADER = "* ss\n.temp 100\n.param vdd=0.665\n.param rscale=0.85\n"


def test_header_at_supply_replaces_vdd_only():
    text = model.header_at_supply(HEADER, 0.655)
    assert ".param vdd=0.655\n" in text
    assert ".param rscale=0.85" in text and "0.665" not in text


def test_header_at_supply_bad_inputs_raise():
    with pytest.raises(model.BenchError):
        model.header_at_supply("* ss\n.param rscale=1\n", 0.65)
    with pytest.raises(model.BenchError):
        model.header_at_supply(HEADER + ".param vdd=0.7\n", 0.65)
    with pytest.raises(model.BenchError):
        model.header_at_supply(HEADER, 6.5)


def test_die_supply_is_clock_rail_difference_after_settling():
    time = np.arange(0, 2000, 1.0) * PS
    vdd_ck = np.where(time < 1000 * PS, 0.9, 0.660)
    vss_ck = np.where(time < 1000 * PS, -0.2, 0.005)
    # data rails 40 mV lower must not enter the clock path's supply
    data = {"v(vdd_rx)": vdd_ck - 0.04, "v(vss_rx)": vss_ck}
    waves = {"time": time, "v(vdd_ck)": vdd_ck, "v(vss_ck)": vss_ck, **data}
    assert model.die_supply(waves, 1000 * PS) == pytest.approx(0.655, abs=1e-9)
    # the rails in the other order give a negative supply, not the same one
    swapped = {"time": time, "v(vdd_ck)": vss_ck, "v(vss_ck)": vdd_ck, **data}
    assert model.die_supply(swapped, 1000 * PS) == pytest.approx(-0.655, abs=1e-9)
    with pytest.raises(model.BenchError):
        model.die_supply(waves, 3000 * PS)
    with pytest.raises(measure.MeasureError):
        model.die_supply({"time": time, **data}, 1000 * PS)


def test_rx_others_source_is_the_lane_table():
    line = model.rx_others_source(16, 100.0, 3250.0)
    assert line.startswith("Bothers vdd_rx vss_rx I=pwl(time")
    # DC of fifteen receivers at 1.5 mA, then the first charge pulse at the
    # first ck4 edge, 37.5 ps into the UI
    assert "0.000000e+00, 2.250000e-02, 3.750000e-11, 2.250000e-02" in line


def test_with_lines_after_title():
    text = model.with_lines("title\nR1 a b 1\n.end\n", ["Ia a 0 1m"])
    assert text.splitlines() == ["title", "Ia a 0 1m", "R1 a b 1", ".end"]
    with pytest.raises(model.BenchError):
        model.with_lines("", ["Ia a 0 1m"])


# =============================================================================
# hand-off
# =============================================================================
def handoff_waves(settle_rise=20, settle_fall=30, wrong=False):
    """dm1 toggles 30 ps into each open half cycle; d ramps from 10 ps after dm1
    over the given time to the expected decision."""
    time = np.arange(0, 1600, 0.25) * PS
    th = model.HANDOFF_TH_PS * PS
    dm1 = np.zeros_like(time)
    dh = np.zeros_like(time)
    level = 0.0
    for cycle, expect in model.HANDOFF_EXPECT.items():
        start = th + 4 * cycle * UI
        t_dm1 = start + 30 * PS
        dm1 = np.where(time >= t_dm1, VDD * (cycle % 2), dm1)
        target = (1 - expect if wrong else expect) * VDD
        span = (settle_rise if target > level else settle_fall) * PS
        ramp = np.clip((time - t_dm1 - 10 * PS) / span, 0, 1)
        dh = np.where(time >= t_dm1, level + (target - level) * ramp, dh)
        level = target
    return time, dm1, dh, th


def test_handoff_worst_settling():
    time, dm1, dh, th = handoff_waves(20, 30)
    # settled within 10 % at 0.9 of the ramp: 10 + 27 ps for the slower fall
    assert model.handoff(time, dm1, dh, VDD, model.HANDOFF_EXPECT, th, UI) == \
        pytest.approx(37 * PS, abs=0.3 * PS)
    time, dm1, dh, th = handoff_waves(30, 20)
    assert model.handoff(time, dm1, dh, VDD, model.HANDOFF_EXPECT, th, UI) == \
        pytest.approx(37 * PS, abs=0.3 * PS)


def test_handoff_from_first_dm1_crossing():
    # dm1 moves 30 ps into each open half cycle and crosses back from 36 to 44 ps. d settles
    # 37 ps after the first crossing, which is the figure; from the last one it would read 23 ps.
    time, dm1, dh, th = handoff_waves(20, 30)
    for cycle in model.HANDOFF_EXPECT:
        start = th + 4 * cycle * UI
        glitch = (time >= start + 36 * PS) & (time < start + 44 * PS)
        dm1 = np.where(glitch, VDD * (1 - cycle % 2), dm1)
    assert rising(time, dm1, th).size > len(model.HANDOFF_EXPECT)
    assert model.handoff(time, dm1, dh, VDD, model.HANDOFF_EXPECT, th, UI) == \
        pytest.approx(37 * PS, abs=0.3 * PS)


def test_handoff_wrong_decision_raises():
    time, dm1, dh, th = handoff_waves(wrong=True)
    with pytest.raises(model.BenchError, match="holds"):
        model.handoff(time, dm1, dh, VDD, model.HANDOFF_EXPECT, th, UI)


def test_handoff_quiet_dm1_raises():
    time, dm1, dh, th = handoff_waves()
    with pytest.raises(model.BenchError, match="does not move"):
        model.handoff(time, np.zeros_like(dm1), dh, VDD, model.HANDOFF_EXPECT, th, UI)


# =============================================================================
# string taps, delay table, slicer
# =============================================================================
def test_taps_in_millivolts_and_monotonic():
    waves = {f"v(xvref.tap{k})": np.array([(6 + k) / 148 * VDD]) for k in range(64)}
    taps = model.tap_figures(waves, VDD)
    assert taps[0] == pytest.approx(6 / 148 * 700) and taps[63] == pytest.approx(69 / 148 * 700)
    waves["v(xvref.tap5)"] = np.array([0.0])
    with pytest.raises(model.BenchError):
        model.tap_figures(waves, VDD)
    del waves["v(xvref.tap5)"]
    with pytest.raises(measure.MeasureError):
        model.tap_figures(waves, VDD)


def test_delay_table_cumulative():
    coarse, fine = model.delay_figures({"coarse1_ps": 40.0, "coarse2_ps": 42.0,
                                        "coarse3_ps": 45.0, "step_mean_ps": 1.5,
                                        "settle_ps": 0.3})
    assert coarse == pytest.approx([0, 40, 82, 127])
    assert len(fine) == 32 and fine[0] == 0 and fine[31] == pytest.approx(46.5)
    with pytest.raises(model.BenchError):
        model.delay_figures({"coarse1_ps": 40.0, "coarse2_ps": -2.0, "step_mean_ps": 1.5,
                             "settle_ps": 0.3})
    with pytest.raises(model.BenchError):
        model.delay_figures({"step_mean_ps": 1.5, "settle_ps": 0.3})


def test_delay_table_unsettled_raises():
    table = {"coarse1_ps": 40.0, "coarse2_ps": 42.0, "coarse3_ps": 45.0, "step_mean_ps": 1.5}
    with pytest.raises(model.BenchError, match="settle_ps"):
        model.delay_figures(table)
    table["settle_ps"] = 2.0
    with pytest.raises(model.BenchError, match="settled"):
        model.delay_figures(table)
    table["settle_ps"] = 0.9
    assert model.delay_figures(table)[0][3] == pytest.approx(127)


def test_delay_table_deck_measures():
    deck = (ROOT / "bench" / "rx_dly_table.sp").read_text()
    names = model.MEAS.findall(deck)
    for name in ("coarse1_ps", "coarse2_ps", "coarse3_ps", "step_mean_ps", "settle_ps"):
        assert name in names
    log = "\n".join(f"{name} = 1e-10" for name in names).replace("settle_ps = 1e-10",
                                                                  "settle_ps = failed")
    with pytest.raises(model.BenchError, match="settle_ps"):
        model.checked_measures(deck, log)


def test_delay_table_per_code():
    table = {f"dly_c{k}_ps": 25.0 * k for k in range(1, 11)}
    table.update({f"dly_f{k}_ps": 1.5 * k for k in range(1, 32)})
    coarse, fine = model.delay_figures(table)
    assert len(coarse) == 11 and coarse[10] == pytest.approx(250)
    assert fine[1] == pytest.approx(1.5) and fine[31] == pytest.approx(46.5)
    del table["dly_f7_ps"]
    with pytest.raises(model.BenchError, match="fine code 7"):
        model.delay_figures(table)
    table["dly_f7_ps"] = 12.0
    table["dly_c4_ps"] = 10.0
    with pytest.raises(model.BenchError, match="monotonic"):
        model.delay_figures(table)


def delay_cell(extra="", drop=""):
    """A small rx_dly: one inverter a code pin, a ramp resistor into each load gate,
    and a one-stage chain whose load switches the gates drive."""
    lines = [".subckt rx_dly ckb fine0 fine1 fine2 fine3 fine4 coarse0 coarse1 upd ck8 ck8b vdd vss"]
    for k, gate in enumerate(model.LOAD_GATES):
        pin = ("fine0", "fine1", "fine2", "fine3", "fine4", "coarse0", "coarse1")[k % 7]
        lines += [f"Nl{k}p code{k} {pin} vdd vdd pmos_rvt l=20n nfin=1",
                  f"Nl{k}n code{k} {pin} vss vss nmos_rvt l=20n nfin=1",
                  f"Nu{k} code{k} upd vss vss nmos_rvt l=20n nfin=1",
                  f"Cw_code{k} code{k} vss 0.15f",
                  f"Rr{k} code{k} {gate} 200k",
                  f"Cr{k} {gate} vss 5f",
                  f"Cl{k} d1 s{k} 0.3f",
                  f"Nw{k} s{k} {gate} vss vss nmos_rvt l=20n nfin=1"]
    lines += ["Ns1p d1 ckb vdd vdd pmos_rvt l=20n nfin=3", "Ns1n d1 ckb vss vss nmos_rvt l=20n nfin=2",
              "Nop ck8 d1 vdd vdd pmos_rvt l=20n nfin=6", "Non ck8 d1 vss vss nmos_rvt l=20n nfin=4",
              "Ncp ck8b ck8 vdd vdd pmos_rvt l=20n nfin=6", "Ncn ck8b ck8 vss vss nmos_rvt l=20n nfin=4"]
    lines = [line for line in lines if not (drop and line.startswith(drop + " "))]
    return "\n".join(lines + [extra, ".ends rx_dly", ""])


def test_dly_loads_drops_the_code_path():
    text = model.dly_loads(delay_cell())
    header = [line for line in text.splitlines() if line.startswith(".subckt")][0].split()
    assert header[:3] == [".subckt", "rx_dly_loads", "ckb"]
    gates = len(model.LOAD_GATES)
    assert gates == 19
    assert header[3:3 + gates] == [f"code{k}" for k in range(gates)]
    assert header[3 + gates:] == ["ck8", "ck8b", "vdd", "vss"]
    names = [line.split()[0] for line in text.splitlines() if line and line[0] in "NRC"]
    assert not [n for n in names if n.startswith(("Nl", "Nu", "Cw_"))]
    assert len([n for n in names if n.startswith("Nw")]) == gates
    assert len([n for n in names if n.startswith("Rr")]) == gates
    assert {"Ns1p", "Ns1n", "Nop", "Non", "Ncp", "Ncn"} <= set(names)


def test_dly_loads_of_the_cells():
    cells = "".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp")))
    text = model.dly_loads(cells)
    header = [line for line in text.splitlines() if line.startswith(".subckt")][0].split()
    assert len(header) == 2 + 1 + len(model.LOAD_GATES) + 4
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == 162
    assert not [line for line in devices if set(line.split()[1:5]) & set(model.DELAY_CODE_PINS)]


@pytest.mark.parametrize("extra, drop, message", [
    ("Nbad ck8 code3 vss vss nmos_rvt l=20n nfin=1", "", "reach ck8"),
    ("Rbad code2 d1 10k", "", "not at one load gate"),
    ("", "Rr17", "no ramp resistor drives gc1"),
    ("Xbad code1 d1 vdd vss inv", "", "cannot place"),
])
def test_dly_loads_garbled_cell_raises(extra, drop, message):
    with pytest.raises(model.BenchError, match=message):
        model.dly_loads(delay_cell(extra, drop))
    with pytest.raises(model.BenchError, match="no rx_dly"):
        model.dly_loads(delay_cell().replace("rx_dly ", "rx_dlx "))


def test_delay_ties_of_the_deck():
    model.delay_ties((ROOT / "bench" / "model_dly.sp").read_text())


@pytest.mark.parametrize("old, new, message", [
    # coarse 2 tied as the binary code 2 of the code pins
    ("Xc2f0     src vss hi  hi  vss ck_c2f0", "Xc2f0     src vss vss hi  vss ck_c2f0", "ck_c2f0"),
    # fine and coarse columns swapped on one line
    ("Xc1f31    src hi  hi  vss vss ck_c1f31", "Xc1f31    src vss hi  hi  vss ck_c1f31", "ck_c1f31"),
    # the two-pin coarse line of the binary load gates
    ("Xc3f0     src vss hi  hi  hi  ck_c3f0", "Xc3f0     src vss hi  hi  ck_c3f0", "no line ck_c3f0"),
    ("Xc0f31    src hi  vss vss vss ck_c0f31 vdd vss line\n", "", "no line ck_c0f31"),
])
def test_delay_ties_garbled_deck_raises(old, new, message):
    deck = (ROOT / "bench" / "model_dly.sp").read_text()
    assert old in deck
    with pytest.raises(model.BenchError, match=message):
        model.delay_ties(deck.replace(old, new))


def delay_waves(delays, period=125 * PS, stop=1300 * PS, early=None):
    """model_dly.sp's lines rising at delay + n period, each high for half a period
    with 5 ps edges; early maps a line to an extra shift of its edges before 1100 ps."""
    time = np.arange(0, stop, 0.25 * PS)
    waves = {"time": time}
    for name, delay in delays.items():
        value = np.zeros_like(time)
        for n in range(12):
            rise = delay + n * period
            if early and name in early and rise < 1100 * PS:
                rise -= early[name]
            up = np.clip((time - rise) / (5 * PS) + 0.5, 0, 1)
            down = np.clip((time - rise - period / 2) / (5 * PS) + 0.5, 0, 1)
            value = np.maximum(value, (up - down) * VDD)
        waves[f"v(ck_{name})"] = value
    return waves


def known_delays():
    """Coarse steps 40, 42 and 45 ps, fine ranges 45, 47, 49 and 50 ps; the slow lines
    lie more than a period behind c0f0."""
    coarse = [0.0, 40.0, 82.0, 127.0]
    fine = [45.0, 47.0, 49.0, 50.0]
    return {name: (300.0 + coarse[c] + (fine[c] if f else 0.0)) * PS
            for name, (c, f) in model.DELAY_LINES.items()}


def test_delay_table_from_waveforms():
    table = model.delay_table(delay_waves(known_delays()), VDD, 125 * PS, 1100 * PS)
    assert table["coarse1_ps"] == pytest.approx(40.0, abs=0.01)
    assert table["coarse2_ps"] == pytest.approx(42.0, abs=0.01)
    assert table["coarse3_ps"] == pytest.approx(45.0, abs=0.01)
    assert table["step_mean_ps"] == pytest.approx(45.0 / 31, abs=0.001)
    assert [table[f"fine31_c{c}_ps"] for c in (1, 2, 3)] == pytest.approx([47.0, 49.0, 50.0], abs=0.01)
    assert table["settle_ps"] == pytest.approx(0.0, abs=0.01)
    coarse, fine = model.delay_figures(table)
    assert coarse == pytest.approx([0.0, 40.0, 82.0, 127.0], abs=0.01)


@pytest.mark.parametrize("line", ["c0f0", "c3f31"])
def test_delay_table_unsettled_line_raises(line):
    waves = delay_waves(known_delays(), early={line: 2.0 * PS, "c2f0": 0.5 * PS})
    table = model.delay_table(waves, VDD, 125 * PS, 1100 * PS)
    assert table["settle_ps"] == pytest.approx(2.0, abs=0.01)
    with pytest.raises(model.BenchError, match="settled"):
        model.delay_figures(table)


def test_delay_table_short_or_missing_raises():
    waves = delay_waves(known_delays())
    with pytest.raises(model.BenchError, match="ends before"):
        model.delay_table(waves, VDD, 125 * PS, 1200 * PS)
    del waves["v(ck_c2f31)"]
    with pytest.raises(measure.MeasureError):
        model.delay_table(waves, VDD, 125 * PS, 1100 * PS)
    waves = delay_waves(known_delays())
    waves["v(ck_c1f0)"] = np.where(waves["time"] < 1110 * PS, 0.0, waves["v(ck_c1f0)"])
    with pytest.raises(model.BenchError, match="c1f0"):
        model.delay_table(waves, VDD, 125 * PS, 1100 * PS)


def test_model_dly_deck_matches_the_table():
    table = model.MEAS.findall((ROOT / "bench" / "rx_dly_table.sp").read_text())
    figures = model.delay_table(delay_waves(known_delays()), VDD, 125 * PS, 1100 * PS)
    assert sorted(figures) == sorted(name for name in table if name.endswith("_ps"))
    deck = re.sub(r"\n\+", " ", (ROOT / "bench" / "model_dly.sp").read_text())
    assert re.search(r"^\.param tset\s*=\s*\{" + str(model.DELAY_TSET_NS) + r"n\*wire_scale\}", deck,
                     re.MULTILINE)
    saved = re.search(r"^\.save (.*)$", deck, re.MULTILINE).group(1).split()
    level = {"vss": 0, "hi": 1}
    for name, (coarse, fine) in model.DELAY_LINES.items():
        assert f"v(ck_{name})" in saved
        fields = re.search(rf"^X{name}\s+(.*)$", deck, re.MULTILINE).group(1).split()
        assert fields[0] == "src" and fields[5] == f"ck_{name}" and fields[-1] == "line"
        thermometer = [level[field] for field in fields[2:5]]
        assert thermometer == sorted(thermometer, reverse=True)
        assert (level[fields[1]] * 31, sum(thermometer)) == (fine, coarse)
    assert deck.count("vss rx_dly_loads") == 1
    instance = deck.split("Xd ", 1)[1].split("\n", 1)[0].split()
    assert len(instance) == 1 + len(model.LOAD_GATES) + 4 + 1


def single_slicer_table():
    """Figures of model_slicer.sp with unequal values in every place."""
    table = {"offset_mv": -1.5, "trim_step_50_mv": 2.5, "trim_step_200_mv": 3.0,
             "trim_step_370_mv": 3.5, "trim_span_lo_mv": -90.0, "trim_span_hi_mv": 95.0,
             "clk_q_ps": 41.0}
    table.update({name: 0.001 * k for k, name in enumerate(model.SEARCHES)})
    return table


def test_slicer_figures_from_bus_deck():
    table = {f"offset_{name}_mv": float(k) - 8 for k, name in enumerate(model.SLICERS)}
    table.update({"trim_step_50_mv": 2.8, "trim_step_200_mv": 3.0, "trim_step_370_mv": 3.3,
                  "trim_span_lo_mv": -95.0, "trim_span_hi_mv": 94.0, "clk_q_ps": 38.0})
    out = model.slicer_figures(table)
    assert out["slicer_offset_mv"][0] == -8 and out["slicer_offset_mv"][16] == 8
    assert out["slicer_offset_mv"][model.SLICERS.index("s00p90")] == -1
    assert out["trim_step_mv"] == [2.8, 3.0, 3.3]
    assert out["trim_span_mv"] == [-95.0, 94.0] and out["clk_q_ps"] == 38.0
    # the bus deck's own offsets win over a single offset
    table.update(single_slicer_table())
    assert model.slicer_figures(table)["slicer_offset_mv"][0] == -8
    del table["offset_mon_mv"]
    assert model.slicer_figures(table)["slicer_offset_mv"] == [-1.5] * 17
    del table["offset_mv"]
    with pytest.raises(model.BenchError):
        model.slicer_figures(table)


def test_slicer_figures_from_single_deck():
    out = model.slicer_figures(single_slicer_table())
    assert out["trim_step_mv"] == [2.5, 3.0, 3.5]
    assert out["trim_span_mv"] == [-90.0, 95.0]
    assert out["slicer_offset_mv"] == [-1.5] * 17
    assert out["clk_q_ps"] == 41.0


def test_slicer_figures_bad_single_deck_raises():
    table = single_slicer_table()
    table["trim_step_50_mv"] = -1.0
    with pytest.raises(model.BenchError, match="trim step"):
        model.slicer_figures(table)
    table = single_slicer_table()
    table["trim_span_lo_mv"], table["trim_span_hi_mv"] = 95.0, -90.0
    with pytest.raises(model.BenchError, match="span"):
        model.slicer_figures(table)
    table = single_slicer_table()
    del table["x_hi370"]
    with pytest.raises(model.BenchError, match="neither"):
        model.slicer_figures(table)


def test_slicer_search_at_window_edge_raises():
    table = single_slicer_table()
    table["x_lo50"] = -0.1278
    with pytest.raises(model.BenchError, match="x_lo50"):
        model.slicer_figures(table)
    table["x_lo50"] = -0.120
    assert model.slicer_figures(table)["trim_step_mv"][0] == 2.5


def test_slicer_deck_window_matches_model():
    deck = (ROOT / "bench" / "model_slicer.sp").read_text()
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", deck, re.MULTILINE))
    s0 = float(params["s0"].rstrip("m")) * 1e-3
    decisions = int(params["ndec"])
    assert model.SEARCH_REACH_MV == pytest.approx(2 * s0 * 1e3)
    assert model.SEARCH_LAST_STEP_MV == pytest.approx(s0 * 1e3 / 2 ** (decisions - 1))
    assert model.slicer_deck() in ("rx_slicer_bus", "model_slicer")
    assert sorted(model.SEARCHES) == sorted(re.findall(r"^\.meas tran (x_\w+)", deck, re.MULTILINE))


# =============================================================================
# clock phase mismatch
# =============================================================================
PHASE_DECK = ROOT / "bench" / "model_phase.sp"


def phase_edges(shifts, first=1300.0):
    """First edges after the common time of every copy, in seconds; shifts maps
    a copy to its extra delay of lp0..lp270 in ps. Copy 0 carries a systematic
    error of +1 ps on lp90."""
    edges = {}
    for copy in range(9):
        extra = shifts.get(copy, [0.0] * 4)
        times = [first + k * 62.5 + extra[k] + (1.0 if k == 1 else 0.0) for k in range(4)]
        # every line's first edge after the common time lies within one period
        times = [t if t >= first - 20 else t + 250.0 for t in times]
        edges[copy] = dict(zip(model.LEAF_PHASES, np.array(times) * PS))
    return edges


def phase_log(edges, sigma_ps, window=1.27e-9):
    lines = ["ck8_first = 1.3e-09", "ck8_second = 1.425e-09", f"tmeas_s = {window:.6e}"]
    for copy, lines_of_copy in edges.items():
        lines += [f"copy{copy}_{name} = {time:.6e}" for name, time in lines_of_copy.items()]
    lines += [f"copy{copy}_{name}_early = {time - 250 * PS:.6e}"
              for copy, lines_of_copy in edges.items() for name, time in lines_of_copy.items()]
    lines.append(f"phase_sigma_ps = {sigma_ps}")
    return lines


def test_phase_mismatch_known_errors():
    # copy 3: lp180 3 ps late; copy 5: lp0 2 ps late, so the others lead by 2 ps
    edges = phase_edges({3: [0, 0, 3.0, 0], 5: [2.0, 0, 0, 0]})
    out = model.phase_mismatch(edges, 250 * PS)
    assert out["errors_ps"][0] == pytest.approx([1.0, 0.0, 0.0], abs=1e-6)
    assert out["errors_ps"][3] == pytest.approx([1.0, 3.0, 0.0], abs=1e-6)
    assert out["errors_ps"][5] == pytest.approx([-1.0, -2.0, -2.0], abs=1e-6)
    assert out["shift_ps"][3] == pytest.approx(3.0, abs=1e-6)
    assert out["phase_sigma_ps"] == pytest.approx(3.0, abs=1e-6)


def test_phase_mismatch_across_the_period():
    # lp270 of copy 2 is early by 30 ps and its first edge falls before lp0's
    edges = phase_edges({2: [0, 0, 0, -30.0]})
    edges[2]["lp270"] = edges[2]["lp270"] - 250 * PS
    out = model.phase_mismatch(edges, 250 * PS)
    assert out["errors_ps"][2][2] == pytest.approx(-30.0, abs=1e-6)
    assert out["phase_sigma_ps"] == pytest.approx(30.0, abs=1e-6)


def test_phase_mismatch_missing_edge_or_copy_raises():
    edges = phase_edges({})
    del edges[4]["lp180"]
    with pytest.raises(model.BenchError, match="lp180"):
        model.phase_mismatch(edges, 250 * PS)
    edges = phase_edges({})
    del edges[0]
    with pytest.raises(model.BenchError):
        model.phase_mismatch(edges, 250 * PS)
    edges = phase_edges({})
    edges[1]["lp0"] = float("nan")
    with pytest.raises(model.BenchError):
        model.phase_mismatch(edges, 250 * PS)


def test_phase_figures_from_deck_measures():
    edges = phase_edges({7: [0, 0, 0, 4.0]})
    values = model.sr.parse_figures("\n".join(phase_log(edges, 4.0)))
    assert model.phase_figures(values, range(1, 9)) == pytest.approx(4.0, abs=0.02)


def test_phase_figures_disagreeing_deck_raises():
    edges = phase_edges({7: [0, 0, 0, 4.0]})
    values = model.sr.parse_figures("\n".join(phase_log(edges, 2.5)))
    with pytest.raises(model.BenchError, match="phase_sigma_ps"):
        model.phase_figures(values, range(1, 9))


def test_phase_figures_missing_copy_raises():
    edges = phase_edges({})
    values = model.sr.parse_figures("\n".join(phase_log(edges, 0.0)))
    del values["copy8_lp90"]
    with pytest.raises(model.BenchError, match="copy8_lp90"):
        model.phase_figures(values, range(1, 9))


def test_phase_figures_unsettled_copy_raises():
    edges = phase_edges({})
    values = model.sr.parse_figures("\n".join(phase_log(edges, 0.0)))
    values["copy0_lp90_early"] += 1.5 * PS
    with pytest.raises(model.BenchError, match="copy 0's lp90 has not settled"):
        model.phase_figures(values, range(1, 9))
    values = model.sr.parse_figures("\n".join(phase_log(edges, 0.0)))
    values["copy6_lp270_early"] -= 0.5 * PS
    with pytest.raises(model.BenchError, match="copy 6's lp270 has not settled"):
        model.phase_figures(values, range(1, 9))
    values = model.sr.parse_figures("\n".join(phase_log(edges, 0.0)))
    del values["copy3_lp0_early"]
    with pytest.raises(model.BenchError, match="copy3_lp0_early"):
        model.phase_figures(values, range(1, 9))


def test_phase_figures_edge_close_after_its_window_raises():
    # every copy's lp0 rises at 1300 ps, 1.5 ps after this window's start
    edges = phase_edges({})
    values = model.sr.parse_figures("\n".join(phase_log(edges, 0.0, window=1.2985e-9)))
    with pytest.raises(model.BenchError, match="ck8's first edge"):
        model.phase_figures(values, range(1, 9))
    values["ck8_first"], values["ck8_second"] = 1.35e-9, 1.475e-9
    with pytest.raises(model.BenchError, match="copy 0's lp0 edge lies within 3 ps"):
        model.phase_figures(values, range(1, 9))
    values = model.sr.parse_figures("\n".join(phase_log(edges, 0.0, window=1.2965e-9)))
    values["ck8_first"], values["ck8_second"] = 1.35e-9, 1.475e-9
    assert model.phase_figures(values, range(1, 9)) == pytest.approx(0.0, abs=0.02)
    del values["tmeas_s"]
    with pytest.raises(model.BenchError, match="tmeas_s"):
        model.phase_figures(values, range(1, 9))


def test_phase_deck_failed_edge_raises():
    deck = PHASE_DECK.read_text()
    names = model.MEAS.findall(deck)
    log = "\n".join(f"{name} = 1e-9" for name in names)
    assert len(model.checked_measures(deck, log)) == len(names)
    garbled = log.replace("copy5_lp270 = 1e-9", "copy5_lp270 = failed")
    with pytest.raises(model.BenchError, match="copy5_lp270"):
        model.checked_measures(deck, garbled)


def cells_text():
    return "".join(p.read_text() for p in sorted((ROOT / "cells").glob("*.sp")))


def test_phase_deck_matches_the_cells():
    deck = PHASE_DECK.read_text()
    assert model.check_mismatch_deck(deck, cells_text()) == list(range(1, 9))
    sys.path.insert(0, str(ROOT / "bench"))
    import gen_model_phase
    assert gen_model_phase.deck_text() == deck, "run bench/gen_model_phase.py"


def test_phase_deck_new_device_raises():
    cells = cells_text().replace(".ends rx_ckloc",
                                 "Nn_spare x lc2 vss vss nmos_slvt l=20n nfin=2\n.ends rx_ckloc")
    with pytest.raises(model.BenchError, match="xloc.nn_spare"):
        model.check_mismatch_deck(PHASE_DECK.read_text(), cells)


def test_phase_deck_few_copies_or_garbled_draw_raises():
    deck = PHASE_DECK.read_text()
    fewer = "\n".join(line for line in deck.splitlines() if not line.startswith("alter n.x8."))
    with pytest.raises(model.BenchError, match="7 seeded copies"):
        model.check_mismatch_deck(fewer, cells_text())
    first = next(line for line in deck.splitlines() if line.startswith("alter n.x3."))
    garbled = deck.replace(first, first.split("=")[0] + "=0.0x1")
    with pytest.raises(model.BenchError):
        model.check_mismatch_deck(garbled, cells_text())


# =============================================================================
# figures and codes files
# =============================================================================
def full_figures():
    figures = {name: 1.0 for name in model.REQUIRED}
    figures["corner"] = "tt"
    figures["pulse_victim_mv"] = np.array([0.0, 150.0, 40.0])
    figures["phase_error_ps"] = [0.0, 1.0, -1.0, 0.5]
    return figures


def test_figures_round_trip(tmp_path):
    path = tmp_path / "corner.fig"
    path.write_text(model.figures_text(full_figures(), ["made here", "by a test"]))
    back = model.read_figures(path)
    assert back["corner"] == "tt"
    assert back["pulse_victim_mv"] == [0.0, 150.0, 40.0]
    assert back["phase_error_ps"] == [0.0, 1.0, -1.0, 0.5]
    assert path.read_text().startswith("# made here\n")


def test_figures_missing_or_not_finite_raise():
    figures = full_figures()
    del figures["handoff_ps"]
    with pytest.raises(model.BenchError, match="handoff_ps"):
        model.figures_text(figures, [])
    figures = full_figures()
    figures["clk_q_ps"] = float("nan")
    with pytest.raises(model.BenchError, match="clk_q_ps"):
        model.figures_text(figures, [])
    figures = full_figures()
    figures["corner"] = "1.5"
    with pytest.raises(model.BenchError):
        model.figures_text(figures, [])


def test_figures_without_mismatch_only_when_asked():
    figures = full_figures()
    del figures["phase_sigma_ps"]
    with pytest.raises(model.BenchError, match="phase_sigma_ps"):
        model.figures_text(figures, [])
    lane = tuple(name for name in model.REQUIRED if name != "phase_sigma_ps")
    assert "phase_sigma_ps" not in model.figures_text(figures, [], lane)


def test_garbled_figures_file_raises(tmp_path):
    path = tmp_path / "bad.fig"
    path.write_text("gbps 16\nvdd_mv seven\n")
    with pytest.raises(model.BenchError, match="vdd_mv"):
        model.read_figures(path)
    path.write_text("gbps\n")
    with pytest.raises(model.BenchError, match="gbps"):
        model.read_figures(path)


def test_codes_round_trip_and_garbled(tmp_path):
    codes = {"coarse": 2, "fine": 17,
             "trims": {s: 20 + k for k, s in enumerate(model.SLICERS)},
             "taps": {"11": 40, "10": 30, "01": 20, "00": 10, "mon": 25}}
    path = tmp_path / "codes.txt"
    model.write_codes(path, codes, 3)
    assert model.read_codes(path) == codes
    path.write_text("coarse 2\nfine 17\ntrim 1 2 3\ntap 1 2 3 4 5\n")
    with pytest.raises(model.BenchError, match="trim"):
        model.read_codes(path)
    path.write_text("coarse 2\nfine 64\ntrim " + "32 " * 17 + "\ntap 1 2 3 4 5\n")
    with pytest.raises(model.BenchError):
        model.read_codes(path)


# =============================================================================
# setup and model
# =============================================================================
def test_missing_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none_cells.spice"))
    with pytest.raises(model.BenchError):
        model.Setup("tt", {}, tmp_path / "run")


def test_wrong_corner_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(Exception, match="nokit"):
        model.Setup("nokit", {}, tmp_path / "run")


def test_corner_from_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* ss\n.include /x/7nm_SS.pm\n")
    assert model.corner_name(path) == "ss"
    path.write_text(".include /x/7nm_FF.pm\n")
    assert model.corner_name(path) == "ff"
    path.write_text(".temp 25\n")
    with pytest.raises(model.BenchError):
        model.corner_name(path)


def test_extra_save_goes_before_end():
    text = model.with_saves("title\nR1 a 0 1\n.save v(a)\n.end\n", ["v(b)", "v(c)"])
    assert text.splitlines()[-2:] == [".save v(b) v(c)", ".end"]
    with pytest.raises(model.BenchError):
        model.with_saves("title\nR1 a 0 1\n", ["v(b)"])


def test_command_line_drops_work_folder():
    line = model.command_line(["ss", "--rundir", "/tmp/x", "--figures", "a.fig", "--rundir=/y"])
    assert line == "python3 scripts/model.py ss --figures a.fig"


def test_missing_model_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("BEDEYE_MODEL", str(tmp_path / "no_model"))
    with pytest.raises(model.BenchError, match="no link model"):
        model.model_binary()

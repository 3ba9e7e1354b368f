# -----------------------------------------------------------------------------
# test_model_bench.py   model bench measurements and figures file
# -----------------------------------------------------------------------------

import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import model  # noqa: E402
import case_figures  # noqa: E402
import lane  # noqa: E402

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
    time = np.arange(0, 1900, 0.25) * PS
    th = model.HANDOFF_TH_PS * PS
    dm1 = np.zeros_like(time)
    dh = np.zeros_like(time)
    level = 0.0
    for index, (cycle, expect) in enumerate(model.HANDOFF_EXPECT.items()):
        start = th + 4 * cycle * UI
        t_dm1 = start + 30 * PS
        dm1 = np.where(time >= t_dm1, VDD * ((index + 1) % 2), dm1)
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
    for index, cycle in enumerate(model.HANDOFF_EXPECT):
        start = th + 4 * cycle * UI
        glitch = (time >= start + 36 * PS) & (time < start + 44 * PS)
        dm1 = np.where(glitch, VDD * (index % 2), dm1)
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
# clock path mismatch
# =============================================================================
PHASE_DECK = ROOT / "bench" / "model_phase.sp"
NOMINAL_DECK = ROOT / "bench" / "model_phase_nominal.sp"
PERIOD = 4 * UI


def copy_edges_of(leaf=None, divider=None, copies=9, last=3000 * PS):
    """Last edges of every copy; leaf and divider map a copy to its shifts of
    phases 0 to 270 in ps. Every copy's p0 to p90 is one UI unless shifted."""
    edges = {}
    for c in range(copies):
        edges[c] = {}
        for names, shifts in ((model.LEAF_PHASES, leaf or {}), (model.DIVIDER_PHASES, divider or {})):
            extra = shifts.get(c, [0.0] * 4)
            for k, name in enumerate(names):
                edges[c][name] = last - PERIOD + k * UI + extra[k] * PS
    return edges


def test_code_params_known_and_out_of_range():
    assert model.code_params(2, 25) == (".param dly_f0=1 dly_f1=0 dly_f2=0 dly_f3=1 dly_f4=1 "
                                        "dly_c0=0 dly_c1=1")
    with pytest.raises(model.BenchError):
        model.code_params(4, 0)
    with pytest.raises(model.BenchError):
        model.code_params(0, 32)


def cells_text():
    return "".join(p.read_text() for p in sorted((ROOT / "cells").glob("*.sp")))


def test_dly_gate_levels_known_codes():
    levels = model.dly_gate_levels(cells_text(), 2, 25)
    assert [levels[f"gt{k}"] for k in range(1, 16)] == [1] * 9 + [0] * 6
    assert (levels["gf4"], levels["gc0"], levels["gc1"], levels["gc2"]) == (1, 1, 1, 0)
    levels = model.dly_gate_levels(cells_text(), 1, 6)
    assert [levels[f"gt{k}"] for k in range(1, 16)] == [1] * 6 + [0] * 9
    assert (levels["gf4"], levels["gc0"], levels["gc1"], levels["gc2"]) == (0, 1, 0, 0)
    levels = model.dly_gate_levels(cells_text(), 3, 0)
    assert (levels["gc0"], levels["gc1"], levels["gc2"]) == (1, 1, 1)
    # the same levels as the lane presets
    for coarse, fine in ((0, 0), (1, 6), (2, 25), (3, 31)):
        assert model.dly_gate_levels(cells_text(), coarse, fine) == lane.delay_ramp_levels(
            {"coarse": coarse, "fine": fine})


def test_dly_gate_of_unknown_driver_raises():
    cells = re.sub(r"^(Rrc1\s+)c1(\s)", r"\1zz\2", cells_text(), flags=re.MULTILINE)
    with pytest.raises(model.BenchError, match="gc1"):
        model.dly_gate_levels(cells, 2, 25)
    with pytest.raises(model.BenchError, match="rx_dly"):
        model.dly_gate_levels("* no cells\n", 2, 25)


def test_initial_conditions_copy_the_nominal_state():
    lines = model.initial_conditions({"xbuf.x": 0.35, "ck8": 0.7}, [0, 2], width=3)
    text = " ".join(lines)
    assert lines[0].startswith(".ic ") and all(line.startswith("+ ") for line in lines[1:])
    assert "v(x2.xbuf.x)=0.35" in text and "v(x0.ck8)=0.7" in text
    assert text.count("v(") == 4
    with pytest.raises(model.BenchError):
        model.initial_conditions({}, [0, 1])


def test_line_state_means_over_the_last_period():
    t = np.linspace(0, 1000 * PS, 4001)
    wave = 0.15 + 0.05 * np.sin(2 * np.pi * t / PERIOD)
    waves = {"time": t, "v(x0.rxc)": wave, "v(x0.txc)": wave + 0.01, "v(x0.xbuf.x)": 0.3 + 0 * t,
             "v(x0.xpkg.s3)": wave, "v(x0.ckb)": wave, "v(n.x0.xbuf.n1n#di)": wave,
             "i(l.x0.xpkg.ls3)": 2e-3 + 1e-3 * np.sin(2 * np.pi * t / PERIOD),
             "l.x0.xpkg.lbump_btx#branch": -1e-3 + 0 * t, "i(l.x3.xpkg.ls3)": 5e-3 + 0 * t}
    volts, params = model.line_state(waves, PERIOD)
    assert sorted(volts) == ["rxc", "txc", "xbuf.x", "xpkg.s3"]
    assert volts["rxc"] == pytest.approx(0.15, abs=1e-5) and volts["txc"] == pytest.approx(0.16, abs=1e-5)
    text = " ".join(params)
    assert "il_s3=0.002" in text and "il_bump_btx=-0.001" in text and "0.005" not in text
    with pytest.raises(model.BenchError):
        model.line_state({"time": t, "v(x0.rxc)": wave}, PERIOD)
    with pytest.raises(model.BenchError, match="shorter"):
        model.line_state(waves, 2000 * PS)


def leaf_waves(copies=3, drift=None, stop=3000 * PS):
    """Every line of every copy a clean clock; drift maps (copy, line) to the
    size in ps of a timing error that dies away over the run."""
    t = np.arange(0, stop, 0.5 * PS)
    waves = {"time": t}
    for c in range(copies):
        for k, name in enumerate(model.LEAF_PHASES + model.DIVIDER_PHASES):
            error = (drift or {}).get((c, name), 0.0) * PS
            stretch = t - error * (t / PERIOD) * 0.5 ** (t / PERIOD)
            waves[f"v(x{c}.{name})"] = square(stretch, 100 * PS + (k % 4) * UI, PERIOD, 2 * UI)
        for name in ("ckb", "ck8"):
            waves[f"v(x{c}.{name})"] = square(t, 80 * PS, 2 * UI, UI)
    return waves


def test_copy_edges_settled_against_copy_zero():
    edges = model.copy_edges(leaf_waves(), [0, 1, 2], VDD, PERIOD)
    assert edges[2]["lp90"] == pytest.approx(2912.5 * PS, abs=0.05 * PS)
    # a common drift of the line charge is allowed, a copy's own is not
    model.copy_edges(leaf_waves(drift={(c, "p0"): 40.0 for c in range(3)}), [0, 1, 2], VDD, PERIOD)
    with pytest.raises(model.BenchError, match="copy 1's lp180 has not settled"):
        model.copy_edges(leaf_waves(drift={(1, "lp180"): 100.0}), [0, 1, 2], VDD, PERIOD)
    with pytest.raises(model.BenchError, match="copy 0's p90 has not settled"):
        model.copy_edges(leaf_waves(drift={(c, "p90"): 400.0 for c in range(3)}), [0, 1, 2], VDD, PERIOD)
    with pytest.raises(model.BenchError, match="fewer than three"):
        model.copy_edges(leaf_waves(stop=600 * PS), [0, 1, 2], VDD, PERIOD)
    waves = leaf_waves()
    del waves["v(x2.p270)"]
    with pytest.raises(model.BenchError, match="x2.p270"):
        model.copy_edges(waves, [0, 1, 2], VDD, PERIOD)
    # a copy whose delay line passes no clock is named at ck8
    waves = leaf_waves()
    t = waves["time"]
    waves["v(x1.ck8)"] = np.where(t < 600 * PS, waves["v(x1.ck8)"], VDD)
    with pytest.raises(model.BenchError, match="copy 1's clock path stops at ck8"):
        model.copy_edges(waves, [0, 1, 2], VDD, PERIOD)
    # with a list, the stopped seeded copy is set aside and the others kept
    lost = []
    edges = model.copy_edges(waves, [0, 1, 2], VDD, PERIOD, lost=lost)
    assert sorted(edges) == [0, 2] and [c for c, _ in lost] == [1]
    assert "stops at ck8" in lost[0][1]
    # copy 0 stopping always stops the bench
    waves = leaf_waves()
    waves["v(x0.ckb)"] = np.where(t < 600 * PS, waves["v(x0.ckb)"], 0.0)
    with pytest.raises(model.BenchError, match="copy 0's clock path stops at ckb"):
        model.copy_edges(waves, [0, 1, 2], VDD, PERIOD, lost=[])


def test_duty_code_known_answers():
    assert model.duty_code(59.6, 62.5, 1.0) == 35
    assert model.duty_code(65.4, 62.5, 1.0) == 29
    assert model.duty_code(62.5, 62.5, 1.0, residual_ps=3.0) == 35
    assert model.duty_code(62.5, 62.5, 2.0) == 32
    assert model.duty_code(0.0, 62.5, 1.0) == 63
    assert model.duty_code(200.0, 62.5, 1.0) == 0
    with pytest.raises(model.BenchError):
        model.duty_code(60.0, 62.5, 0.0)


def test_phase_shifts_known_answers():
    leaf = {3: [1.0, 0.0, 2.0, 0.0], 7: [0.0, -4.0, 0.0, 0.0]}
    divider = {3: [1.0, 0.0, 0.0, 0.0], 7: [0.0, -3.0, 0.0, -3.0]}
    edges = copy_edges_of(leaf, divider)
    # lp270 of copy 5 read one whole period earlier, and copy 6's divider one ck8
    # cycle later
    edges[5]["lp270"] -= PERIOD
    for name in model.LEAF_PHASES + model.DIVIDER_PHASES:
        edges[6][name] += 2 * UI
    shifts, shared, high, codes = model.phase_shifts(edges, 62.5)
    assert shifts[3] == pytest.approx([1.0, 0.0, 2.0, 0.0], abs=1e-6)
    assert shifts[5] == pytest.approx([0.0] * 4, abs=1e-6)
    assert shifts[6] == pytest.approx([0.0] * 4, abs=1e-6)
    assert shared[7] == pytest.approx([0.0, -3.0, 0.0, -3.0], abs=1e-6)
    assert high[7] == pytest.approx(59.5, abs=1e-6) and high[0] == pytest.approx(62.5, abs=1e-6)
    assert set(codes.values()) == {32}
    # the duty loop moves copy 7's p90 and p270 back by three codes of 1 ps
    shifts, shared, high, codes = model.phase_shifts(edges, 62.5, law_ps=1.0)
    assert codes[7] == 35 and codes[0] == 32
    assert shared[7] == pytest.approx([0.0, 0.0, 0.0, 0.0], abs=1e-6)
    assert shifts[7] == pytest.approx([0.0, -1.0, 0.0, 3.0], abs=1e-6)


def test_phase_shifts_garbled_or_few_copies_raise():
    edges = copy_edges_of()
    del edges[4]["p180"]
    with pytest.raises(model.BenchError, match="p180"):
        model.phase_shifts(edges, 62.5)
    edges = copy_edges_of()
    edges[2]["lp0"] = float("nan")
    with pytest.raises(model.BenchError, match="not finite"):
        model.phase_shifts(edges, 62.5)
    with pytest.raises(model.BenchError, match="seeded copies"):
        model.phase_shifts(copy_edges_of(copies=2), 62.5)
    model.phase_shifts(copy_edges_of(copies=3), 62.5)
    edges = copy_edges_of(leaf={6: [0.0, 50.0, 0.0, 0.0]})
    with pytest.raises(model.BenchError, match="copy 6"):
        model.phase_shifts(edges, 62.5)


def alternating(phase, size, seeds=8):
    """Shifts of +size and -size on one phase over the seeds."""
    shifts = {}
    for c in range(1, seeds + 1):
        row = [0.0] * 4
        row[phase] = size if c % 2 else -size
        shifts[c] = np.array(row)
    return shifts


def test_phase_statistics_shared_quadrature_error():
    # Every bit of a die carries the same p90 error x of 2 ps rms. Centring on the middle of the
    # 64 shifts leaves x/2 on every phase, and 99.865 % of dies have |x| below 3.205 sigma.
    shared = alternating(1, 2.0)
    out = model.phase_statistics(shared, shared)
    for k in model.PHASES:
        assert out[f"phase_sigma_p{k}_ps"] == pytest.approx(1.0, rel=0.03)
    assert out["phase_loss_ps"] == pytest.approx(3.205, rel=0.05)
    assert out["phase_worst_seed_ps"] == pytest.approx(1.0, abs=1e-9)


def test_phase_statistics_common_delay_is_centred_away():
    delay = {c: np.array([v] * 4) for c, v in ((c, 3.0 if c % 2 else -3.0) for c in range(1, 9))}
    out = model.phase_statistics(delay, delay)
    assert out["phase_loss_ps"] == pytest.approx(0.0, abs=1e-9)
    assert out["phase_worst_seed_ps"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("phase, other", [(1, 3), (3, 1)])
def test_phase_statistics_bit_spread_scales_and_picks_its_phase(phase, other):
    # the tree part alone, on one phase: the loss doubles with the spread, and that phase's
    # sigma is the largest whichever it is
    none = {c: np.zeros(4) for c in range(1, 9)}
    one = model.phase_statistics(alternating(phase, 1.0), none)
    two = model.phase_statistics(alternating(phase, 2.0), none)
    assert two["phase_loss_ps"] == pytest.approx(2 * one["phase_loss_ps"], rel=1e-6)
    name = f"phase_sigma_p{model.PHASES[phase]}_ps"
    assert one[name] > one[f"phase_sigma_p{model.PHASES[other]}_ps"] + 0.1
    assert one["phase_loss_ps"] > one["phase_worst_seed_ps"]


def test_phase_figures_report_duty_spread_and_codes():
    divider = {4: [0.0, -3.0, 0.0, 0.0], 8: [0.0, 2.0, 0.0, 0.0]}
    out = model.phase_figures(copy_edges_of(divider, divider), 62.5, law_ps=1.0)
    assert out["phase_p0_p90_spread_ps"] == pytest.approx(5.0, abs=1e-6)
    assert out["phase_duty_codes"][4] == 35 and out["phase_duty_codes"][8] == 30
    for name in model.MARGIN_FIGURES[:5]:
        assert np.isfinite(out[name])


def support_text():
    return "".join(p.read_text() for p in model.sr.support_files())


def test_phase_decks_match_the_cells():
    deck = PHASE_DECK.read_text()
    assert model.check_mismatch_deck(deck, cells_text() + support_text()) == list(range(1, 9))
    sys.path.insert(0, str(ROOT / "bench"))
    import gen_model_phase
    assert gen_model_phase.deck_text() == deck, "run bench/gen_model_phase.py"
    assert gen_model_phase.deck_text(nominal=True) == NOMINAL_DECK.read_text(), "run bench/gen_model_phase.py"
    assert "alter" not in NOMINAL_DECK.read_text()


def test_phase_deck_starts_every_inductor_from_a_parameter():
    sys.path.insert(0, str(ROOT / "bench"))
    import gen_model_phase
    deck = PHASE_DECK.read_text()
    inductors = re.findall(r"^L\S+\s+\S+\s+\S+\s+\S+(.*)$", deck, re.MULTILINE)
    assert inductors and all("ic={il_" in rest for rest in inductors)
    names = gen_model_phase.inductor_params(deck.splitlines())
    assert len(names) == len(inductors)
    assert all(f"{name}=0" in NOMINAL_DECK.read_text() for name in names)


def test_phase_deck_new_device_raises():
    cells = cells_text().replace(".ends rx_ckloc",
                                 "Nn_spare x lc2 vss vss nmos_slvt l=20n nfin=2\n.ends rx_ckloc")
    with pytest.raises(model.BenchError, match="xloc.nn_spare"):
        model.check_mismatch_deck(PHASE_DECK.read_text(), cells + support_text())
    tx = support_text().replace(".ends tx_clklane_tie",
                                "Nmn9 th th vss vss nmos_lvt l=20n nfin=1\n.ends tx_clklane_tie")
    with pytest.raises(model.BenchError, match="nmn9"):
        model.check_mismatch_deck(PHASE_DECK.read_text(), cells_text() + tx)


def test_phase_deck_few_copies_or_garbled_draw_raises():
    deck = PHASE_DECK.read_text()
    fewer = "\n".join(line for line in deck.splitlines() if not line.startswith("alter n.x8."))
    with pytest.raises(model.BenchError, match="7 seeded copies"):
        model.check_mismatch_deck(fewer, cells_text() + support_text())
    first = next(line for line in deck.splitlines() if line.startswith("alter n.x3."))
    garbled = deck.replace(first, first.split("=")[0] + "=0.0x1")
    with pytest.raises(model.BenchError):
        model.check_mismatch_deck(garbled, cells_text() + support_text())


# =============================================================================
# residual slicer offsets
# =============================================================================
sys.path.insert(0, str(ROOT / "bench"))
import gen_offset_residuals as gor  # noqa: E402


def offset_run(folder, corner="ss", offsets=None, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f"* {corner}\n.include /x/7nm_SS.pm\n")
    rows = ["# seed  slicer   tap  level_mv  code  end  offset_mv  low_mv  high_mv  after0_mv  after1_mv  differs"]
    offsets = offsets or {"p0": [2.0, 4.0], "p90": [10.0, 12.0, 14.0], "p180": [-1.0, 1.0], "p270": [-6.0, -8.0]}
    for phase, values in offsets.items():
        for n, value in enumerate(values):
            rows.append(f"{1101 + n:<7d} s11{phase:<5} 17    103.34    42    0  {value:9.2f}  0.00  0.00"
                        "       0.00       0.00        1")
    rows.append("1101    s01p0     17    103.34    63    1     -24.00    -inf   -24.00"
                "     -24.00     -24.00        0")
    (folder / "slicers.txt").write_text("\n".join(rows) + "\n" + extra)
    return folder


def test_offset_table_known_answer(tmp_path):
    text = gor.table_text([offset_run(tmp_path / "offsetx-ss")])
    line = [l for l in text.splitlines() if l.startswith("ss")][0].split()
    assert line[1] == "offsetx-ss" and line[3] == "9"
    assert [float(v) for v in line[4:8]] == [3.0, 12.0, 0.0, -7.0]
    assert float(line[9]) == pytest.approx(2.0)
    path = tmp_path / "table.txt"
    path.write_text(text)
    assert model.offset_residuals("ss", path) == {"offset_residual_p0_mv": 3.0, "offset_residual_p90_mv": 12.0,
                                                  "offset_residual_p180_mv": 0.0,
                                                  "offset_residual_p270_mv": -7.0}
    with pytest.raises(model.BenchError, match="tt"):
        model.offset_residuals("tt", path)


def test_offset_table_garbled_or_missing_runs_fail(tmp_path):
    with pytest.raises(gor.TableError, match="fields"):
        gor.table_text([offset_run(tmp_path / "a", extra="1101 s11p0 17 oops\n")])
    with pytest.raises(gor.TableError, match="missing"):
        gor.table_text([tmp_path / "none"])
    with pytest.raises(gor.TableError, match="two runs"):
        gor.table_text([offset_run(tmp_path / "b"), offset_run(tmp_path / "c")])
    with pytest.raises(gor.TableError, match="phase 180"):
        gor.table_text([offset_run(tmp_path / "d", offsets={"p0": [1, 2], "p90": [1, 2], "p180": [1],
                                                            "p270": [1, 2]})])
    path = tmp_path / "table.txt"
    path.write_text("ss offset4-ss 20 237 -2.04 10.70 ten -6.68 8.04 4.23 5.40 6.93\n")
    with pytest.raises(model.BenchError, match="not a number"):
        model.offset_residuals("ss", path)
    with pytest.raises(model.BenchError, match="missing"):
        model.offset_residuals("ss", tmp_path / "none.txt")


def test_committed_offset_table_names_its_runs():
    text = model.OFFSET_TABLE.read_text()
    for corner in ("tt", "ss", "ff"):
        assert re.search(rf"^{corner}\s+offset\S*-{corner}\s", text, re.MULTILINE)
        figures = model.offset_residuals(corner)
        assert sorted(figures) == sorted(f"offset_residual_p{k}_mv" for k in model.PHASES)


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
    del figures["phase_loss_ps"]
    with pytest.raises(model.BenchError, match="phase_loss_ps"):
        model.figures_text(figures, [])
    for name in model.MARGIN_FIGURES:
        figures.pop(name, None)
    assert "phase_loss_ps" not in model.figures_text(figures, [], model.LANE_REQUIRED)


def test_garbled_figures_file_raises(tmp_path):
    path = tmp_path / "bad.fig"
    path.write_text("gbps 16\nvdd_mv seven\n")
    with pytest.raises(model.BenchError, match="vdd_mv"):
        model.read_figures(path)
    path.write_text("gbps\n")
    with pytest.raises(model.BenchError, match="gbps"):
        model.read_figures(path)


def test_codes_round_trip_and_garbled(tmp_path):
    codes = {"coarse": 2, "fine": 17, "duty": 29,
             "trims": {s: 20 + k for k, s in enumerate(model.SLICERS)},
             "taps": {"11": 40, "10": 30, "01": 20, "00": 10, "mon": 25}}
    path = tmp_path / "codes.txt"
    model.write_codes(path, codes, 3)
    assert model.read_codes(path) == codes
    assert "duty   29\n" in path.read_text()
    for bad in ("duty 64\n", "duty 3 4\n", "duty x\n", "duty 2.5\n"):
        path.write_text(f"coarse 2\nfine 17\n{bad}trim " + "32 " * 17 + "\ntap 1 2 3 4 5\n")
        with pytest.raises(model.BenchError):
            model.read_codes(path)
    path.write_text("coarse 2\nfine 17\nduty 32\ntrim 1 2 3\ntap 1 2 3 4 5\n")
    with pytest.raises(model.BenchError, match="trim"):
        model.read_codes(path)
    path.write_text("coarse 2\nfine 64\nduty 32\ntrim " + "32 " * 17 + "\ntap 1 2 3 4 5\n")
    with pytest.raises(model.BenchError):
        model.read_codes(path)
    path.write_text("coarse 2\nfine 17\ntrim " + "32 " * 17 + "\ntap 1 2 3 4 5\n")
    with pytest.raises(model.BenchError, match="duty"):
        model.read_codes(path)
    path.write_text("coarse 2\nfine 17\nduty 64\ntrim " + "32 " * 17 + "\ntap 1 2 3 4 5\n")
    with pytest.raises(model.BenchError, match="whole numbers"):
        model.read_codes(path)
    with pytest.raises(model.BenchError, match="duty"):
        model.write_codes(path, dict(codes, duty=64), 3)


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


# duty loop figures

def quadrature(spacing, t_end=3e-9, dt=0.25 * PS):
    time = np.arange(0, t_end, dt)
    p0 = square(time, 100 * PS, 4 * UI, 2 * UI)
    p90 = square(time, 100 * PS + spacing, 4 * UI, 2 * UI)
    return time, p0, p90


def test_quadrature_spacing_known_answer():
    time, p0, p90 = quadrature(58 * PS)
    spacing = model.quadrature_spacing(time, p0, p90, VDD / 2, 0.5e-9, 4 * UI)
    assert spacing == pytest.approx(58 * PS, abs=0.05 * PS)


def test_quadrature_spacing_swapped_phases():
    time, p0, p90 = quadrature(58 * PS)
    spacing = model.quadrature_spacing(time, p90, p0, VDD / 2, 0.5e-9, 4 * UI)
    assert spacing == pytest.approx(4 * UI - 58 * PS, abs=0.05 * PS)


def test_quadrature_spacing_without_edges_fails():
    time, p0, _ = quadrature(58 * PS)
    with pytest.raises(model.BenchError):
        model.quadrature_spacing(time, p0, np.zeros_like(time), VDD / 2, 0.5e-9, 4 * UI)


def test_duty_error_from_clock_waves():
    time, p0, p90 = quadrature(66 * PS, t_end=model.clock_settled_s(62.5) + 2e-9)
    waves = {"time": time, "v(p0)": p0, "v(p90)": p90}
    assert model.duty_error(waves, VDD, 62.5) == pytest.approx(3.5, abs=0.05)
    with pytest.raises((model.BenchError, KeyError, ValueError)):
        model.duty_error({"time": time, "v(p0)": p0}, VDD, 62.5)


def test_duty_figures_known_answer():
    # 5.6 mV a ps at 0.7 V: chop 0 point at +1 ps, chop 1 point at +3 ps
    values = {"duty_step_ps": 1.1, "split0_mv": -5.6, "split1_mv": 16.8}
    figures = model.duty_figures(values, VDD, 62.5)
    assert figures["duty_ps_per_code"] == pytest.approx(1.1)
    assert figures["duty_detector_offset_ps"] == pytest.approx(2.0)


def test_duty_figures_both_orders_cancel():
    # an offset that changes sign with chop leaves no residual
    for split in (11.2, -11.2):
        figures = model.duty_figures({"duty_step_ps": 1.0, "split0_mv": split,
                                      "split1_mv": split}, VDD, 62.5)
        assert figures["duty_detector_offset_ps"] == pytest.approx(0.0)


@pytest.mark.parametrize("values", [
    {"split0_mv": 0.0, "split1_mv": 0.0},
    {"duty_step_ps": 1.0, "split0_mv": 0.0},
    {"duty_step_ps": -1.0, "split0_mv": 0.0, "split1_mv": 0.0},
    {"duty_step_ps": float("nan"), "split0_mv": 0.0, "split1_mv": 0.0},
])
def test_duty_figures_garbled_input_fails(values):
    with pytest.raises(model.BenchError):
        model.duty_figures(values, VDD, 62.5)


# =============================================================================
# clock table
# =============================================================================
def clock_header(tmp_path, vdd=0.7, wire_scale=1.0):
    path = tmp_path / f"header-{vdd}-{wire_scale}.spice"
    path.write_text(f"* tt\n.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n.option seed=1\n.temp 25\n"
                    f".param vdd={vdd}\n.param rscale=1\n.param cscale=1\n"
                    f".param wire_scale={wire_scale}\n.param gbps=16\n")
    return path


def clock_tree(tmp_path):
    root = tmp_path / "tree"
    for name in [f"cells/{c}.sp" for c in model.CLOCK_CELLS] + list(model.CLOCK_FILES):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"* {name}\n")
    return root


def clock_row(root):
    figures = {name: 1.0 for name in model.CLOCK_FIGURES}
    figures["phase_duty_codes"] = [32, 30, 35]
    return {"code": [2, 12], "figures": figures, "hash": model.clock_hash(root), "run": "r"}


def test_clock_key_tells_corners_apart(tmp_path):
    tt = model.clock_key(clock_header(tmp_path))
    assert tt == "7nm_TT.pm temp=25 vdd=0.7 rscale=1 cscale=1 wire_scale=1 gbps=16"
    assert model.clock_key(clock_header(tmp_path, wire_scale=2.0)) != tt
    assert model.clock_key(clock_header(tmp_path, vdd=0.665)) != tt
    bad = tmp_path / "bad.spice"
    bad.write_text(".param vdd=0.7\n")
    with pytest.raises(model.BenchError):
        model.clock_key(bad)


def test_clock_row_read_stale_missing_and_garbled(tmp_path):
    root = clock_tree(tmp_path)
    setup = type("S", (), {"header": clock_header(tmp_path)})()
    table = tmp_path / "table.json"
    key = model.clock_key(setup.header)
    table.write_text(json.dumps({"rows": {key: clock_row(root)}}))
    assert model.read_clock_row(setup, table, root)["code"] == [2, 12]
    # a changed cell makes the row stale
    (root / "cells/rx_dly.sp").write_text("* rx_dly changed\n")
    with pytest.raises(model.BenchError, match="stale"):
        model.read_clock_row(setup, table, root)
    # a cell outside the clock path does not
    (root / "cells/rx_dly.sp").write_text("* cells/rx_dly.sp\n")
    (root / "cells/rx_vref.sp").write_text("* changed\n")
    model.read_clock_row(setup, table, root)
    # no row for another corner, a missing figure, a garbled value, a garbled file
    other = type("S", (), {"header": clock_header(tmp_path, wire_scale=2.0)})()
    with pytest.raises(model.BenchError, match="no row"):
        model.read_clock_row(other, table, root)
    row = clock_row(root)
    del row["figures"]["aperture_ps"]
    table.write_text(json.dumps({"rows": {key: row}}))
    with pytest.raises(model.BenchError, match="aperture_ps"):
        model.read_clock_row(setup, table, root)
    row = clock_row(root)
    row["figures"]["phase_loss_ps"] = "nan"
    table.write_text(json.dumps({"rows": {key: row}}))
    with pytest.raises(model.BenchError, match="phase_loss_ps"):
        model.read_clock_row(setup, table, root)
    table.write_text("{rows")
    with pytest.raises(model.BenchError):
        model.read_clock_row(setup, table, root)
    with pytest.raises(model.BenchError):
        model.read_clock_row(setup, tmp_path / "none.json", root)


def test_clock_hash_needs_every_file(tmp_path):
    root = clock_tree(tmp_path)
    first = model.clock_hash(root)
    (root / "bench/model_jitter.sp").write_text("* other\n")
    assert model.clock_hash(root) != first
    (root / "channel/pdn.sp").unlink()
    with pytest.raises(model.BenchError, match="pdn.sp"):
        model.clock_hash(root)


def test_committed_clock_table_is_current():
    table = model.load_clock_table()
    assert table["rows"], "the clock table holds no rows"
    current = model.clock_hash()
    stale = [key for key, row in table["rows"].items() if row.get("hash") != current]
    assert not stale, f"stale rows (run make clock-table): {stale}"


def test_clock_row_written_and_read_back(tmp_path, monkeypatch):
    setup = type("S", (), {"header": clock_header(tmp_path), "rundir": tmp_path / "run-tt"})()
    table = tmp_path / "table.json"
    row = clock_row(model.ROOT)
    del row["hash"], row["run"]
    written = model.write_clock_row(setup, row, "python3 scripts/model.py --characterise tt", table)
    assert written["run"].startswith("run-tt") and written["hash"] == model.clock_hash()
    again = model.read_clock_row(setup, table)
    assert again["code"] == [2, 12] and again["figures"]["phase_duty_codes"] == [32, 30, 35]


# =============================================================================
# the logic bench's measured figures
# =============================================================================

def figures_tree(tmp_path):
    root = tmp_path / "tree"
    for name in ("cells/rx_dcd.sp", "bench/model_clock.sp", "bench/clock_table.json",
                 "channel/package.sp", "lane/rx_bit.sp"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"* {name}\n")
    return root


def test_source_hash_follows_every_source(tmp_path):
    root = figures_tree(tmp_path)
    first = case_figures.source_hash(root)
    assert case_figures.source_hash(root) == first
    (root / "bench/run.sp").write_text("* not a model deck\n")
    assert case_figures.source_hash(root) == first
    for name in ("cells/rx_dcd.sp", "bench/clock_table.json", "lane/rx_bit.sp"):
        (root / name).write_text("* changed\n")
        changed = case_figures.source_hash(root)
        assert changed != first
        first = changed
    (root / "cells/rx_new.sp").write_text("* new cell\n")
    assert case_figures.source_hash(root) != first


def test_source_hash_fails_on_an_empty_tree(tmp_path):
    with pytest.raises(case_figures.FiguresError, match="exists"):
        case_figures.source_hash(tmp_path)


def test_recorded_hash_read_missing_and_garbled(tmp_path):
    digest = "0123456789abcdef" * 4
    good = tmp_path / "good.fig"
    good.write_text("\n".join(case_figures.header("ss", "run-ss", digest) + ["corner ss", ""]))
    assert case_figures.recorded_hash(good) == digest
    bare = tmp_path / "bare.fig"
    bare.write_text("# Generated\ncorner ss\n" + case_figures.HASH_KEY + digest + "\n")
    with pytest.raises(case_figures.FiguresError, match="no source hash"):
        case_figures.recorded_hash(bare)
    garbled = tmp_path / "garbled.fig"
    garbled.write_text(case_figures.HASH_KEY + digest[:-1] + "g\ncorner ss\n")
    with pytest.raises(case_figures.FiguresError, match="garbled"):
        case_figures.recorded_hash(garbled)


@pytest.mark.parametrize("corner", case_figures.CORNERS)
def test_committed_measured_figures_are_current(corner):
    path = case_figures.case_path(corner)
    assert path.is_file(), f"{path.name} is missing (run make case-figures)"
    assert case_figures.recorded_hash(path) == case_figures.source_hash(), \
        f"{path.name} was measured on other sources (run make case-figures)"
    corners = [line.split()[1] for line in path.read_text().splitlines()
               if line.startswith("corner ")]
    assert corners == [corner]

# -----------------------------------------------------------------------------
# test_model.py   link model command line, eye mode, logic bench and plot
# -----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import logic_bench as lb      # noqa: E402
import plot_training as pt    # noqa: E402

MODEL = Path(os.environ.get("BEDEYE_MODEL", ROOT / "build" / "model" / "bedeye_model"))


def model(*args):
    assert MODEL.is_file(), f"no model binary at {MODEL}; run make -C model"
    return subprocess.run([str(MODEL), *map(str, args)], capture_output=True, text=True)


def figures(path, c0=200.0, h1=60.0, h2=20.0, extra=""):
    """A channel whose pulse is c0, h1, h2 over whole UIs, so every phase sees the same cursors."""
    victim = [c0 if t < 62.5 else h1 if t < 125 else h2 if t < 187.5 else 0.0
              for t in (i * 0.5 for i in range(501))]
    lines = [
        "corner tt", "gbps 16", "vdd_mv 700", "wire_scale 1", "pulse_dt_ps 0.5", "pulse_t0_ps 0",
        "pulse_victim_mv " + " ".join(f"{v:g}" for v in victim),
        "pulse_xtalk_a_mv 0 0", "pulse_xtalk_b_mv 0 0", "bus_zero_mv 0", "clock_delay_ps 30",
        "phase_error_ps 0 0 0 0", "dly_coarse_ps 0 20 40",
        "dly_fine_ps " + " ".join(str(i) for i in range(32)),
        "slicer_offset_mv " + " ".join(["0"] * 17),
        "trim_levels_mv 50 200 370", "trim_step_mv 3 3 3", "trim_span_mv -96 93",
        "clk_q_ps 30", "handoff_ps 40", "tap_mv " + " ".join(str(50 + 5 * k) for k in range(64)),
        "noise_mv_rms 0", "rj_ps_rms 0",
        "duty_ps_per_code 1", "duty_error_ps 0", "duty_detector_offset_ps 0",
    ]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def codes(path, taps, bit=3, duty="duty 32\n"):
    path.write_text(f"bit {bit}\ncoarse 0\nfine 0\n{duty}trim {' '.join(['32'] * 17)}\n"
                    f"tap {' '.join(map(str, taps))}\n")
    return path


def prbs_bits(path, count=400, extra=""):
    sys.path.insert(0, str(ROOT / "scripts"))
    import measure
    bits = measure.prbs7(count)
    path.write_text("victim " + " ".join(str(int(b)) for b in bits) + "\n" + extra)
    return path


def figure(result, name):
    for line in result.stdout.splitlines():
        if line.startswith(name + " = "):
            return float(line.split(" = ")[1])
    raise AssertionError(f"{name} not printed:\n{result.stdout}\n{result.stderr}")


# -----------------------------------------------------------------------------
# eye mode
# -----------------------------------------------------------------------------

def test_eye_at_ideal_thresholds(tmp_path):
    # thresholds 100, 120, 160, 180 mV are taps 10, 14, 22, 26; the eye is c0
    r = model("eye", "--figures", figures(tmp_path / "f.fig"), "--codes", codes(tmp_path / "c", [26, 22, 14, 10, 20]),
              "--bits", prbs_bits(tmp_path / "b"))
    assert r.returncode == 0, r.stderr
    assert figure(r, "eye_height_mv") == pytest.approx(200.0, abs=1e-6)


def test_eye_swapped_thresholds_and_cursor(tmp_path):
    # v10 and v01 crossed closes the eye by 2 (h1 - h2)
    r = model("eye", "--figures", figures(tmp_path / "f.fig"), "--codes", codes(tmp_path / "c", [26, 14, 22, 10, 20]),
              "--bits", prbs_bits(tmp_path / "b"))
    assert figure(r, "eye_height_mv") == pytest.approx(120.0, abs=1e-6)
    # half the cursor halves the eye
    r = model("eye", "--figures", figures(tmp_path / "g.fig", c0=100.0), "--codes",
              codes(tmp_path / "c", [26, 22, 14, 10, 20]), "--bits", prbs_bits(tmp_path / "b"))
    assert figure(r, "eye_height_mv") == pytest.approx(100.0, abs=1e-6)


def test_eye_neighbour_closes_by_its_coupling(tmp_path):
    extra = "pulse_xtalk_a_mv " + " ".join(["8"] * 125 + ["0"] * 376) + "\n"
    bits = prbs_bits(tmp_path / "b", extra="neighbour_a " + " ".join(["0", "1"] * 200) + "\n")
    r = model("eye", "--figures", figures(tmp_path / "f.fig", extra=extra), "--codes",
              codes(tmp_path / "c", [26, 22, 14, 10, 20]), "--bits", bits)
    assert figure(r, "eye_height_mv") == pytest.approx(192.0, abs=1e-6)


@pytest.mark.parametrize("bits_text", ["victim 0 1 2 1 0\n", "victim 1 1 1 1 1 1 1 1 1 1\n", "neighbour_a 0 1\n"])
def test_eye_bad_bits_fail(tmp_path, bits_text):
    (tmp_path / "b").write_text(bits_text)
    r = model("eye", "--figures", figures(tmp_path / "f.fig"), "--codes", codes(tmp_path / "c", [26, 22, 14, 10, 20]),
              "--bits", tmp_path / "b")
    assert r.returncode != 0
    assert "eye_height_mv" not in r.stdout


def test_eye_bad_codes_fail(tmp_path):
    r = model("eye", "--figures", figures(tmp_path / "f.fig"), "--codes", codes(tmp_path / "c", [26, 22, 14, 64, 20]),
              "--bits", prbs_bits(tmp_path / "b"))
    assert r.returncode != 0


@pytest.mark.parametrize("duty", ["", "duty 64\n", "duty 31.5\n"])
def test_eye_bad_duty_code_fails(tmp_path, duty):
    r = model("eye", "--figures", figures(tmp_path / "f.fig"), "--codes",
              codes(tmp_path / "c", [26, 22, 14, 10, 20], duty=duty), "--bits", prbs_bits(tmp_path / "b"))
    assert r.returncode == 3
    assert "duty" in r.stderr
    assert "eye_height_mv" not in r.stdout


def test_eye_follows_the_duty_code(tmp_path):
    # A 200 mV triangle 40 ps either side of its peak, sampled on its peak by p0 and p180: at 2 ps
    # a step, code 42 puts p90 and p270 20 ps late, where a one reaches 100 mV, and code 27 10 ps
    # early, where it reaches 150 mV. The triangle leaves no inter-symbol interference, and no
    # deterministic jitter is added.
    path = figures(tmp_path / "f.fig")
    triangle = " ".join(f"{max(0.0, 200 * (1 - abs(i * 0.5 - 62.5) / 40)):g}" for i in range(301))
    lines = []
    for line in path.read_text().splitlines():
        name = line.split()[0]
        lines.append({"pulse_victim_mv": "pulse_victim_mv " + triangle, "clock_delay_ps": "clock_delay_ps 62.5",
                      "duty_ps_per_code": "duty_ps_per_code 2"}.get(name, line))
    path.write_text("\n".join(lines) + "\ndj_ui_pp 0\n")
    heights = {}
    for code in (32, 42, 27):
        r = model("eye", "--figures", path, "--codes", codes(tmp_path / "c", [10] * 5, duty=f"duty {code}\n"),
                  "--bits", prbs_bits(tmp_path / "b"))
        heights[code] = figure(r, "eye_height_mv")
    assert heights[32] == pytest.approx(200.0, abs=0.5)
    assert heights[42] == pytest.approx(100.0, abs=0.5)
    assert heights[27] == pytest.approx(150.0, abs=0.5)


# -----------------------------------------------------------------------------
# train mode: threshold reference and timing margin
# -----------------------------------------------------------------------------

CASES = ROOT / "tests" / "cases" / "logic"


def test_threshold_reference_steady_after_reads():
    # Each register read starts the post-training record a few cycles later. With these
    # figures a single noisy search window read 7.09 mV after no read and 4.73 mV after one.
    def run(reads):
        args = [a for _ in range(reads) for a in ("--apb-read", "0x8")]
        return model("train", "--figures", CASES / "clamplow_tt.fig", "--seed", "1", "--no-margin", *args)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run, range(9)))
    for reads, r in enumerate(results):
        assert r.returncode == 0, r.stderr
        assert figure(r, "search_closed") == 0
        if reads:
            assert figure(r, "register_0x008") >= 0
    values = [figure(r, "threshold_error_mv") for r in results]
    assert values[0] > 0
    assert values == [values[0]] * len(values), values


def margins(result):
    per_bit = {}
    for line in result.stderr.splitlines():
        match = re.match(r"^bit\s+(\d+) margin (\S+) UI$", line)
        if match:
            per_bit[int(match.group(1))] = float(match.group(2))
    assert sorted(per_bit) == list(range(16)), result.stderr
    return per_bit


# figures that only the timing margin reads
MARGIN = {"phase_sigma_p0_ps": 1.0, "phase_sigma_p90_ps": 1.0, "phase_sigma_p180_ps": 1.0,
          "phase_sigma_p270_ps": 1.0, "phase_loss_ps": 3.0, "offset_residual_p0_mv": 0.0,
          "offset_residual_p90_mv": 0.0, "offset_residual_p180_mv": 0.0, "offset_residual_p270_mv": 0.0,
          "aperture_ps": 2.0, "clock_jitter_ps_rms": 0.4, "phase_lost_seeds": 0}


def margin_figures(path, **changes):
    values = {**MARGIN, **changes}
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items() if value is not None))
    return path


@pytest.mark.parametrize("late, early", [(3, 12), (12, 3)])
def test_timing_margin_is_the_worst_bit(tmp_path, late, early):
    # The bit sampled 6 ps late must set the margin, whichever of the two it is.
    skew = [0.0] * 16
    skew[late], skew[early] = 6.0, 2.0
    overlay = tmp_path / "skew.fig"
    overlay.write_text("leaf_skew_ps " + " ".join(f"{v:g}" for v in skew) + "\n")
    r = model("train", "--figures", CASES / "datasheet_tt.fig", "--figures", margin_figures(tmp_path / "m.fig"),
              "--figures", overlay, "--seed", "1", "--verbose")
    assert r.returncode == 0, r.stderr
    per_bit = margins(r)
    assert figure(r, "timing_margin_bit") == late
    assert figure(r, "timing_margin_ui") == pytest.approx(per_bit[late], abs=1e-6)
    others = [v for b, v in per_bit.items() if b != late]
    assert per_bit[late] < min(others) - 0.01


@pytest.mark.parametrize("wide, narrow", [("90", "270"), ("270", "90")])
def test_timing_margin_is_the_worst_phase(tmp_path, wide, narrow):
    # The phase of largest sigma takes the whole 9 ps loss and the others a third of it, so
    # it sets the margin whichever it is, and every term is printed.
    overlay = margin_figures(tmp_path / "m.fig", phase_loss_ps=9.0, **{f"phase_sigma_p{wide}_ps": 3.0})
    r = model("train", "--figures", CASES / "datasheet_tt.fig", "--figures", overlay, "--seed", "1")
    assert r.returncode == 0, r.stderr
    assert figure(r, "timing_margin_phase") == int(wide)
    assert figure(r, "timing_margin_mismatch_ps") == pytest.approx(9.0)
    assert figure(r, "timing_margin_aperture_ps") == pytest.approx(1.0)
    assert figure(r, "timing_margin_clock_jitter_ps") == pytest.approx(3 * 0.4, abs=1e-6)
    room = min(figure(r, "timing_margin_left_ps"), figure(r, "timing_margin_right_ps"))
    taken = sum(figure(r, f"timing_margin_{name}_ps") for name in ("mismatch", "skew", "aperture", "clock_jitter"))
    assert figure(r, "timing_margin_ui") * 62.5 == pytest.approx(room - taken, abs=1e-3)
    centre = (figure(r, "timing_margin_left_ps") - figure(r, "timing_margin_right_ps")) / 2
    assert figure(r, "timing_margin_centre_ps") == pytest.approx(centre, abs=1e-3)


def test_timing_margin_phase_offset_moves_its_threshold(tmp_path):
    # 40 mV of residual offset on phase 180 alone narrows that phase's eye below the others'.
    base = model("train", "--figures", CASES / "datasheet_tt.fig", "--figures", margin_figures(tmp_path / "a.fig"),
                 "--seed", "1")
    moved = model("train", "--figures", CASES / "datasheet_tt.fig", "--figures",
                  margin_figures(tmp_path / "b.fig", offset_residual_p180_mv=40.0), "--seed", "1")
    assert base.returncode == 0 and moved.returncode == 0, base.stderr + moved.stderr
    assert figure(moved, "timing_margin_phase") == 180
    assert figure(moved, "timing_margin_offset_mv") == pytest.approx(40.0)
    assert figure(moved, "timing_margin_ui") < figure(base, "timing_margin_ui") - 0.01


@pytest.mark.parametrize("name", sorted(MARGIN))
def test_timing_margin_needs_its_figures(tmp_path, name):
    r = model("train", "--figures", CASES / "datasheet_tt.fig", "--figures",
              margin_figures(tmp_path / "m.fig", **{name: None}), "--seed", "1")
    assert r.returncode != 0
    assert f"{name} is missing" in r.stderr
    assert "timing_margin_ui" not in r.stdout


def test_timing_margin_closed_by_a_lost_seed(tmp_path):
    # One seeded copy that passes no clock closes the margin over dies; the
    # survivors' margin is still printed, equal to the margin without a loss.
    base = model("train", "--figures", CASES / "datasheet_tt.fig", "--figures", margin_figures(tmp_path / "a.fig"),
                 "--seed", "1")
    lost = model("train", "--figures", CASES / "datasheet_tt.fig", "--figures",
                 margin_figures(tmp_path / "b.fig", phase_lost_seeds=1), "--seed", "1")
    assert base.returncode == 0 and lost.returncode == 0, base.stderr + lost.stderr
    assert figure(base, "timing_margin_ui") > 0.05
    assert figure(base, "timing_margin_survivors_ui") == figure(base, "timing_margin_ui")
    assert figure(lost, "timing_margin_ui") == -0.5
    assert figure(lost, "timing_margin_survivors_ui") == figure(base, "timing_margin_ui")
    assert figure(lost, "timing_margin_lost_seeds") == 1
    for bad in (-1, 1.5):
        r = model("train", "--figures", CASES / "datasheet_tt.fig", "--figures",
                  margin_figures(tmp_path / "c.fig", phase_lost_seeds=bad), "--seed", "1")
        assert r.returncode != 0 and "timing_margin_ui" not in r.stdout


def test_timing_margin_garbled_figure_fails(tmp_path):
    r = model("train", "--figures", CASES / "datasheet_tt.fig", "--figures",
              margin_figures(tmp_path / "m.fig", clock_jitter_ps_rms="fast"), "--seed", "1")
    assert r.returncode != 0
    assert "not a number" in r.stderr
    r = model("train", "--figures", CASES / "datasheet_tt.fig", "--figures",
              margin_figures(tmp_path / "m.fig", aperture_ps=-2.0), "--seed", "1")
    assert r.returncode != 0
    assert "timing_margin_ui" not in r.stdout


def test_training_runs_without_the_margin_figures():
    r = model("train", "--figures", CASES / "datasheet_tt.fig", "--seed", "1", "--no-search", "--no-margin")
    assert r.returncode == 0, r.stderr


# -----------------------------------------------------------------------------
# figures files
# -----------------------------------------------------------------------------

def test_missing_figures_file_fails(tmp_path):
    r = model("train", "--figures", tmp_path / "none.fig")
    assert r.returncode != 0
    assert "cannot be read" in r.stderr
    assert "training_us" not in r.stdout


def test_missing_figure_fails(tmp_path):
    path = figures(tmp_path / "f.fig")
    path.write_text("\n".join(l for l in path.read_text().splitlines() if not l.startswith("handoff_ps")) + "\n")
    r = model("train", "--figures", path)
    assert r.returncode != 0
    assert "handoff_ps is missing" in r.stderr


@pytest.mark.parametrize("name", ["duty_ps_per_code", "duty_error_ps", "duty_detector_offset_ps"])
def test_missing_duty_figure_fails(tmp_path, name):
    path = figures(tmp_path / "f.fig")
    path.write_text("\n".join(l for l in path.read_text().splitlines() if not l.startswith(name + " ")) + "\n")
    r = model("train", "--figures", path)
    assert r.returncode == 3
    assert f"{name} is missing" in r.stderr
    assert "training_us" not in r.stdout


def test_delay_table_written_from_figures(tmp_path):
    # Coarse codes 20 ps apart: 40 half codes of coarse code 0's 1 ps law, 20 of coarse code 1's 2 ps
    # law. The half-width is 0.375 UI, 23.4 ps, in 1 ps codes.
    extra = "dly_fine_c1_ps " + " ".join(str(2 * i) for i in range(32)) + "\n"
    r = model("train", "--figures", figures(tmp_path / "f.fig", extra=extra), "--max-us", "0.5", "--no-search",
              "--no-margin")
    assert r.returncode == 0, r.stderr
    assert figure(r, "coarse_max_set") == 2
    assert figure(r, "coarse_step_set.0") == 40
    assert figure(r, "coarse_step_set.1") == 20
    assert figure(r, "half_width_set") == 23


def test_garbled_figure_fails(tmp_path):
    r = model("train", "--figures", figures(tmp_path / "f.fig", extra="noise_mv_rms one\n"))
    assert r.returncode != 0
    assert "not a number" in r.stderr


def test_short_list_fails(tmp_path):
    r = model("train", "--figures", figures(tmp_path / "f.fig", extra="dly_fine_ps 0 1 2\n"))
    assert r.returncode != 0
    assert "dly_fine_ps" in r.stderr


def test_unknown_mode_and_option_fail(tmp_path):
    assert model("fly", "--figures", figures(tmp_path / "f.fig")).returncode != 0
    assert model("train", "--figures", figures(tmp_path / "f.fig"), "--fast").returncode != 0


# -----------------------------------------------------------------------------
# logic bench
# -----------------------------------------------------------------------------

def write_case(folder, text, name="c"):
    (folder / "base.fig").write_text("corner tt\n")
    path = folder / f"{name}.case"
    path.write_text(text)
    return path


def test_case_reading(tmp_path):
    case = lb.read_case(write_case(tmp_path, "figures nothere.fig base.fig\nset noise_mv_rms 2\n"
                                             "apb_write 0x14 0x2010e\napb_write_at 20 0x4 0x3fd\n"
                                             "calibration_failure yes\nexpect a <= 5\n"))
    assert case["figures"] == tmp_path / "base.fig"
    assert case["apb"] == [(0x14, 0x2010E)]
    assert case["apb_at"] == [(20.0, 0x4, 0x3FD)]
    assert case["calibration_failure"]
    assert case["expect"] == [(("a", "<=", 5.0),)]
    either = lb.read_case(write_case(tmp_path, "figures base.fig\nexpect_either a <= 0.05 b == 1\n"))
    assert either["expect"] == [(("a", "<=", 0.05), ("b", "==", 1.0))]
    for text in ("expect a <= 5\n", "figures base.fig\n", "figures base.fig\nexpect a =< 5\n",
                 "figures base.fig\nexpect_either a <= 5\n", "figures base.fig\nexpect_either a <= 5 b =< 1\n",
                 "figures base.fig\nexpect a <= 5\nwhatever 1\n",
                 "figures base.fig\nexpect a <= 5\napb_write_at 20 0x4\n"):
        with pytest.raises(lb.CaseError):
            lb.read_case(write_case(tmp_path, text))


def test_judge_both_orders_and_missing():
    case = {"expect": [(("x", "<=", 5.0),), (("y", ">=", 1.0),)]}
    assert lb.judge(case, {"x": 4.9, "y": 1.0}, 0) == []
    assert len(lb.judge(case, {"x": 5.1, "y": 1.0}, 0)) == 1
    assert len(lb.judge(case, {"x": 1.0, "y": 0.0}, 0)) == 1
    assert len(lb.judge(case, {"y": 2.0}, 0)) == 1
    assert len(lb.judge(case, {"x": 1.0, "y": 2.0}, 3)) == 1


def test_judge_either_of_two():
    case = {"expect": [(("x", "<=", 0.05), ("flag", "==", 1.0))]}
    assert lb.judge(case, {"x": 0.04, "flag": 0.0}, 0) == []
    assert lb.judge(case, {"x": 0.2, "flag": 1.0}, 0) == []
    assert lb.judge(case, {"x": 0.04}, 0) == []
    misses = lb.judge(case, {"x": 0.2, "flag": 0.0}, 0)
    assert misses == ["x is 0.2, wants <= 0.05 or flag is 0, wants == 1"]
    assert len(lb.judge(case, {}, 0)) == 1


def test_judge_crash_is_one_miss_without_expectations():
    # figures printed before a crash are not judged, so no unmet-expectation text appears
    case = {"expect": [(("x", "<=", 5.0),), (("y", ">=", 1.0),)]}
    assert lb.judge(case, {"x": 9.0, "y": 0.0}, 4) == ["model exited with 4"]
    assert lb.judge(case, {}, 3) == ["model exited with 3"]


def test_listed_miss_counted_apart():
    plain = {"name": "a", "listed": "", "calibration_failure": False}
    known = {"name": "b", "listed": "known miss", "calibration_failure": False}
    ran = {"cpu_s": 1.0}
    _, failures, listed, _ = lb.tally([(plain, ["x is 6, wants <= 5"], ran), (known, ["x is 6, wants <= 5"], ran)])
    assert (failures, listed) == (1, 1)
    _, failures, listed, _ = lb.tally([(known, ["model exited with 4"], {}), (plain, [], ran)])
    assert (failures, listed) == (1, 0)
    _, failures, listed, _ = lb.tally([(known, [], ran)])
    assert (failures, listed) == (0, 0)


def test_seeds_read_as_a_range(tmp_path):
    case = lb.read_case(write_case(tmp_path, "figures base.fig\nseeds 3 6\nexpect a <= 5\n"))
    assert case["seeds"] == [3, 4, 5, 6] and case["seeded"]
    plain = lb.read_case(write_case(tmp_path, "figures base.fig\nexpect a <= 5\n"))
    assert plain["seeds"] == [1] and not plain["seeded"]
    for text in ("seeds 3\n", "seeds 6 3\n", "seeds 0 3\n", "seeds 1 x\n", "seeds -1 3\n"):
        with pytest.raises(lb.CaseError):
            lb.read_case(write_case(tmp_path, "figures base.fig\nexpect a <= 5\n" + text))


def test_seeded_case_takes_the_worst_run():
    case = {"name": "s", "seeded": True, "listed": "", "calibration_failure": False,
            "expect": [(("threshold_error_mv", "<=", 5.0),)]}
    low, high = {"threshold_error_mv": 4.7, "cpu_s": 1.0}, {"threshold_error_mv": 7.1, "cpu_s": 2.0}
    for runs in ([(1, low, 0), (2, high, 0)], [(1, high, 0), (2, low, 0)]):
        _, misses, figures = lb.gather(case, runs)
        assert figures == {"threshold_error_mv": 7.1, "cpu_s": 3.0}
        assert len(misses) == 1 and misses[0].startswith(f"seed {runs[[r[1] for r in runs].index(high)][0]}: ")
    other = {"name": "t", "seeded": True, "listed": "", "calibration_failure": False, "expect": case["expect"]}
    results = [lb.gather(case, [(1, low, 0)]), lb.gather(other, [(1, high, 0)])]
    assert lb.worst_threshold(results) == 7.1
    assert lb.worst_threshold(results[::-1]) == 7.1
    # an unseeded case does not count, and no seeded case gives no figure
    plain = dict(case, seeded=False)
    assert lb.worst_threshold([lb.gather(plain, [(1, high, 0)]), results[0]]) == 4.7
    assert lb.worst_threshold([lb.gather(plain, [(1, high, 0)])]) is None


def test_seeded_case_with_a_silent_or_crashed_run_has_no_worst():
    case = {"name": "s", "seeded": True, "listed": "", "calibration_failure": False,
            "expect": [(("threshold_error_mv", "<=", 5.0),)]}
    good = {"threshold_error_mv": 4.7, "cpu_s": 1.0}
    for bad, code in (({"cpu_s": 1.0}, 0), ({"threshold_error_mv": 1.0, "cpu_s": 1.0}, 3)):
        result = lb.gather(case, [(1, good, 0), (2, bad, code)])
        assert "threshold_error_mv" not in result[2]
        assert lb.worst_threshold([result]) is None
        assert any(m.startswith("seed 2: ") for m in result[1])
    crashed = lb.gather(case, [(1, good, 0), (2, {"threshold_error_mv": 1.0, "cpu_s": 1.0}, 3)])
    _, failures, listed, _ = lb.tally([crashed])
    assert (failures, listed) == (1, 0)
    listed_crash = lb.gather(dict(case, listed="known"), [(1, good, 0), (2, {}, 3)])
    _, failures, listed, _ = lb.tally([listed_crash])
    assert (failures, listed) == (1, 0)


def test_output_parsing():
    out = lb.parse_output("a = 1.5\nnoise\nb = nan\nc = x\nbit 0 s11 = 3\n")
    assert out["a"] == 1.5 and "c" not in out


def test_bench_without_model_fails(tmp_path):
    assert lb.main(["--model", str(tmp_path / "none"), "--work", str(tmp_path / "w")]) == 1


def test_bench_without_cases_fails(tmp_path):
    assert lb.main(["--model", sys.executable, "--work", str(tmp_path / "w"), "--cases", str(tmp_path)]) == 1


# -----------------------------------------------------------------------------
# training plot
# -----------------------------------------------------------------------------

def test_plot_writes_png(tmp_path):
    trace = tmp_path / "t.csv"
    trace.write_text(",".join(pt.COLUMNS) + "\n0,1,0,16,180,160,120,100,150\n1,2,1,17,181,161,121,101,200\n")
    out = tmp_path / "t.png"
    assert pt.main([str(trace), str(out)]) == 0
    assert out.stat().st_size > 1000


@pytest.mark.parametrize("text", ["time_us,step\n0,1\n1,2\n", ",".join(pt.COLUMNS) + "\n0,1,0,16,a,1,1,1,1\n1,1,1,1,1,1,1,1,1\n"])
def test_plot_bad_trace_fails(tmp_path, text):
    trace = tmp_path / "t.csv"
    trace.write_text(text)
    assert pt.main([str(trace), str(tmp_path / "t.png")]) == 1
    assert pt.main([str(tmp_path / "none.csv"), str(tmp_path / "t.png")]) == 1


# -----------------------------------------------------------------------------
# wrapper of the Verilated logic
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def stub_model(tmp_path_factory):
    build = tmp_path_factory.mktemp("stub")
    proc = subprocess.run(["make", "-s", "-C", str(ROOT / "model"), f"BUILD={build}",
                           f"RTL={ROOT / 'tests' / 'cases' / 'logic' / 'stub'}"],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return build / "bedeye_model"


def test_wrapper_reads_the_chosen_bits_codes(stub_model, tmp_path):
    out = tmp_path / "codes"
    r = subprocess.run([str(stub_model), "train", "--figures", ROOT / "tests/cases/logic/datasheet_tt.fig",
                        "--codes-bit", "5", "--codes-out", out, "--no-search", "--no-delay-config"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    codes = {line.split()[0]: [int(v) for v in line.split()[1:]]
             for line in out.read_text().splitlines() if line and not line.startswith("#")}
    assert codes["bit"] == [5]
    assert codes["coarse"] == [2] and codes["fine"] == [9]
    assert codes["duty"] == [20]
    assert codes["trim"] == [(5 * 17 + k) % 64 for k in range(17)]
    assert codes["tap"] == [(5 * 5 + l + 7) % 64 for l in range(5)]
    assert figure(r, "delay_decode_errors") == 0
    # done after 1024 cycles of the 2 GHz clock, counted from reset release
    assert figure(r, "training_us") == pytest.approx(0.5125, abs=0.002)


def test_timed_write_lands_during_training(stub_model):
    # the stub holds one register at every address and finishes after 0.51 us
    base = [str(stub_model), "train", "--figures", ROOT / "tests/cases/logic/datasheet_tt.fig", "--no-search",
            "--no-delay-config", "--apb-read", "0x4"]
    r = subprocess.run(base + ["--apb-write-at", "0.2:0x4=0x5a"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert figure(r, "register_0x004") == 0x5A
    late = subprocess.run(base + ["--apb-write-at", "5:0x4=0x5a"], capture_output=True, text=True)
    assert late.returncode != 0 and "before the write" in late.stderr
    for bad in ("0.2:0x4", "0x4=0x5a", "a:0x4=1"):
        assert subprocess.run(base + ["--apb-write-at", bad], capture_output=True, text=True).returncode == 2


def test_wrapper_reads_another_bit(stub_model, tmp_path):
    out = tmp_path / "codes"
    subprocess.run([str(stub_model), "train", "--figures", ROOT / "tests/cases/logic/datasheet_tt.fig",
                    "--codes-bit", "12", "--codes-out", out, "--no-search", "--no-delay-config"],
                   capture_output=True, text=True, check=True)
    assert f"tap     {' '.join(str((12 * 5 + l + 7) % 64) for l in range(5))}" in out.read_text()

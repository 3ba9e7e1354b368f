# -----------------------------------------------------------------------------
# test_logic_benches.py   Checks of the reset bench and the cell count
# -----------------------------------------------------------------------------
import importlib.util
import pathlib
import re
import subprocess

import pytest

RTL = pathlib.Path(__file__).resolve().parents[2] / "rtl"

spec = importlib.util.spec_from_file_location("cell_count", RTL / "tb" / "cell_count.py")
cell_count = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cell_count)

# ---- cell count

STAT = """
=== bedeye_lane ===
       40 5.0E+01 cells
       12 4.5E+00   DFFASRHQNx1_ASAP7_75t_R
       28 2.1E+00   NAND2xp33_ASAP7_75t_R

=== bedeye_logic ===
    45314 5.98E+03 cells
     7843 2.97E+03   DFFASRHQNx1_ASAP7_75t_R
       21 3.10E+00   DFFHQNx1_ASAP7_75t_R
    37450 2.90E+03   NAND2xp33_ASAP7_75t_R
"""


def test_cell_count_takes_the_last_module():
    assert cell_count.count(STAT) == (45314, 7864)


def test_cell_count_without_area_column():
    text = "   300 cells\n   100   DFFHQNx1_ASAP7_75t_R\n   200   INVx1_ASAP7_75t_R\n"
    assert cell_count.count(text) == (300, 100)


@pytest.mark.parametrize("text", ["", "no statistics here\n", "   300 cells\n   300   INVx1_ASAP7_75t_R\n"])
def test_cell_count_rejects_a_garbled_report(text):
    with pytest.raises(ValueError):
        cell_count.count(text)


def test_cell_count_fails_on_a_missing_file(tmp_path):
    result = subprocess.run(["python3", str(RTL / "tb" / "cell_count.py"), str(tmp_path / "missing.stat")],
                            capture_output=True, text=True)
    assert result.returncode != 0


# ---- reset bench

def run_reset(build, defines=""):
    result = subprocess.run(["make", "-s", "-C", str(RTL), "reset", f"BUILD={build}", f"RESET_DEFINES={defines}"],
                            capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: int(value) for name, value in figures.items()}


@pytest.mark.parametrize("planted", [1, 3])
def test_reset_bench_counts_planted_unknowns(tmp_path, planted):
    status, figures = run_reset(tmp_path, f"-DPLANT_UNKNOWN={planted}")
    assert status == 0
    assert figures["unknown_outputs"] == planted
    assert figures["outputs_checked"] > 64


def test_reset_bench_fails_without_its_sources(tmp_path):
    status, figures = run_reset(tmp_path, "-DPLANT_UNKNOWN=1 -y /nonexistent missing_file.sv")
    assert status != 0
    assert "unknown_outputs" not in figures

# -----------------------------------------------------------------------------
# test_bathtub.py   bathtub file reader of the model plots
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import plot_bathtub as pb  # noqa: E402


def test_reads_points_and_note(tmp_path):
    path = tmp_path / "b.csv"
    path.write_text("time_ps,ber\n-10,0.5\n0,1e-20\n10,0.25\n# bit 3, edges -5 and 6 ps\n")
    times, bers, note = pb.read_bathtub(path)
    assert times == [-10.0, 0.0, 10.0]
    assert bers == [0.5, 1e-20, 0.25]
    assert note.startswith("bit 3")


@pytest.mark.parametrize("body", ["time_ps,ber\n0,abc\n1,0.1\n", "time_ps,ber\n0,1.5\n1,0.1\n",
                                  "time_ps,ber\n0\n1,0.1\n", "time_ps,ber\n0,0.1\n"])
def test_garbled_or_short_fails(tmp_path, body):
    path = tmp_path / "b.csv"
    path.write_text(body)
    with pytest.raises(pb.BathtubError):
        pb.read_bathtub(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(pb.BathtubError):
        pb.read_bathtub(tmp_path / "none.csv")

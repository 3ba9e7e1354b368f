# -----------------------------------------------------------------------------
# test_dly_bench.py   rx_dly bench on a line of known delay
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import spicerun as sr  # noqa: E402

# delay of the known line at code (0, 0), over it at fine 0 of each coarse code,
# of each fine bit at coarse 0, and the growth of the fine delays per coarse code
BASE_PS = 610.0
COARSE_PS = (0.0, 40.0, 82.0, 127.0)
FINE_BIT_PS = (1.4, 3.0, 6.0, 12.0, 24.3)
FINE_GROWTH = 0.04


def known_line(coarse_ps=COARSE_PS, fine_bit_ps=FINE_BIT_PS, flat=False):
    """rx_dly whose taps d4, d8 ... d40 and ck8 are the bench's clock source
    delayed by the code's delay plus BASE_PS, split in eleven equal hops; the
    bench's own buffer takes its delay off every code alike. flat gives the
    taps no edges."""
    coarse = " + ".join(f"{ps}*{a}*{b}" for ps, a, b in zip(
        coarse_ps, ("(1-b5)", "b5", "(1-b5)", "b5"), ("(1-b6)", "(1-b6)", "b6", "b6")))
    fine = " + ".join(f"{ps}*b{k}" for k, ps in enumerate(fine_bit_ps))
    delay = f"({BASE_PS} + {coarse} + ({fine})*(1 + {FINE_GROWTH}*(b5 + 2*b6)))*1e-12"
    high = "0" if flat else "{vdd}"
    taps = [f"d{k}" for k in range(4, 41, 4)] + ["ck8"]
    lines = [".subckt rx_dly ckb fine0 fine1 fine2 fine3 fine4 coarse0 coarse1 upd ck8 ck8b vdd vss"]
    lines += [f"V{tap} {tap} vss pulse(0 {high} {{50p + {delay}*{k}/11}} {{edge}} {{edge}} "
              "{half-edge} {2*half})" for k, tap in enumerate(taps, 1)]
    # the chain's other nodes, which the bench presets for the operating point
    lines += [f"R{node} {node} vss 1k" for node in
              [f"d{k}" for k in range(1, 41) if k % 4] + ["ea", "eb"]]
    return "\n".join(lines + ["Rck8b ck8b vss 1k", ".ends rx_dly", ""])


def run_bench(tmp_path, cells):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    sr.write_header(header, "tt")
    netlist.write_text(cells)
    return sr.run_deck(ROOT / "bench" / "rx_dly.sp", tmp_path / "run", header, netlist)


def expected(coarse_ps=COARSE_PS, fine_bit_ps=FINE_BIT_PS):
    delays = [sum(ps for k, ps in enumerate(fine_bit_ps) if code >> k & 1) for code in range(32)]
    steps = [b - a for a, b in zip(delays, delays[1:])]
    full = delays[31]
    fine_range = [full * (1 + FINE_GROWTH * c) for c in range(4)]
    return {
        "step_min_ps": min(steps), "step_max_ps": max(steps), "step_mean_ps": full / 31,
        "fine_range_ps": fine_range[0], "coarse1_ps": coarse_ps[1] - coarse_ps[0],
        "coarse2_ps": coarse_ps[2] - coarse_ps[1], "coarse3_ps": coarse_ps[3] - coarse_ps[2],
        "fine_range_c1_ps": fine_range[1], "fine_range_c2_ps": fine_range[2],
        "fine_range_c3_ps": fine_range[3], "range_ps": coarse_ps[3] + fine_range[3],
        "delay_code0_ps": BASE_PS, "delay_fine16_ps": BASE_PS + fine_bit_ps[4],
        "delay_max_ps": BASE_PS + coarse_ps[3] + fine_range[3]}


# the bench's two-inverter clock buffer, which the known line does not follow
BUFFER_PS = (5.0, 30.0)
ABSOLUTE = ("delay_code0_ps", "delay_fine16_ps", "delay_max_ps")


def test_known_line(tmp_path):
    figures = run_bench(tmp_path, known_line())
    for name, value in expected().items():
        if name in ABSOLUTE:
            assert value - BUFFER_PS[1] < figures[name] < value - BUFFER_PS[0], name
        else:
            assert figures[name] == pytest.approx(value, abs=0.05), name
    buffer = [expected()[name] - figures[name] for name in ABSOLUTE]
    assert max(buffer) - min(buffer) < 0.05
    assert figures["monotonic"] == 1
    assert figures["coarse_inside_fine"] == 1


@pytest.mark.parametrize("coarse_ps", [(0.0, 50.0, 82.0, 127.0), (0.0, 40.0, 90.0, 127.0),
                                       (0.0, 40.0, 82.0, 133.0)])
def test_coarse_step_past_the_fine_range(tmp_path, coarse_ps):
    figures = run_bench(tmp_path, known_line(coarse_ps))
    for name in ("coarse1_ps", "coarse2_ps", "coarse3_ps"):
        assert figures[name] == pytest.approx(expected(coarse_ps)[name], abs=0.05), name
    assert figures["monotonic"] == 1
    assert figures["coarse_inside_fine"] == 0


def test_fine_step_backwards(tmp_path):
    fine_bit_ps = FINE_BIT_PS[:4] + (22.0,)
    figures = run_bench(tmp_path, known_line(fine_bit_ps=fine_bit_ps))
    for name in ("step_min_ps", "step_max_ps", "step_mean_ps"):
        assert figures[name] == pytest.approx(expected(fine_bit_ps=fine_bit_ps)[name], abs=0.05), name
    assert figures["step_min_ps"] == pytest.approx(-0.4, abs=0.05)
    assert figures["monotonic"] == 0


def test_line_without_edges_fails(tmp_path):
    with pytest.raises(sr.SimError):
        run_bench(tmp_path, known_line(flat=True))

#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# response.py   package S21 and pulse response runs and helpers
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import spicerun  # noqa: E402

AC_STEP  = 0.125e9
AC_STOP  = 50e9
EDGE     = 1e-12
START    = 100e-12
TRAN_END = 2e-9


# ---- Data files --------------------------------------------------------------
def read_wrdata(path):
    """ngspice wrdata file (wr_singlescale, wr_vecnames) as scale and vectors.

    A name that appears twice is a complex vector (real then imaginary).
    """
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    names = lines[0]
    try:
        rows = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as err:
        raise ValueError(f"{path}: bad number ({err})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} columns")
    if not np.isfinite(rows).all():
        raise ValueError(f"{path}: non-finite value")

    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            vectors[name] = rows[:, column]
            column += 1
    return rows[:, 0], vectors


# ---- Spectra -----------------------------------------------------------------
def pulse_spectrum(freq, amplitude, width, edge=EDGE, start=START):
    """Spectrum of a trapezoid pulse, width taken at its 50 % points."""
    freq = np.asarray(freq, float)
    centre = start + edge / 2 + width / 2
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-2j * np.pi * freq * centre))


def pulse_from_transfer(freq, transfer, amplitude, width, edge=EDGE, start=START,
                        resolution=0.5e-12):
    """Time response of a transfer function to a trapezoid pulse.

    freq must be the linear grid df, 2 df, ... N df. The DC point is taken
    from the first point's magnitude, which is close for a package whose
    loss is flat below df.
    """
    freq = np.asarray(freq, float)
    transfer = np.asarray(transfer, complex)
    if freq.ndim != 1 or len(freq) < 8 or len(freq) != len(transfer):
        raise ValueError("freq and transfer must be matching 1-D arrays")
    step = freq[0]
    if step <= 0 or not np.allclose(freq, step * np.arange(1, len(freq) + 1), rtol=1e-6):
        raise ValueError("freq must be the grid df, 2 df, ... N df")

    grid = np.concatenate(([0.0], freq))
    values = np.concatenate(([abs(transfer[0])], transfer))
    spectrum = values * pulse_spectrum(grid, amplitude, width, edge, start)
    # zero padding above the last point only refines the time grid
    samples = max(2 * len(freq), int(2 ** np.ceil(np.log2(1 / (step * resolution)))))
    voltage = np.fft.irfft(spectrum, samples) * samples * step
    time = np.arange(samples) / (samples * step)
    return time, voltage


def loss_db(freq, s21, at):
    return float(-np.interp(at, freq, 20 * np.log10(np.abs(s21))))


def cursors(time, voltage, ui):
    """Peak and the samples one UI before and one and two UI after it."""
    peak = int(np.argmax(voltage))
    t_peak = time[peak]
    pick = [np.interp(t_peak + k * ui, time, voltage) for k in (-1, 1, 2)]
    return dict(c0=float(voltage[peak]), pre1=pick[0], h1=pick[1], h2=pick[2],
                t_peak=float(t_peak))


# ---- Runs --------------------------------------------------------------------
DECK = """\
channel response run
.include {header}
{includes}
Vsrc   src  0  pulse(0 {{vdd}} {start} {edge} {edge} {{1n/gbps-{edge}}} 10n) ac 1
Rsrc   src  txv  50
Rtxa   txa  0    50
Rtxb   txb  0    50
Xpackage txv txa txb rxv rxa rxb package
Rrxv   rxv  0    50
Rrxa   rxa  0    50
Rrxb   rxb  0    50
.control
set wr_singlescale
set wr_vecnames
ac lin {points} {step} {stop}
wrdata {rundir}/ac.txt v(rxv) v(rxa) v(txa)
tran 0.5p {end}
wrdata {rundir}/tran.txt v(rxv) v(rxa) v(rxb) v(txv) v(txa)
.endc
.end
"""


def run_channel(rundir, corner="tt", overrides=None):
    """Runs the package at a corner; returns the AC and pulse data."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    header = rundir / "header.spice"
    values = spicerun.write_header(header, corner, overrides)
    includes = "\n".join(f".include {p}" for p in sorted((ROOT / "channel").glob("*.sp")))
    deck = rundir / "response.sp"
    deck.write_text(DECK.format(
        header=header, includes=includes, start=f"{START * 1e12:g}p",
        edge=f"{EDGE * 1e12:g}p", points=round(AC_STOP / AC_STEP), step=AC_STEP,
        stop=AC_STOP, end=f"{TRAN_END * 1e9:g}n", rundir=rundir))
    _, cpu = spicerun.ngspice(deck, rundir)

    freq, ac = read_wrdata(rundir / "ac.txt")
    time, tran = read_wrdata(rundir / "tran.txt")
    return dict(values=values, cpu=cpu, freq=freq, time=time,
                s21=2 * ac["v(rxv)"], fext=2 * ac["v(rxa)"], next=2 * ac["v(txa)"],
                transfer=ac["v(rxv)"], rxv=tran["v(rxv)"], rxa=tran["v(rxa)"],
                rxb=tran["v(rxb)"], txv=tran["v(txv)"], txa=tran["v(txa)"])

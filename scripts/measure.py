# -----------------------------------------------------------------------------
# measure.py   lane measurements from transient waveforms
# -----------------------------------------------------------------------------
"""PRBS7, raw-file reading, edge times, bit recovery, eye height and energy."""

import struct
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# -----------------------------------------------------------------------------
# PRBS7
# -----------------------------------------------------------------------------

def prbs7(count, seed=0x7F):
    """x^7 + x^6 + 1, Fibonacci form, first bit is the register's top bit."""
    if not 0 < seed < 128:
        raise MeasureError("PRBS7 seed must be 1 to 127")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[n] = (state >> 6) & 1
        state = ((state << 1) | new) & 0x7F
    return bits


# -----------------------------------------------------------------------------
# ngspice raw files
# -----------------------------------------------------------------------------

def read_raw(path):
    """Binary or ASCII ngspice raw file of one real transient plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    data = path.read_bytes()
    names, npoints, nvars, body, binary = [], None, None, None, True
    offset = 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise MeasureError(f"{path}: header ends early")
        line = data[offset:end].decode("latin-1").strip()
        offset = end + 1
        key = line.split(":", 1)[0].lower()
        if key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npoints = int(line.split(":", 1)[1])
        elif key == "flags" and "complex" in line.lower():
            raise MeasureError(f"{path}: complex data is not a transient")
        elif key == "variables":
            if nvars is None:
                raise MeasureError(f"{path}: variables before their count")
            for _ in range(nvars):
                end = data.find(b"\n", offset)
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 2:
                    raise MeasureError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            body = data[offset:]
            break
    if not names or npoints is None:
        raise MeasureError(f"{path}: no variables or point count")
    if binary:
        need = npoints * nvars * 8
        if len(body) < need:
            raise MeasureError(f"{path}: {len(body)} bytes of data, {need} expected")
        values = np.frombuffer(body[:need], dtype="<f8").reshape(npoints, nvars)
    else:
        try:
            numbers = np.array([float(t) for t in body.split()])
        except ValueError as err:
            raise MeasureError(f"{path}: garbled value ({err})") from None
        need = npoints * (nvars + 1)
        if numbers.size < need:
            raise MeasureError(f"{path}: {numbers.size} values, {need} expected")
        # each point starts with its index
        values = numbers[:need].reshape(npoints, nvars + 1)[:, 1:]
    return {name: values[:, i].copy() for i, name in enumerate(names)}


def raw_progress(path):
    """(points, last time) of a binary raw file that ngspice is still writing,
    or None while its header is incomplete."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            head = handle.read(65536)
            marker = head.find(b"Binary:\n")
            if marker < 0:
                return None
            start = marker + len(b"Binary:\n")
            found = [line for line in head[:marker].decode("latin-1").splitlines()
                     if line.lower().startswith("no. variables:")]
            if not found:
                raise MeasureError(f"{path}: no variable count")
            nvars = int(found[0].split(":", 1)[1])
            size = path.stat().st_size
            points = (size - start) // (8 * nvars)
            if points < 1:
                return 0, 0.0
            handle.seek(start + (points - 1) * 8 * nvars)
            last = struct.unpack("<d", handle.read(8))[0]
    except FileNotFoundError:
        return None
    return points, last


def trace(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"no vector {name} in the waveforms")
    return waves[key]


# -----------------------------------------------------------------------------
# edges and samples
# -----------------------------------------------------------------------------

def crossings(time, value, level, rising=True, after=0.0):
    """Interpolated times where value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    above = value > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[idx], time[idx + 1]
    v0, v1 = value[idx], value[idx + 1]
    t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return t[t >= after]


def sample(time, value, at):
    """Value at the given times, linearly interpolated."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("sample time outside the waveform")
    return np.interp(at, time, value)


def logic_levels(volts, vdd, low=0.3, high=0.7):
    """CMOS levels to bits; a level between the bounds is -1 (unknown)."""
    volts = np.asarray(volts, dtype=float)
    bits = np.full(volts.shape, -1, dtype=np.int8)
    bits[volts <= low * vdd] = 0
    bits[volts >= high * vdd] = 1
    return bits


# -----------------------------------------------------------------------------
# bit comparison
# -----------------------------------------------------------------------------

def align(received, sent, max_shift):
    """Shift of sent that best matches received; returns (shift, errors).

    received[j] is compared with sent[j + shift]; unknown bits (-1) count as
    errors. The whole received record must lie inside sent.
    """
    received = np.asarray(received)
    sent = np.asarray(sent)
    best = None
    for shift in range(0, max_shift + 1):
        if shift + received.size > sent.size:
            break
        errors = int(np.count_nonzero(received != sent[shift:shift + received.size]))
        if best is None or errors < best[1]:
            best = (shift, errors)
    if best is None:
        raise MeasureError("received record is longer than the sent one")
    return best


def interleave(streams, order):
    """Serial stream from parallel words: streams[name][j] gives word j."""
    lengths = {len(streams[name]) for name in order}
    if len(lengths) != 1:
        raise MeasureError("streams differ in length")
    words = np.array([streams[name] for name in order])
    return words.T.reshape(-1)


# -----------------------------------------------------------------------------
# eye height
# -----------------------------------------------------------------------------

def eye_height(margin, bits):
    """Inner eye: lowest one minus highest zero of (bus - selected threshold)."""
    margin = np.asarray(margin, dtype=float)
    bits = np.asarray(bits)
    ones = margin[bits == 1]
    zeros = margin[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("eye height needs both ones and zeros")
    return float(ones.min() - zeros.max())


def selected_threshold(levels, previous1, previous2):
    """Pick v(d1, d2) from levels = {'11': v11, '10': v10, '01': v01, '00': v00}."""
    keys = np.char.add(np.asarray(previous1).astype(str), np.asarray(previous2).astype(str))
    out = np.empty(keys.shape, dtype=float)
    for key in ("11", "10", "01", "00"):
        mask = keys == key
        out[mask] = np.asarray(levels[key], dtype=float)[mask]
    if not all(k in ("11", "10", "01", "00") for k in np.unique(keys)):
        raise MeasureError("previous decisions must be 0 or 1")
    return out


# -----------------------------------------------------------------------------
# energy
# -----------------------------------------------------------------------------

def mean_power(time, current, volts, start, stop):
    """Average power drawn from a supply over [start, stop]."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power window outside the waveform")
    mask = (time >= start) & (time <= stop)
    t = time[mask]
    i = np.asarray(current, dtype=float)[mask]
    v = volts if np.isscalar(volts) else np.asarray(volts, dtype=float)[mask]
    p = i * v
    return float(np.sum((p[1:] + p[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def energy_per_bit(bit_power, shared_power, gbps, share=16):
    """pJ per bit, shared parts divided over the group."""
    if gbps <= 0 or share <= 0:
        raise MeasureError("rate and share must be positive")
    return (bit_power + shared_power / share) / (gbps * 1e9) * 1e12

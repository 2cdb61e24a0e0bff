"""Code histogram, transition levels and end-point INL of a ramp record."""

import sys
from pathlib import Path

import numpy as np

BITS = 4


class RecordError(ValueError):
    pass


# RECORD

def read_record(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: record missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RecordError(f"{path}: record truncated ({len(lines)} lines)")

    header = lines[0].split()
    columns = {}
    for name in names:
        if name not in header:
            raise RecordError(f"{path}: no column {name} in header {header}")
        columns[name] = header.index(name)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: record holds nan or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not rise")
    return {name: data[:, index] for name, index in columns.items()}


def rising_edges(time, wave, threshold):
    """Times where the wave crosses the threshold upwards, linearly interpolated."""
    above = wave > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, wave, threshold):
    return rising_edges(time, -wave, -threshold)


def sample(time, wave, at):
    return np.interp(at, time, wave)


def codes_from_bits(bit_levels, threshold):
    """bit_levels[0] is the LSB. A level within 10 % of mid-rail is not a valid bit."""
    levels = np.asarray(bit_levels, dtype=float)
    if levels.ndim != 2 or levels.shape[0] != BITS:
        raise RecordError(f"expected {BITS} bit columns, got shape {levels.shape}")
    undecided = np.abs(levels - threshold) < 0.2 * threshold
    if np.any(undecided):
        raise RecordError(f"{int(undecided.sum())} code bits sampled between the rails")
    bits = (levels > threshold).astype(int)
    return sum(bits[k] << k for k in range(BITS))


# FIGURES

def histogram_dnl(codes):
    """DNL of the inner codes 1 .. 2^BITS - 2, from their share of the record."""
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0:
        raise RecordError("no codes")
    count = np.bincount(codes, minlength=2**BITS)[1:2**BITS - 1]
    if count.sum() == 0:
        raise RecordError("no inner codes in the record")
    return count / count.mean() - 1


def transition_levels(codes, inputs):
    """Input level of each transition k (code steps from below k to k or above), by interpolation."""
    codes = np.asarray(codes, dtype=int)
    inputs = np.asarray(inputs, dtype=float)
    if codes.shape != inputs.shape:
        raise RecordError("codes and inputs differ in length")
    levels = np.full(2**BITS - 1, np.nan)
    for k in range(1, 2**BITS):
        step = np.nonzero((codes[:-1] < k) & (codes[1:] >= k))[0]
        if step.size:
            first = step[0]
            levels[k - 1] = 0.5 * (inputs[first] + inputs[first + 1])
    return levels


def endpoint_inl(levels):
    """INL in LSB of every transition against the line through the first and last."""
    levels = np.asarray(levels, dtype=float)
    if np.any(np.isnan(levels)):
        raise RecordError("a code transition is missing, so INL is undefined")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb <= 0:
        raise RecordError("transitions do not rise")
    line = levels[0] + lsb * np.arange(len(levels))
    return (levels - line) / lsb


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(np.isnan(values)):
        raise RecordError("worst of an empty or undefined set")
    return float(np.max(np.abs(values)))


def reversals(codes):
    return int(np.sum(np.diff(np.asarray(codes, dtype=int)) < 0))


def codes_present(codes):
    return int(np.unique(np.asarray(codes, dtype=int)).size)

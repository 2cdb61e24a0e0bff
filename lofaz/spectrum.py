"""SNDR, SFDR and ENOB of a coherently sampled sine, from an unwindowed FFT."""

from dataclasses import dataclass
from math import gcd

import numpy as np

from lofaz.linearity import BITS, RecordError

# A full-scale sine on the codes swings 2^BITS / 2 codes either side of mid-scale.
FULL_SCALE_POWER = (2**BITS / 2) ** 2 / 2

# Bins M-1 and M+1 together must stay 20 dB below bin M. A tone off by half a bin puts as
# much in one neighbour as in bin M, and one off by 0.07 bin reaches the limit, while an
# ideal 4-bit quantizer driven with 2 LSB or more leaves at most -29 dBc there at N = 64.
LEAKAGE_LIMIT_DB = -20.0


@dataclass(frozen=True)
class Tone:
    sndr_db: float
    sfdr_db: float
    enob: float
    power: np.ndarray     # one-sided power of every bin, DC first


# RECORD

def check_frame(length, cycles):
    if not (isinstance(length, (int, np.integer)) and isinstance(cycles, (int, np.integer))):
        raise RecordError(f"length {length!r} and cycles {cycles!r} must be integers")
    if length < 8:
        raise RecordError(f"a record of {length} samples is too short")
    if not 0 < cycles < length / 2:
        raise RecordError(f"{cycles} cycles is not between 0 and half of {length} samples")
    if gcd(int(cycles), int(length)) != 1:
        raise RecordError(f"{cycles} cycles and {length} samples share a factor, so samples repeat")


def check_record(samples, length, cycles, codes=False):
    """The record as floats, refused unless it holds exactly `length` finite numbers."""
    check_frame(length, cycles)
    record = np.asarray(samples)
    if record.dtype.kind not in "iuf":
        raise RecordError(f"record holds entries that are not numbers (type {record.dtype})")
    if record.ndim != 1:
        raise RecordError(f"record has shape {record.shape}, expected one column")
    if record.size != length:
        raise RecordError(f"record holds {record.size} samples, expected {length}")
    record = record.astype(float)
    if not np.all(np.isfinite(record)):
        raise RecordError(f"record holds {int(np.sum(~np.isfinite(record)))} nan or inf entries")
    if codes:
        outside = (record < 0) | (record > 2**BITS - 1) | (record != np.round(record))
        if np.any(outside):
            first = record[outside][0]
            raise RecordError(f"{int(outside.sum())} entries are not codes 0 to {2**BITS - 1}, "
                              f"the first is {first:g}")
    return record


# SPECTRUM

def power_spectrum(record):
    """Power of each rfft bin, so that the bins add up to the mean square of the record."""
    record = np.asarray(record, dtype=float)
    power = np.abs(np.fft.rfft(record)) ** 2 / record.size**2
    power[1:] *= 2
    if record.size % 2 == 0:
        power[-1] /= 2
    return power


def dbfs(power):
    """Bin power in dB against a full-scale sine on the codes."""
    return 10 * np.log10(np.maximum(power, 1e-30) / FULL_SCALE_POWER)


def analyse(samples, length, cycles, codes=False):
    record = check_record(samples, length, cycles, codes)
    power = power_spectrum(record)
    signal = power[cycles]

    largest = 1 + int(np.argmax(power[1:]))
    if largest != cycles:
        raise RecordError(f"record is not coherent: the largest bin is {largest}, not {cycles}")
    neighbours = [k for k in (cycles - 1, cycles + 1) if 0 < k < power.size]
    leakage = 10 * np.log10(max(power[neighbours].sum(), 1e-300) / signal)
    if leakage > LEAKAGE_LIMIT_DB:
        raise RecordError(f"record is not coherent: bins next to {cycles} hold {leakage:.1f} dBc, "
                          f"limit {LEAKAGE_LIMIT_DB:.0f} dBc")

    others = np.delete(power[1:], cycles - 1)
    noise = others.sum()
    spur = others.max()
    sndr = np.inf if noise == 0 else 10 * np.log10(signal / noise)
    sfdr = np.inf if spur == 0 else 10 * np.log10(signal / spur)
    return Tone(sndr_db=float(sndr), sfdr_db=float(sfdr), enob=float((sndr - 1.76) / 6.02),
                power=power)


def sndr_db(samples, length, cycles, codes=False):
    return analyse(samples, length, cycles, codes).sndr_db


def worst_sndr(records, length, cycles, codes=False):
    """Name and SNDR of the record with the lowest SNDR; the first one wins a tie."""
    if not records:
        raise RecordError("no records to pick the worst SNDR from")
    worst_name, worst_value = None, np.inf
    for name, samples in records.items():
        try:
            value = sndr_db(samples, length, cycles, codes)
        except RecordError as error:
            raise RecordError(f"{name}: {error}") from None
        if worst_name is None or value < worst_value:
            worst_name, worst_value = name, value
    return worst_name, worst_value

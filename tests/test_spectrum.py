import numpy as np
import pytest

from lofaz import spectrum
from lofaz.linearity import RecordError

IDEAL_TRANSITIONS = np.arange(1.0, 16.0)     # in LSB, mid-scale at 8


def sine(length, cycles, amplitude=7.99, phase=0.3):
    n = np.arange(length)
    return 8 + amplitude * np.sin(2 * np.pi * cycles * n / length + phase)


def quantize(inputs, transitions=IDEAL_TRANSITIONS):
    return np.searchsorted(transitions, inputs, side="right")


def reversed_bits(codes):
    return sum(((codes >> k) & 1) << (3 - k) for k in range(4))


def fitted_sndr(codes, length, cycles):
    """SNDR from the residue of a least-squares sine at the known frequency."""
    angle = 2 * np.pi * cycles * np.arange(length) / length
    basis = np.column_stack([np.ones(length), np.cos(angle), np.sin(angle)])
    weights, *_ = np.linalg.lstsq(basis, codes.astype(float), rcond=None)
    error = codes - basis @ weights
    signal = (weights[1] ** 2 + weights[2] ** 2) / 2
    return 10 * np.log10(signal / np.mean(error**2))


# IDEAL QUANTIZER

@pytest.mark.parametrize("length, cycles", [(64, 7), (64, 29), (4096, 1021), (4096, 127)])
def test_ideal_quantizer_matches_the_time_domain_fit(length, cycles):
    codes = quantize(sine(length, cycles))
    expected = fitted_sndr(codes, length, cycles)
    assert spectrum.sndr_db(codes, length, cycles, codes=True) == pytest.approx(expected, abs=0.01)


def test_ideal_quantizer_meets_the_textbook_figure():
    codes = quantize(sine(4096, 1021, amplitude=7.999))
    tone = spectrum.analyse(codes, 4096, 1021, codes=True)
    assert tone.sndr_db == pytest.approx(6.02 * 4 + 1.76, abs=0.5)
    assert tone.enob == pytest.approx(4, abs=0.5 / 6.02)


def test_float_sine_with_known_harmonics():
    n = np.arange(64)
    record = (np.sin(2 * np.pi * 5 * n / 64) + 0.01 * np.sin(2 * np.pi * 10 * n / 64)
              + 0.02 * np.cos(2 * np.pi * 15 * n / 64) + 3)
    tone = spectrum.analyse(record, 64, 5)
    assert tone.sndr_db == pytest.approx(10 * np.log10(1 / (0.01**2 + 0.02**2)), abs=1e-9)
    assert tone.sfdr_db == pytest.approx(20 * np.log10(1 / 0.02), abs=1e-9)
    assert tone.enob == pytest.approx((tone.sndr_db - 1.76) / 6.02)


@pytest.mark.parametrize("length", [63, 64])
def test_bin_powers_add_up_to_the_mean_square(length):
    record = np.random.default_rng(1).normal(size=length) + 0.5
    assert spectrum.power_spectrum(record).sum() == pytest.approx(np.mean(record**2), rel=1e-12)


def test_full_scale_sine_reads_zero_dbfs():
    power = spectrum.power_spectrum(sine(64, 7, amplitude=8))
    assert spectrum.dbfs(power)[7] == pytest.approx(0, abs=1e-9)
    assert spectrum.dbfs(power / 4)[7] == pytest.approx(-6.02, abs=0.01)


# FAULTS THAT LOWER THE SNDR

def test_doubled_step_lowers_sndr_as_predicted():
    length, cycles, amplitude = 4096, 1021, 7.99
    inputs = sine(length, cycles, amplitude)
    ideal = spectrum.sndr_db(quantize(inputs), length, cycles, codes=True)

    # transition 8 moves up a full LSB, so code 7 is two wide and code 8 is missing
    transitions = IDEAL_TRANSITIONS.copy()
    transitions[7] = 9.0
    faulty = spectrum.sndr_db(quantize(inputs, transitions), length, cycles, codes=True)

    # The sine spends a share p of its time in [8, 9) and reads 1 LSB low there. That error
    # sits at the zero crossings, so it has no fundamental, and its variance p (1 - p) adds
    # to the ideal LSB^2 / 12.
    share = np.arcsin(1 / amplitude) / np.pi
    predicted = 10 * np.log10(1 + 12 * share * (1 - share))
    assert predicted == pytest.approx(1.64, abs=0.01)
    assert ideal - faulty == pytest.approx(predicted, abs=0.1)


@pytest.mark.parametrize("length, cycles", [(64, 7), (4096, 1021)])
def test_swapped_bit_order_collapses_sndr(length, cycles):
    codes = quantize(sine(length, cycles))
    ideal = spectrum.sndr_db(codes, length, cycles, codes=True)
    swapped = spectrum.sndr_db(reversed_bits(codes), length, cycles, codes=True)
    assert ideal > 25
    assert swapped < ideal - 20


# WORST OF SEVERAL RECORDS

@pytest.mark.parametrize("order", [["ideal", "faulty"], ["faulty", "ideal"]])
def test_worst_picks_the_lowest_sndr_in_either_order(order):
    inputs = sine(4096, 1021)
    transitions = IDEAL_TRANSITIONS.copy()
    transitions[7] = 9.0
    made = {"ideal": quantize(inputs), "faulty": quantize(inputs, transitions)}
    records = {name: made[name] for name in order}

    name, value = spectrum.worst_sndr(records, 4096, 1021, codes=True)
    assert name == "faulty"
    assert value == pytest.approx(spectrum.sndr_db(made["faulty"], 4096, 1021, codes=True))
    assert value < spectrum.sndr_db(made["ideal"], 4096, 1021, codes=True) - 1


def test_worst_names_the_record_that_fails():
    records = {"tt": quantize(sine(64, 7)), "ss_cold": quantize(sine(64, 7))[:60]}
    with pytest.raises(RecordError, match="ss_cold: record holds 60 samples"):
        spectrum.worst_sndr(records, 64, 7, codes=True)


def test_worst_of_nothing_fails():
    with pytest.raises(RecordError, match="no records"):
        spectrum.worst_sndr({}, 64, 7)


# REFUSED RECORDS

def with_nan():
    codes = quantize(sine(64, 7)).astype(float)
    codes[10] = np.nan
    return codes


def with_text():
    codes = list(quantize(sine(64, 7)))
    codes[10] = "x"
    return codes


def with_none():
    codes = list(quantize(sine(64, 7)))
    codes[10] = None
    return codes


@pytest.mark.parametrize("record, length, cycles, codes, message", [
    (quantize(sine(64, 7))[:-1], 64, 7, True, "holds 63 samples, expected 64"),
    (with_nan(), 64, 7, True, "nan"),
    (with_text(), 64, 7, True, "not numbers"),
    (with_none(), 64, 7, True, "not numbers"),
    (np.tile(quantize(sine(64, 7)), (2, 1)), 64, 7, True, "shape"),
    (quantize(sine(64, 7)) + 1, 64, 7, True, "not codes"),
    (quantize(sine(64, 7)) - 1, 64, 7, True, "not codes"),
    (sine(64, 7), 64, 7, True, "not codes"),
    (quantize(sine(64, 6)), 64, 6, True, "share a factor"),
    (quantize(sine(64, 33)), 64, 33, True, "not between"),
    (quantize(sine(64, 7)), 64, 0, True, "not between"),
    (quantize(sine(64, 7)), 64, 7.0, True, "integers"),
    (quantize(sine(64, 7.5)), 64, 7, True, "not coherent"),
    (quantize(sine(4096, 1021.5)), 4096, 1021, True, "not coherent"),
    (sine(64, 7.1), 64, 7, False, "bins next to 7"),
    (quantize(sine(64, 7)), 64, 5, True, "largest bin is 7"),
], ids=["truncated", "nan", "text", "none", "two columns", "code 16", "code -1", "fractional code",
        "common factor", "above half", "no cycles", "float cycles", "half bin off", "half bin off 4096",
        "tenth of a bin off", "wrong cycles"])
def test_bad_record_is_refused(record, length, cycles, codes, message):
    with pytest.raises(RecordError, match=message):
        spectrum.analyse(record, length, cycles, codes=codes)


def test_noisy_record_is_not_taken_for_leakage():
    # input noise of 0.5 LSB rms brings the SNDR down to about 20 dB at N = 64
    rng = np.random.default_rng(7)
    values = []
    for trial in range(200):
        codes = np.clip(quantize(sine(64, 7) + rng.normal(scale=0.5, size=64)), 0, 15)
        values.append(spectrum.sndr_db(codes, 64, 7, codes=True))
    assert 18 < np.mean(values) < 22


def test_float_sine_is_taken_when_not_called_on_codes():
    assert spectrum.sndr_db(sine(64, 7) + 0.001 * np.cos(np.arange(64)), 64, 7) > 40

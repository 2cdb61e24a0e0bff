import numpy as np
import pytest

from lofaz import linearity as lin
from lofaz import ramp

LSB = 0.03125


def ideal_ramp(samples_per_code=8):
    # inputs centred in equal steps, so every code gets the same count
    count = 16 * samples_per_code
    inputs = 0.35 - LSB + (np.arange(count) + 0.5) * (16 * LSB / count)
    codes = np.clip(np.floor((inputs - 0.35) / LSB) + 1, 0, 15).astype(int)
    return inputs, codes


def write_record(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    path.write_text(text + "\n")


# HISTOGRAM AND INL

def test_ideal_quantizer_is_exactly_zero():
    inputs, codes = ideal_ramp()
    assert np.all(lin.histogram_dnl(codes) == 0)
    assert lin.worst(lin.endpoint_inl(lin.transition_levels(codes, inputs))) == pytest.approx(0, abs=1e-12)
    assert lin.reversals(codes) == 0
    assert lin.codes_present(codes) == 16


def test_doubled_code_width_is_caught():
    inputs, codes = ideal_ramp()
    # code 7 takes the first half of code 8's samples, so 7 is 1.5 wide and 8 is 0.5 wide
    eights = np.nonzero(codes == 8)[0]
    codes[eights[: len(eights) // 2]] = 7
    # and code 4 swallows all of code 5
    codes[codes == 5] = 4
    dnl = lin.histogram_dnl(codes)
    assert dnl[4 - 1] == pytest.approx(1.0 * 14 / 13 + 1 / 13, rel=0.2)
    assert dnl[5 - 1] == -1
    assert lin.worst(dnl) > 0.9
    assert lin.codes_present(codes) == 15


def test_swapped_bit_order_is_caught():
    inputs, codes = ideal_ramp()
    levels = [np.where((codes >> k) & 1, 1.2, 0.0) for k in range(4)]
    right = lin.codes_from_bits(levels, 0.6)
    swapped = lin.codes_from_bits(levels[::-1], 0.6)
    assert np.array_equal(right, codes)
    assert lin.reversals(swapped) > 0
    assert lin.worst(lin.endpoint_inl(lin.transition_levels(swapped, inputs))) > 0.5


def test_inl_sees_a_shifted_transition():
    inputs, codes = ideal_ramp(samples_per_code=16)
    # transition 8 moves up by a quarter LSB
    moved = (inputs >= 0.35 + 7 * LSB) & (inputs < 0.35 + 7.25 * LSB)
    codes[moved] = 7
    inl = lin.endpoint_inl(lin.transition_levels(codes, inputs))
    assert inl[7] == pytest.approx(0.25, abs=1 / 16)
    assert lin.worst(inl) == pytest.approx(0.25, abs=1 / 16)


@pytest.mark.parametrize("values", [[0.1, -0.4, 0.3], [0.3, -0.4, 0.1]])
def test_worst_takes_the_largest_magnitude_in_either_order(values):
    assert lin.worst(values) == pytest.approx(0.4)


@pytest.mark.parametrize("first, second", [(0.2, 0.35), (0.35, 0.2)])
def test_worst_of_two_unequal_picks_the_larger(first, second):
    assert lin.worst([first, -second]) == max(first, second)


def test_worst_of_nothing_fails():
    with pytest.raises(lin.RecordError):
        lin.worst([])
    with pytest.raises(lin.RecordError):
        lin.worst([0.1, np.nan])


def test_missing_transition_fails_inl():
    inputs, codes = ideal_ramp()
    codes[codes == 15] = 14
    with pytest.raises(lin.RecordError):
        lin.endpoint_inl(lin.transition_levels(codes, inputs))


def test_bit_between_rails_fails():
    with pytest.raises(lin.RecordError):
        lin.codes_from_bits([[1.2, 0.6], [0.0, 0.0], [0.0, 0.0], [0.0, 0.0]], 0.6)


# RECORD

@pytest.mark.parametrize("text, names, message", [
    ("time v(clk)\n0 0\n", ["time", "v(clk)"], "truncated"),
    ("time v(clk)\n0 0\n1e-9 1.2\n2e-9\n", ["time", "v(clk)"], "fields"),
    ("time v(clk)\n0 0\n1e-9 1.2x\n2e-9 0\n", ["time", "v(clk)"], "not a number"),
    ("time v(clk)\n0 0\n1e-9 1.2\n2e-9 0\n", ["time", "v(rst_n)"], "no column"),
    ("time v(clk)\n0 0\n1e-9 1.2\n1e-9 0\n", ["time", "v(clk)"], "time does not rise"),
], ids=["truncated", "cut line", "garbled value", "missing column", "repeated time"])
def test_bad_record_fails(tmp_path, text, names, message):
    path = tmp_path / "ramp.dat"
    path.write_text(text)
    with pytest.raises(lin.RecordError, match=message):
        lin.read_record(path, names)


def test_missing_record_fails(tmp_path):
    with pytest.raises(lin.RecordError, match="missing"):
        lin.read_record(tmp_path / "none.dat", ["time"])


# EDGES AND POWER

def test_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 0.0, 1.2, 1.2, 0.0])
    assert lin.rising_edges(time, wave, 0.6) == pytest.approx([1.5])
    assert lin.falling_edges(time, wave, 0.6) == pytest.approx([3.5])


def test_power_sums_every_source():
    time = np.linspace(0, 1e-6, 11)
    ones = np.ones_like(time)
    record = {"v(avdd)": 1.2 * ones, "i(vavdd)": -2e-3 * ones,
              "v(dvdd)": 1.2 * ones, "i(vdvdd)": -1e-3 * ones,
              "v(vrp_s)": 0.85 * ones, "i(vrefp)": -1.25e-3 * ones,
              "v(vrn_s)": 0.35 * ones, "i(vrefn)": 1.25e-3 * ones}
    expected = 1.2 * 3e-3 + 0.5 * 1.25e-3
    assert ramp.average_power(time, record, 0, 1e-6) == pytest.approx(expected)
    assert ramp.average_power(time, record, 0, 1e-6, ramp.SUPPLIES[:1]) == pytest.approx(2.4e-3)
    assert ramp.average_power(time, record, 0, 1e-6, ramp.SUPPLIES[1:2]) == pytest.approx(1.2e-3)
    assert ramp.average_power(time, record, 0, 1e-6, ramp.SUPPLIES[2:]) == pytest.approx(0.625e-3)


def test_phase_timing_reads_gaps_and_window():
    period = 4e-9
    time = np.arange(0, 5 * period, 1e-12)
    phase = np.mod(time, period)
    # p1 high 0.25 .. 2.2 ns, p2 high 2.35 .. 4.1 ns (wrapping), lclk high 2.85 .. 4.75 ns
    record = {
        "v(xdut.p1)": np.where((phase > 0.25e-9) & (phase < 2.2e-9), 1.2, 0.0),
        "v(xdut.p2)": np.where((phase > 2.35e-9) | (phase < 0.1e-9), 1.2, 0.0),
        "v(xdut.lclk)": np.where((phase > 2.85e-9) | (phase < 0.75e-9), 1.2, 0.0),
    }
    gap, window = ramp.phase_timing(time, record, 0.6, 0.5 * period, 4.5 * period)
    assert gap == pytest.approx(0.15e-9, abs=2e-12)
    assert window == pytest.approx(1.4e-9, abs=2e-12)


# WHOLE RECORD

def synthetic_record(period=4e-9, periods=150):
    """A record with the macro's timing and an ideal quantizer behind it."""
    step = 20e-12
    time = np.arange(0, periods * period, step)
    phase = np.mod(time, period)
    vin = 0.30 + 0.6 * time / time[-1]
    clk = np.where(phase < period / 2, 1.2, 0.0)
    p1e = np.where((phase > 0.3e-9) & (phase < period / 2 + 0.1e-9), 1.2, 0.0)
    rst_n = np.where(time > 2.75 * period, 1.2, 0.0)

    # sample n is taken at n T + T/2 + 0.1 ns and its code shows from (n + 2.5) T + 0.2 ns
    code = np.zeros_like(time, dtype=int)
    for n in range(periods - 3):
        instant = n * period + period / 2 + 0.1e-9
        value = int(np.clip(np.floor((np.interp(instant, time, vin) - 0.35) / LSB) + 1, 0, 15))
        start = (n + 2.5) * period + 0.2e-9
        code[time >= start] = value
    record = {"time": time, "v(clk)": clk, "v(rst_n)": rst_n, "v(vin)": vin,
              "v(xdut.p1e)": p1e, "v(dvdd)": np.full_like(time, 1.2)}
    for k in range(4):
        record[f"v(code{k})"] = np.where((code >> k) & 1, 1.2, 0.0)
    return record, period


def test_each_code_is_paired_with_its_own_sample():
    record, period = synthetic_record()
    codes, inputs, reads = ramp.paired_codes(record, 0.6)
    assert len(codes) == ramp.SAMPLES

    # the first read follows the release by four periods, and its sample by 2.5
    release = lin.rising_edges(record["time"], record["v(rst_n)"], 0.6)[0]
    assert reads[0] == pytest.approx(release + 4.25 * period, abs=30e-12)
    expected = np.interp(reads[0] - 2.5 * period + 0.1e-9, record["time"], record["v(vin)"])
    assert inputs[0] == pytest.approx(expected, abs=1e-5)

    truth = np.clip(np.floor((inputs - 0.35) / LSB) + 1, 0, 15).astype(int)
    assert np.array_equal(codes, truth)


def test_record_without_release_fails():
    record, _ = synthetic_record()
    record["v(rst_n)"] = np.zeros_like(record["time"])
    with pytest.raises(lin.RecordError, match="release"):
        ramp.paired_codes(record, 0.6)


def test_short_record_fails():
    record, _ = synthetic_record(periods=100)
    with pytest.raises(lin.RecordError, match="code reads"):
        ramp.paired_codes(record, 0.6)

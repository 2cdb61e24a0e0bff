import numpy as np
import pytest

from lofaz import linearity as lin
from model import adc, blocks, params, slices, spice

TAPS = adc.ideal_taps()


def quiet(**changes):
    """Parameters of an ideal macro: no mismatch, noise, kick, memory or lag."""
    values = dict(segment_sigma=0.0, tap_error=np.zeros(15), offset_mean=0.0, offset_sigma=0.0,
                  offsets=np.zeros(15), memory=0.0, noise=0.0, meta_t0=0.3e-9, meta_tau=30e-12,
                  window=1.4e-9, kick_levels=np.array([0.45, 0.75]), kick_errors=np.zeros((2, 15)),
                  track_offset=0.0, track_in_phase=np.array([1.0, 0, 0]), track_quadrature=np.zeros(3))
    values.update(changes)
    return adc.Parameters(**values)


# ENCODER

def test_encoder_counts_a_clean_thermometer():
    for code in range(16):
        decisions = (np.arange(1, 16) <= code)[None, :]
        assert adc.encode(decisions)[0] == code


def test_encoder_removes_a_lone_bubble():
    decisions = (np.arange(1, 16) <= 9)[None, :].copy()
    decisions[0, 4] = False                       # t5 low inside the ones
    assert adc.encode(decisions)[0] == 9
    decisions = (np.arange(1, 16) <= 9)[None, :].copy()
    decisions[0, 12] = True                       # t13 high among the zeros
    assert adc.encode(decisions)[0] == 9


# STATIC LINEARITY

def test_ideal_thresholds_have_no_error():
    dnl, inl = adc.linearity(TAPS)
    assert np.abs(dnl).max() == pytest.approx(0, abs=1e-12)
    assert np.abs(inl).max() == pytest.approx(0, abs=1e-12)


def test_doubled_step_reads_one_lsb_of_dnl():
    thresholds = TAPS.copy()
    thresholds[8:] += adc.LSB                      # code 8 twice as wide
    dnl, _ = adc.linearity(thresholds)
    step = (thresholds[-1] - thresholds[0]) / 14
    assert dnl[0, 7] == pytest.approx(2 * adc.LSB / step - 1)
    assert np.argmax(np.abs(dnl)) == 7


@pytest.mark.parametrize("sigma, low, high", [(0.0, 100, 100), (0.002, 99, 100), (0.03, 0, 5)])
def test_yield_follows_the_offset_sigma(sigma, low, high):
    percent, worst_dnl, worst_inl = adc.yield_trials(quiet(offset_sigma=sigma), np.random.default_rng(1), 2000)
    assert low <= percent <= high
    assert worst_dnl.shape == worst_inl.shape == (2000,)


def test_yield_sees_a_kick_that_bends_the_taps():
    bow = 0.5 * adc.LSB * np.sin(np.pi * np.arange(1, 16) / 16) * 2
    percent, _, worst_inl = adc.yield_trials(quiet(kick_errors=np.vstack([bow, bow])), np.random.default_rng(1), 100)
    assert percent == 0
    assert np.median(worst_inl) > 0.75


# CONVERSION

def test_ideal_macro_is_the_ideal_quantizer():
    volts = np.linspace(0.3, 0.9, 301) + 0.0007     # off the taps, where rounding would decide
    codes = adc.convert(quiet(), volts, np.random.default_rng(1))
    assert np.array_equal(codes, (volts[:, None] > TAPS).sum(axis=1))


def test_memory_moves_the_threshold_with_the_previous_input():
    # slice 8 at 0.6 V: after 0.85 V its threshold rises by 5 % of 0.25 V
    p = quiet(memory=0.05)
    just_above = 0.6 + 0.01
    codes = adc.convert(p, np.array([0.85, just_above, just_above]), np.random.default_rng(1))
    assert codes[1] == 7 and codes[2] == 8


def test_metastable_decision_holds_the_previous_state():
    p = quiet(meta_t0=1.5e-9, meta_tau=50e-12, window=1.4e-9)      # below 135 mV holds
    held = adc.metastable_overdrive(p)
    assert held == pytest.approx(np.exp(0.1e-9 / 50e-12))
    p = quiet(meta_t0=1.0e-9, meta_tau=50e-12, window=1.4e-9)
    assert adc.metastable_overdrive(p) == pytest.approx(np.exp(-8))
    p = quiet(meta_t0=1.4e-9 + 50e-12 * np.log(0.005), meta_tau=50e-12, window=1.4e-9)   # 5 mV
    codes = adc.convert(p, np.array([0.55, 0.603, 0.61]), np.random.default_rng(1))
    assert list(codes) == [6, 7, 8]


def test_kick_is_read_between_and_beyond_its_levels():
    errors = np.vstack([np.full(15, -0.002), np.full(15, 0.004)])
    p = quiet(kick_errors=errors)
    assert adc.kick_error(p, 0.6) == pytest.approx(np.full(15, 0.001))
    assert adc.kick_error(p, 0.35)[0] == pytest.approx(-0.004)
    assert adc.static_taps(p)[14] - TAPS[14] == pytest.approx(-0.002 + 0.006 * (TAPS[14] - 0.45) / 0.3)


def test_tracked_sine_takes_gain_and_lag():
    p = quiet(track_in_phase=np.array([0.9 * np.cos(0.3), 0, 0]), track_quadrature=np.array([0.9 * np.sin(0.3), 0, 0]))
    times = np.arange(8) / 250e6
    got = adc.tracked_sine(p, times, 121e6, 0.24, 0.1)
    assert got == pytest.approx(0.6 + 0.9 * 0.24 * np.sin(2 * np.pi * 121e6 * times + 0.1 - 0.3))


def test_tracked_sine_lags_more_where_the_level_asks_for_it():
    p = quiet(track_offset=0.002, track_quadrature=np.array([0.2, 0.1, 0]))
    gain, lag = adc.track_response(p, np.array([-1.0, 0.0, 1.0]))
    assert lag == pytest.approx(np.arctan([0.1, 0.2, 0.3]))
    assert gain == pytest.approx(np.hypot(1, [0.1, 0.2, 0.3]))
    angle = np.array([0.4, 2.0, 4.0])
    got = adc.tracked_sine(p, angle / (2 * np.pi * 121e6), 121e6, 0.24, 0.0)
    level = np.sin(angle)
    assert got == pytest.approx(0.602 + 0.24 * (level - (0.2 + 0.1 * level) * np.cos(angle)))


# BLOCK RUN READERS

def planted_track(in_phase, quadrature, offset=0.0, alpha=0.6, memory=-0.02):
    """Every slice's plates at the sampling instants of the kick deck, for a planted held sine.

    Each slice also carries an error that grows with its distance from its tap, which the
    reading must leave out, and a memory of the previous sample, which it must take off."""
    instants = np.array([2e-9 + blocks.PERIOD * m + 0.4e-9 for m in (*blocks.KICK_INSTANTS, *blocks.TRACK_INSTANTS)])
    angle = 2 * np.pi * blocks.TRACK_FREQUENCY * (instants - blocks.TRACK_START)
    sine = np.arange(instants.size) >= len(blocks.KICK_INSTANTS)
    source = np.where(sine, 0.6 + 0.24 * np.sin(angle), 0.0)
    source[:2] = blocks.KICK_LEVELS
    previous = np.concatenate([source[:2], source[1:-1]])
    level = np.sin(angle)
    powers = level[:, None] ** np.arange(3)
    held = np.where(sine, offset + 0.6 + 0.24 * ((powers @ in_phase) * level - (powers @ quadrature) * np.cos(angle)), source)
    taps = adc.ideal_taps()
    stored = 0.9 * (held[:, None] - taps) + 0.01 * (held[:, None] - taps)**2 - memory * (previous[:, None] - taps)
    top = np.full_like(stored, 0.003) + 0.01 * np.sin(angle)[:, None]
    return {"instants": instants, "source": source, "previous": previous,
            "bottom": stored + top / alpha, "top": top}, alpha, memory


def test_tracking_fit_returns_planted_gain_and_lag_as_functions_of_the_level():
    in_phase, quadrature = np.array([0.9, 0.04, -0.02]), np.array([0.3, 0.08, 0.01])
    found = blocks.tracking(*planted_track(in_phase, quadrature, offset=0.002))
    assert found["track_in_phase"] == pytest.approx(in_phase, abs=2e-3)
    assert found["track_quadrature"] == pytest.approx(quadrature, abs=2e-3)
    assert found["track_offset"] == pytest.approx(0.002, abs=2e-4)
    assert found["track_level_rms"] > 3e-3
    flat = blocks.tracking(*planted_track(np.array([0.95, 0, 0]), np.array([0.3, 0, 0])))
    assert flat["track_level_rms"] < 5e-4 and flat["track_fit_rms"] < 5e-4


def test_tracking_leaves_the_first_sine_sample_out_of_the_fit():
    in_phase, quadrature = np.array([0.9, 0.04, -0.02]), np.array([0.3, 0.08, 0.01])
    samples, alpha, memory = planted_track(in_phase, quadrature)
    samples["bottom"][len(blocks.KICK_INSTANTS)] += 0.009      # the sine's start, 9 mV off
    found = blocks.tracking(samples, alpha, memory)
    assert found["track_in_phase"] == pytest.approx(in_phase, abs=2e-3)
    assert found["track_quadrature"] == pytest.approx(quadrature, abs=2e-3)
    assert found["track_fit_rms"] < 5e-4


def test_tracking_refuses_a_charge_that_does_not_follow_the_input():
    samples, alpha, memory = planted_track(np.array([1.0, 0, 0]), np.zeros(3))
    samples["bottom"][1] = samples["bottom"][0] - 0.1
    with pytest.raises(spice.SimulationError):
        blocks.tracking(samples, alpha, memory)
    samples, alpha, memory = planted_track(np.array([1.0, 0, 0]), np.zeros(3))
    short = {key: value[:8] for key, value in samples.items()}
    with pytest.raises(spice.SimulationError):
        blocks.tracking(short, alpha, memory)


def test_track_reader_takes_the_plates_at_each_sampling_instant():
    time = np.arange(0, 2e-9 + blocks.PERIOD * (blocks.TRACK_INSTANTS[-1] + 1), 10e-12)
    phase = (time - 2e-9 - 0.4e-9) % blocks.PERIOD
    record = {"time": time, "v(p1e)": np.where((phase > blocks.PERIOD / 2) | (time < 2.4e-9), 1.2, 0.0),
              "v(vin_s)": 0.6 + 1e7 * time}
    for k in range(1, 16):
        for node, value in (("xp", 0.5), ("xn", 0.4), ("gp", 0.7), ("gn", 0.65)):
            record[f"v(xslice{k}.{node})"] = np.full_like(time, value)
    found = blocks.read_track(record, 0.6)
    assert found["instants"].size == len(blocks.KICK_INSTANTS) + blocks.TRACK_SAMPLES
    assert found["source"] - found["previous"] == pytest.approx(1e7 * blocks.PERIOD)
    assert found["bottom"] == pytest.approx(0.1) and found["top"] == pytest.approx(0.05)
    record["v(p1e)"] = np.full_like(time, 1.2)
    with pytest.raises(lin.RecordError):
        blocks.read_track(record, 0.6)


def test_decision_fit_returns_planted_line_and_counts_late_ones():
    overdrive = np.geomspace(1e-3, 24e-3, 32)
    times = 0.2e-9 - 40e-12 * np.log(overdrive)
    times[3] = np.nan
    t0, tau, late = params.decision_fit(np.column_stack([overdrive, times]))
    assert t0 == pytest.approx(0.2e-9) and tau == pytest.approx(40e-12) and late == 1


def test_decision_fit_refuses_times_that_rise_with_overdrive():
    overdrive = np.geomspace(1e-3, 24e-3, 32)
    with pytest.raises(spice.SimulationError):
        params.decision_fit(np.column_stack([overdrive, 0.2e-9 + 40e-12 * np.log(overdrive)]))


def test_figures_fail_on_a_missing_or_garbled_line():
    assert spice.figures("a = 1\nb = 2.5e-3\n", ["a", "b"]) == {"a": 1.0, "b": 2.5e-3}
    with pytest.raises(spice.SimulationError):
        spice.figures("a = 1\n", ["a", "b"])
    with pytest.raises(spice.SimulationError):
        spice.figures("a = nothing\n", ["a"])


def test_capacitor_units_are_read_from_the_slice():
    text = "X4 gp xp cap_cmim l=7.1u w=7.1u\nX66 gn xn cap_cmim l=7.1u w=7.1u\nCw3 avdd gp 5.659e-16\nCw9 gp dn 1e-16\n"
    assert blocks.cap_units(text) == {"gp": [(7.1, 7.1)], "gn": [(7.1, 7.1)]}
    assert blocks.wiring_f(text, "gp") == pytest.approx(6.659e-16)
    with pytest.raises(spice.SimulationError):
        blocks.cap_units("X4 gp xp rppd l=7.1u w=7.1u\n")


def test_slices_take_every_tap_and_a_far_end():
    taps = [slices.tap_of(k) for k in range(slices.SLICES)]
    assert sorted(set(taps)) == list(range(1, 16))
    assert all(abs(slices.far_end(k) - slices.tap_volts(slices.tap_of(k))) >= 0.25 for k in range(slices.SLICES))


def test_kick_deck_starts_the_taps_where_the_ladder_runs_found_them():
    class Corner:
        header, netlist = "header.spice", "cells.spice"
    guesses = np.linspace(0.39, 0.81, 15)
    line = {"bst": 0.93, "xboot.a": 0.93, "xboot.b": 0.6, "xo": 0.6}
    deck = blocks.kick_deck(Corner(), 0.48, {"gp": 0.7, "xp": 0.6}, line, guesses)
    assert "v(ref9)=0.63000" in deck
    assert "v(xslice9.xp)=0.63" in deck and "v(xslice9.gp)=0.7" in deck
    assert "xboot vin bst p1e p1r_n avdd dvdd 0 lofaz_bootstrap" in deck
    assert "v(bst)=0.93" in deck and "v(xboot.b)=0.45" in deck and "v(xo)" not in deck


def test_line_guesses_move_the_nodes_that_sat_at_the_input():
    line = {"bst": 0.93, "xboot.a": 0.93, "xboot.b": 0.6, "xboot.m": 0.91, "xo": 0.6}
    names = {name: ("bst3" if name == "bst" else f"xline3.{name}") for name in line}
    text = " ".join(blocks.line_guesses(line, names, 0.41))
    assert "v(bst3)=0.93" in text and "v(xline3.xboot.m)=0.91" in text
    assert "v(xline3.xboot.b)=0.41" in text and "v(xline3.xo)=0.41" in text


def test_slice_deck_gives_every_input_its_line(tmp_path):
    class Corner:
        header, netlist, root = tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "input_line.spice").write_text(".subckt input_line vin bst p1e p1r_n avdd dvdd vss\n.ends\n")
    Corner.header.write_text(".option seed=5\n")
    line = {"bst": 0.93, "xboot.b": 0.6}
    deck = "\n".join(slices.netlist(Corner(), 0.48, 1, {"gp": 0.7, "xp": 0.6}, line))
    assert f".include {tmp_path / 'bench' / 'input_line.spice'}" in deck
    assert "xslice8 in8 ref8 p1g1 p1bg1 p1eg1 p1ebg1 p2g1 p2bg1 bst8 lclkg1" in deck
    assert "xline8 in8 bst8 p1eg1 p1r_ng1 avdd dvdd 0 input_line" in deck
    assert "xline9 in9 bst9 p1ecg1 p1rcg1 avdd dvdd 0 input_line" in deck
    assert f"rin9 in9_s in9 {slices.INPUT_OHM}" in deck and "cp1g1 p1g1 0 275f" in deck
    assert "v(bst9)=0.93" in deck and f"v(xline9.xboot.b)={slices.tap_volts(slices.tap_of(9)):.5g}" in deck
    Corner.root = tmp_path / "elsewhere"
    with pytest.raises(spice.SimulationError):
        slices.netlist(Corner(), 0.48, 1, {"gp": 0.7}, line)


def test_kick_deck_starts_from_the_point_that_op_finds(monkeypatch):
    deck = "title\n.option reltol=1e-3 noopiter\n.nodeset v(a)=1\nr1 a 0 1\n.control\ntran 1n 2n\n.endc\n.end\n"
    printed = "".join(f"n{k} = {k / 1000:.4e}\n" for k in range(150)) + "vavdd#branch = -2e-03\nn.x#gp = 0.5\n"
    ran = {}

    def fake_run(folder, name, text):
        ran[name] = text
        return printed

    monkeypatch.setattr(spice, "run", fake_run)
    started = blocks.from_point(".", deck)
    assert "op\nprint all" in ran["kick_point"] and "tran" not in ran["kick_point"]
    assert "v(a)=1" not in started and "noopiter" not in started and "r1 a 0 1" in started
    assert "v(n149)=0.149" in started and "#" not in started and started.endswith(".control\ntran 1n 2n\n.endc\n.end\n")
    printed = "n1 = 0.5\nvavdd#branch = nan\n"
    with pytest.raises(spice.SimulationError):
        blocks.from_point(".", deck)


def test_first_deck_that_runs(monkeypatch):
    def fake_run(folder, name, text):
        if text == "bad":
            raise spice.SimulationError(name)
        return f"log of {name}"

    monkeypatch.setattr(spice, "run", fake_run)
    assert spice.first_that_runs(".", [("a", "bad"), ("b", "good"), ("c", "good")]) == "log of b"
    assert spice.first_that_runs(".", [("a", "good"), ("b", "bad")]) == "log of a"
    with pytest.raises(spice.SimulationError, match="c"):
        spice.first_that_runs(".", [("a", "bad"), ("c", "bad")])


def test_kick_point_falls_back_to_a_start_without_guesses(monkeypatch, tmp_path):
    decks = {}
    failing = set()

    def run(folder, name, text):
        decks[name] = text
        if name in failing:
            raise spice.SimulationError("gmin stepping failed")
        return "\n".join(f"n{k} = 0.{k:03d}" for k in range(120))

    monkeypatch.setattr(spice, "run", run)
    deck = ("title\n.option reltol=1e-3 noopiter\n.nodeset v(a)=1\nr1 a 0 1\n"
            ".control\ntran 1n 2n\n.endc\n.end\n")
    started = blocks.from_point(tmp_path, deck)
    assert list(decks) == ["kick_point"] and "v(a)=1" in decks["kick_point"]
    assert ".nodeset v(n0)=0" in started and "v(a)=1" not in started and "tran 1n 2n" in started
    failing.add("kick_point")
    decks.clear()
    blocks.from_point(tmp_path, deck)
    assert list(decks) == ["kick_point", "kick_point_plain"]
    assert ".nodeset" not in decks["kick_point_plain"] and "noopiter" not in decks["kick_point_plain"]

"""The macro as equations: thresholds, noise, memory, metastability and the encoder."""

from dataclasses import dataclass

import numpy as np

LSB = 0.03125
VREFN, VREFP = 0.35, 0.85
TAPS = 15
LIMIT_LSB = 0.75
TRACK_AMPLITUDE = 0.24          # the block run's sine; the held sine's level is in its units


@dataclass
class Parameters:
    segment_sigma: float        # relative sigma of one ladder segment
    tap_error: np.ndarray       # systematic tap error, V, taps 1 to 15
    offset_mean: float          # slice offset, V
    offset_sigma: float
    offsets: np.ndarray         # measured offsets of the slices at taps 1 to 15, V
    memory: float               # threshold shift per volt of (previous input - tap)
    noise: float                # random noise of one decision, input-referred rms, V
    meta_t0: float              # decision time t = t0 - tau ln(Vod / 1 V), s
    meta_tau: float
    window: float               # lclk rising to the next p1 rising, s
    kick_levels: np.ndarray     # steady inputs at which the kick was read, V
    kick_errors: np.ndarray     # tap error less input error at the sampling instant, rows by level
    track_offset: float         # held sine against the same input held steady, V
    track_in_phase: np.ndarray  # G(u) = G0 + G1 u + G2 u^2, u the source's level in amplitudes
    track_quadrature: np.ndarray  # L(u), likewise; gain hypot(G, L), lag atan2(L, G)


def ideal_taps():
    return VREFN + LSB * np.arange(1, TAPS + 1)


def ladder_taps(segment_sigma, rng, trials):
    """Taps of TRIALS ladders with their own segment mismatch, rows of 15."""
    segments = 1 + segment_sigma * rng.standard_normal((trials, TAPS + 1))
    fraction = np.cumsum(segments, axis=1)[:, :-1] / segments.sum(axis=1, keepdims=True)
    return VREFN + (VREFP - VREFN) * fraction


def kick_error(p, volts):
    """Threshold error of every tap from the slices' kick, straight through the two levels read."""
    low, high = p.kick_levels
    share = (np.asarray(volts, float)[..., None] - low) / (high - low)
    return p.kick_errors[0] + share * (p.kick_errors[1] - p.kick_errors[0])


def static_taps(p):
    """Ideal taps with the systematic ladder error and the kick with the input at each tap."""
    taps = ideal_taps()
    return taps + p.tap_error + np.diagonal(kick_error(p, taps))


def track_response(p, level):
    """Gain and lag (rad) of the held sine at a source level, in amplitudes of the block run's sine."""
    powers = np.asarray(level, float)[..., None] ** np.arange(3)
    in_phase, quadrature = powers @ p.track_in_phase, powers @ p.track_quadrature
    return np.hypot(in_phase, quadrature), np.arctan2(quadrature, in_phase)


def tracked_sine(p, times, frequency, amplitude, phase, centre=0.6):
    """A near-Nyquist sine as the slices hold it, with the gain and lag read at that frequency
    as functions of the level that the source has at the sampling instant."""
    angle = 2 * np.pi * frequency * np.asarray(times) + phase
    powers = (amplitude * np.sin(angle) / TRACK_AMPLITUDE)[..., None] ** np.arange(3)
    return (centre + p.track_offset + amplitude * ((powers @ p.track_in_phase) * np.sin(angle)
                                                   - (powers @ p.track_quadrature) * np.cos(angle)))


def metastable_overdrive(p):
    """Overdrive below which the latch has not decided when its window closes."""
    return float(np.exp((p.meta_t0 - p.window) / p.meta_tau))


# STATIC LINEARITY

def linearity(thresholds):
    """End-point DNL and INL of codes 1 to 14 from the 15 thresholds, in LSB, rows of trials."""
    thresholds = np.atleast_2d(thresholds)
    step = (thresholds[:, -1] - thresholds[:, 0]) / (TAPS - 1)
    dnl = np.diff(thresholds, axis=1) / step[:, None] - 1
    line = thresholds[:, :1] + step[:, None] * np.arange(TAPS)
    inl = (thresholds - line) / step[:, None]
    return dnl, inl


def yield_trials(p, rng, trials):
    """Share of TRIALS macros with max |DNL| and |INL| within the limit, and both maxima."""
    taps = ladder_taps(p.segment_sigma, rng, trials) + (static_taps(p) - ideal_taps())
    thresholds = taps + p.offset_mean + p.offset_sigma * rng.standard_normal((trials, TAPS))
    dnl, inl = linearity(thresholds)
    worst_dnl = np.abs(dnl).max(axis=1)
    worst_inl = np.abs(inl).max(axis=1)
    passed = (worst_dnl <= LIMIT_LSB) & (worst_inl <= LIMIT_LSB)
    return 100.0 * passed.mean(), worst_dnl, worst_inl


# CONVERSION

def encode(decisions):
    """Majority bubble correction and ones count, as the encoder's RTL; rows of 15 decisions."""
    count = decisions.shape[0]
    padded = np.hstack([np.ones((count, 1), bool), decisions, np.zeros((count, 1), bool)])
    below, centre, above = padded[:, :-2], padded[:, 1:-1], padded[:, 2:]
    corrected = (below & centre) | (centre & above) | (below & above)
    return corrected.sum(axis=1)


def convert(p, inputs, rng, taps=None, offsets=None):
    """Codes of one macro for the inputs at its sampling instants."""
    taps = ideal_taps() + p.tap_error if taps is None else taps
    offsets = p.offsets if offsets is None else offsets
    kicks = kick_error(p, inputs)
    held = metastable_overdrive(p)
    state = np.zeros(TAPS, bool)
    previous = float(inputs[0])
    decisions = np.zeros((len(inputs), TAPS), bool)
    for n, volts in enumerate(inputs):
        threshold = taps + kicks[n] + offsets + p.memory * (previous - ideal_taps())
        overdrive = volts - threshold + p.noise * rng.standard_normal(TAPS)
        decided = np.abs(overdrive) >= held
        state = np.where(decided, overdrive > 0, state)
        decisions[n] = state
        previous = volts
    return encode(decisions)



"""Model parameters from the block runs at one corner."""

import numpy as np

from model import adc, blocks, slices, spice


def decision_fit(points):
    """t = t0 - tau ln(Vod) by least squares over the timed decisions."""
    timed = points[np.isfinite(points[:, 1])]
    if len(timed) < 16:
        raise spice.SimulationError(f"only {len(timed)} of {len(points)} timed decisions were made")
    slope, t0 = np.polyfit(np.log(timed[:, 0]), timed[:, 1], 1)
    if slope >= 0:
        raise spice.SimulationError(f"decision time does not fall with overdrive (slope {slope:.3g})")
    return t0, -slope, len(points) - len(timed)


def measure(corner):
    nbias = blocks.bias_point(corner, corner.folder / "bias")
    point, line = blocks.slice_point(corner, corner.folder / "slice_point", nbias)
    found = slices.measure(corner, corner.folder / "slices", nbias, point, line)
    memory = float(np.mean(found["memory"] / found["memory_step"]))
    ladder = blocks.ladder(corner, corner.folder / "ladder")
    noise = blocks.noise(corner, corner.folder / "noise")
    kick = blocks.kick(corner, corner.folder / "kick", nbias, point, line, ladder["taps"].mean(axis=0),
                       noise["alpha"], memory)

    boltzmann_t = blocks.BOLTZMANN * noise["kelvin"]
    sampled = np.sqrt(boltzmann_t / (noise["alpha"] * noise["cp_f"]) + boltzmann_t / (noise["alpha"] * noise["cn_f"]))
    # noise held at auto-zero and noise at the comparison are not correlated, hence the two
    comparator = np.sqrt(2) * noise["preamp_output_rms"] / (noise["gain"] * noise["alpha"])
    t0, tau, late = decision_fit(found["decision"])

    offsets = found["offsets"]
    first = np.argsort(found["taps"][:15])
    second = 15 + np.argsort(found["taps"][15:30])
    params = adc.Parameters(
        segment_sigma=ladder["segment_sigma"],
        tap_error=ladder["tap_error"],
        offset_mean=float(offsets.mean()),
        offset_sigma=float(offsets.std(ddof=1)),
        offsets=offsets[first],
        memory=memory,
        noise=float(np.hypot(sampled, comparator)),
        meta_t0=t0, meta_tau=tau, window=found["window"],
        kick_levels=kick["levels"], kick_errors=kick["errors"] - ladder["divider_error"],
        track_offset=kick["track_offset"], track_in_phase=kick["track_in_phase"],
        track_quadrature=kick["track_quadrature"])
    levels = np.linspace(-1, 1, 41)
    gains, lags = adc.track_response(params, levels)

    figures = {
        "offset_mean_mv": 1e3 * params.offset_mean,
        "offset_sigma_mv": 1e3 * params.offset_sigma,
        "offsets_at_range_end": found["at_range_end"],
        "a_alpha_median": float(np.median(found["gains"])),
        "memory_pct": 100 * params.memory,
        "memory_spread_pct": 100 * float(np.std(found["memory"] / found["memory_step"], ddof=1)),
        "segment_sigma_pct": 100 * params.segment_sigma,
        "ladder_error_max_mv": 1e3 * float(np.abs(params.tap_error).max()),
        "kick_error_min_mv": 1e3 * float(params.kick_errors.min()),
        "kick_error_max_mv": 1e3 * float(params.kick_errors.max()),
        "track_gain": float(gains[20]),
        "track_lag_deg": float(np.degrees(lags[20])),
        "track_gain_min": float(gains.min()),
        "track_gain_max": float(gains.max()),
        "track_lag_min_deg": float(np.degrees(lags.min())),
        "track_lag_max_deg": float(np.degrees(lags.max())),
        "track_offset_mv": 1e3 * kick["track_offset"],
        "track_level_mv": 1e3 * kick["track_level_rms"],
        "track_fit_mv": 1e3 * kick["track_fit_rms"],
        "cp_ff": 1e15 * noise["cp_f"],
        "cn_ff": 1e15 * noise["cn_f"],
        "alpha": noise["alpha"],
        "held_slope": kick["held_slope"],
        "preamp_gain": noise["gain"],
        "rppd_noise_ratio": noise["rppd_noise_ratio"],
        "sampled_noise_uv": 1e6 * sampled,
        "comparator_noise_uv": 1e6 * comparator,
        "noise_uv": 1e6 * params.noise,
        "decision_t0_ns": 1e9 * t0,
        "decision_tau_ps": 1e12 * tau,
        "latch_window_ns": 1e9 * params.window,
        "metastable_uv": 1e6 * adc.metastable_overdrive(params),
        "late_decisions": late,
        "blocks_cpu_s": found["seconds"] + kick["seconds"],
    }
    return params, offsets[second], figures

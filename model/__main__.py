import sys

import numpy as np

from lofaz import spectrum
from lofaz.linearity import RecordError
from model import adc, params, spice

TRIALS = 10_000
SINE_SAMPLES = 4096
SINE_CYCLES = 2047               # near Nyquist, odd so that every sample phase differs
SINE_AMPLITUDE = 0.24
FSAMPLE = 250e6


def main():
    try:
        corner = spice.Corner()
        found, second_offsets, figures = params.measure(corner)
    except (spice.SimulationError, RecordError) as error:
        sys.exit(f"model: {error}")
    seed = int(corner.seed) if corner.seed else 1
    rng = np.random.default_rng(seed)

    percent, worst_dnl, worst_inl = adc.yield_trials(found, rng, TRIALS)
    np.savetxt(corner.folder / "trials.txt", np.column_stack([worst_dnl, worst_inl]), fmt="%.5f",
               header="max_dnl_lsb max_inl_lsb")

    times = np.arange(SINE_SAMPLES) / FSAMPLE
    inputs = adc.tracked_sine(found, times, SINE_CYCLES / SINE_SAMPLES * FSAMPLE, SINE_AMPLITUDE, phase=0.1)
    records = {"first": adc.convert(found, inputs, rng),
               "second": adc.convert(found, inputs, rng, offsets=second_offsets)}
    try:
        name, sndr = spectrum.worst_sndr(records, SINE_SAMPLES, SINE_CYCLES, codes=True)
    except RecordError as error:
        sys.exit(f"model: sine record: {error}")
    np.savetxt(corner.folder / "sine_codes.txt", records[name], fmt="%d")

    print(f"yield_pct = {percent:.6g}")
    print(f"sndr_nyquist_db = {sndr:.6g}")
    print(f"worst_dnl_median_lsb = {np.median(worst_dnl):.6g}")
    print(f"worst_inl_median_lsb = {np.median(worst_inl):.6g}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()

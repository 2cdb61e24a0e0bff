import sys

import numpy as np

from lofaz import sine, spectrum
from lofaz.linearity import RecordError
from model import adc, params, spice


def main():
    try:
        corner = spice.Corner()
        found, _, figures = params.measure(corner)
        run = sine.run(corner.folder / "sine", corner.header, corner.netlist, corner.vdd, corner.dvdd)
    except (spice.SimulationError, sine.SimulationError, RecordError) as error:
        sys.exit(f"agreement: {error}")
    seed = int(corner.seed) if corner.seed else 1
    rng = np.random.default_rng(seed)

    # the model holds the source's sine at the transistors' own sampling instants
    phase = np.radians(sine.phase_degrees())
    inputs = adc.tracked_sine(found, run.instants, sine.frequency(), sine.AMPLITUDE, phase, sine.CENTRE)
    codes = adc.convert(found, inputs, rng)
    try:
        transistor = spectrum.sndr_db(run.codes, sine.SAMPLES, sine.CYCLES, codes=True)
        model = spectrum.sndr_db(codes, sine.SAMPLES, sine.CYCLES, codes=True)
    except RecordError as error:
        sys.exit(f"agreement: {error}")
    np.savetxt(corner.folder / "transistor_codes.txt", run.codes, fmt="%d")
    np.savetxt(corner.folder / "model_codes.txt", codes, fmt="%d")

    print("transistor_codes: " + " ".join(str(code) for code in run.codes))
    print("model_codes: " + " ".join(str(code) for code in codes))
    print(f"sndr_transistor_db = {transistor:.6g}")
    print(f"sndr_model_db = {model:.6g}")
    print(f"sndr_gap_db = {abs(transistor - model):.6g}")
    print(f"sine_cpu_s = {run.cpu_s:.6g}")
    for key in ("offset_mean_mv", "memory_pct", "kick_error_min_mv", "kick_error_max_mv", "track_lag_deg", "noise_uv"):
        print(f"{key} = {figures[key]:.6g}")


if __name__ == "__main__":
    main()

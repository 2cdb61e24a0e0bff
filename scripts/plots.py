#!/usr/bin/env python3
"""Datasheet plots of the ramp linearity, the model yield and the sine spectrum."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lofaz import linearity as lin
from lofaz import spectrum
from lofaz.linearity import RecordError

FIGURE_SIZE = (6.4, 4.0)     # inches, 640 x 400 pixels at 100 dpi
DPI = 100
LIMIT_LSB = 0.75
SPECTRUM_SAMPLES = 64
SPECTRUM_FLOOR_DB = -90


# FILES

def read_columns(path, names):
    """Rows of numbers under an optional header; lines starting with # are skipped."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: file missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if not rows and fields == list(names):
            continue
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(names)} "
                              f"({' '.join(names)})")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(np.isfinite(values)):
            raise RecordError(f"{path}:{number}: nan or inf in '{line.strip()}'")
        rows.append(values)
    if not rows:
        raise RecordError(f"{path}: no data")
    return np.array(rows)


def as_codes(values, path):
    if np.any((values < 0) | (values > 2**lin.BITS - 1) | (values != np.round(values))):
        raise RecordError(f"{path}: entries that are not codes 0 to {2**lin.BITS - 1}")
    return values.astype(int)


def read_codes(path):
    return as_codes(read_columns(path, ["code"])[:, 0], path)


# PLOTS

def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_linearity(inputs, codes, out):
    dnl = lin.histogram_dnl(codes)
    inl = lin.endpoint_inl(lin.transition_levels(codes, inputs))

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    upper.bar(np.arange(1, 2**lin.BITS - 1), dnl, width=0.6, color="tab:blue")
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"Ramp, {len(codes)} samples: max |DNL| {lin.worst(dnl):.2f} LSB, "
                    f"max |INL| {lin.worst(inl):.2f} LSB", fontsize=10)

    # INL of transition k is drawn at code k, the code it leads into
    lower.plot(np.arange(1, 2**lin.BITS), inl, marker="o", color="tab:red")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    lower.set_xticks(np.arange(0, 2**lin.BITS))
    for axes in (upper, lower):
        axes.axhline(0, color="black", linewidth=0.8)
        axes.grid(True, alpha=0.3)
    save(figure, out)


def plot_yield(max_dnl, max_inl, out, limit=LIMIT_LSB):
    max_dnl = np.asarray(max_dnl, dtype=float)
    max_inl = np.asarray(max_inl, dtype=float)
    if max_dnl.size == 0 or max_dnl.shape != max_inl.shape:
        raise RecordError("yield needs one max |DNL| and one max |INL| for every trial")
    if np.any(max_dnl < 0) or np.any(max_inl < 0):
        raise RecordError("a max |DNL| or max |INL| is negative")
    passing = int(np.sum((max_dnl <= limit) & (max_inl <= limit)))

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    top = max(limit, max_dnl.max(), max_inl.max()) * 1.1
    bins = np.linspace(0, top, 31)
    axes.hist(max_dnl, bins=bins, histtype="stepfilled", alpha=0.5, label="max |DNL|")
    axes.hist(max_inl, bins=bins, histtype="stepfilled", alpha=0.5, label="max |INL|")
    axes.axvline(limit, color="black", linestyle="--", label=f"limit {limit:g} LSB")
    axes.set_xlabel("LSB")
    axes.set_ylabel("Trials")
    axes.set_title(f"{passing} of {max_dnl.size} trials within {limit:g} LSB", fontsize=10)
    axes.legend()
    axes.grid(True, alpha=0.3)
    save(figure, out)


def plot_spectrum(transistor_codes, model_codes, cycles, out, samples=SPECTRUM_SAMPLES):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    frequency = np.arange(1, samples // 2 + 1) / samples
    for name, codes, marker in [("transistors", transistor_codes, "o"),
                                ("model", model_codes, "s")]:
        try:
            tone = spectrum.analyse(codes, samples, cycles, codes=True)
        except RecordError as error:
            raise RecordError(f"{name}: {error}") from None
        # an empty bin reads as minus infinity or far below the rest, so the plot floors it
        level = np.maximum(spectrum.dbfs(tone.power[1:]), SPECTRUM_FLOOR_DB)
        axes.plot(frequency, level, marker=marker, markersize=4,
                  label=f"{name}, SNDR {tone.sndr_db:.1f} dB, SFDR {tone.sfdr_db:.1f} dB")
    axes.set_xlabel("Frequency (fs)")
    axes.set_ylabel("dBFS")
    axes.set_xlim(0, 0.5)
    axes.set_ylim(SPECTRUM_FLOOR_DB, 5)
    axes.set_title(f"{samples}-sample sine, {cycles} cycles, no window", fontsize=10)
    axes.legend(fontsize=9)
    axes.grid(True, alpha=0.3)
    save(figure, out)


# COMMAND LINE

def main():
    parser = argparse.ArgumentParser(description="Datasheet plots as PNG files.")
    commands = parser.add_subparsers(dest="plot", required=True)
    ramp = commands.add_parser("ramp", help="DNL and INL of the whole-circuit ramp")
    ramp.add_argument("codes", help="ramp codes.txt: vin_at_sampling_instant code")
    ramp.add_argument("out")
    trials = commands.add_parser("yield", help="max |DNL| and max |INL| over model trials")
    trials.add_argument("trials", help="rows of max_dnl_lsb max_inl_lsb")
    trials.add_argument("out")
    sine = commands.add_parser("spectrum", help="spectrum from transistors and from the model")
    sine.add_argument("transistor", help="one code a line")
    sine.add_argument("model", help="one code a line")
    sine.add_argument("cycles", type=int)
    sine.add_argument("out")
    arguments = parser.parse_args()

    try:
        if arguments.plot == "ramp":
            columns = read_columns(arguments.codes, ["vin_at_sampling_instant", "code"])
            plot_linearity(columns[:, 0], as_codes(columns[:, 1], arguments.codes), arguments.out)
        elif arguments.plot == "yield":
            columns = read_columns(arguments.trials, ["max_dnl_lsb", "max_inl_lsb"])
            plot_yield(columns[:, 0], columns[:, 1], arguments.out)
        else:
            plot_spectrum(read_codes(arguments.transistor), read_codes(arguments.model),
                          arguments.cycles, arguments.out)
    except RecordError as error:
        sys.exit(f"plots: {error}")
    except OSError as error:
        sys.exit(f"plots: cannot write {arguments.out}: {error}")


if __name__ == "__main__":
    main()

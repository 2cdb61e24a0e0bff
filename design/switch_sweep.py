#!/usr/bin/env python3
"""On-resistance of the lofaz_switch sizes against the level they pass, per corner."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from kit import kit_root

KIT = kit_root()
MODELS = KIT / "libs.tech" / "ngspice" / "models"
ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "design" / "switch"

CORNERS = {"tt": ("mos_tt", 27, 1.2), "ss_cold": ("mos_ss", -40, 1.08), "ss_hot": ("mos_ss", 85, 1.08),
           "ff_cold": ("mos_ff", -40, 1.32), "ff_hot": ("mos_ff", 85, 1.32)}
SIZES = {"input": (8.0, 16.0, "b", "b"), "first_cut": (8.0, 16.0, "b", "0"), "input_plain": (4.0, 8.0, "vdd", "0"),
         "feedback": (1.0, 6.0, "vdd", "0")}
LEVELS = np.round(np.arange(0.30, 1.101, 0.05), 3)


def deck(section, temp, vdd, wn, wp, nwell, pwell):
    return f"""switch resistance
.lib {MODELS}/cornerMOSlv.lib {section}
.include {ROOT}/cir/lofaz_switch.spice
.temp {temp}
vdd vdd 0 {vdd}
von on 0 {vdd}
vonb onb 0 0
xs a b on onb on {nwell} {pwell} lofaz_switch wn={wn}u wp={wp}u
vprobe a b 0.01
* a well on the driven side a sits 10 mV from b
vlevel b 0 0.5
.control
dc vlevel {LEVELS[0]} {LEVELS[-1]} 0.05
wrdata switch.dat i(vprobe)
.endc
.end
"""


def main():
    print(f"{'corner':8} {'switch':9} " + " ".join(f"{level:6.2f}" for level in LEVELS))
    for corner, (section, temp, vdd) in CORNERS.items():
        for name, (wn, wp, nwell, pwell) in SIZES.items():
            folder = OUT / f"{corner}_{name}"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
            (folder / "switch.sp").write_text(deck(section, temp, vdd, wn, wp, nwell, pwell))
            env = dict(os.environ, PDK="ihp-sg13g2")
            run = subprocess.run(["ngspice", "-b", "switch.sp"], cwd=folder, env=env,
                                 capture_output=True, text=True)
            data_file = folder / "switch.dat"
            if run.returncode != 0 or not data_file.exists():
                sys.exit(f"ngspice failed at {corner} {name}:\n{run.stdout[-1500:]}")
            data = np.loadtxt(data_file)
            if data.ndim != 2 or len(data) != len(LEVELS):
                sys.exit(f"unexpected sweep length at {corner} {name}")
            ohms = 0.01 / np.abs(data[:, 1])
            print(f"{corner:8} {name:9} " + " ".join(f"{value:6.0f}" for value in ohms))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""gm/ID sizing tables for sg13_lv_nmos and sg13_lv_pmos at three corners."""

import csv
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
OUT = ROOT / "build" / "design"

W = 10.0                                # um, one finger
LENGTHS = [0.13, 0.2, 0.3, 0.5, 1.0]    # um
VDS = 0.4
VGS_START, VGS_STOP, VGS_STEP = 0.2, 1.2, 0.01
CORNERS = {"tt": ("mos_tt", 27), "ss_cold": ("mos_ss", -40), "ff_hot": ("mos_ff", 85)}
DEVICES = ("nmos", "pmos")
TARGETS = (10, 15, 20)
QUANTITIES = ("ids", "gm", "gds", "cgs", "cgd", "cgsol", "cgdol")


def deck(device, section, temp):
    # PMOS runs with source and bulk at ground, gate and drain negative
    sign = 1 if device == "nmos" else -1
    ad = W * 0.34
    pd = 2 * (W + 0.34)
    lines = [f"gm/ID sweep {device}",
             f".lib {MODELS}/cornerMOSlv.lib {section}",
             f".temp {temp}",
             "vg g 0 0",
             f"vd d 0 {sign * VDS}"]
    for index, length in enumerate(LENGTHS):
        lines.append(f"xm{index} d g 0 0 sg13_lv_{device} w={W}u l={length}u ng=1 "
                     f"ad={ad}p as={ad}p pd={pd}u ps={pd}u")

    probes = [f"@n.xm{index}.nsg13_lv_{device}[{name}]"
              for index in range(len(LENGTHS)) for name in QUANTITIES]
    if sign > 0:
        sweep = f"dc vg {VGS_START} {VGS_STOP} {VGS_STEP}"
    else:
        sweep = f"dc vg {-VGS_START} {-VGS_STOP} {-VGS_STEP}"
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "save " + " ".join(probes),
              sweep,
              f"wrdata {device}.dat " + " ".join(probes),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(device, corner):
    section, temp = CORNERS[corner]
    folder = OUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / f"{device}.sp").write_text(deck(device, section, temp))
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", f"{device}.sp"], cwd=folder, env=env,
                         capture_output=True, text=True)
    data_file = folder / f"{device}.dat"
    if run.returncode != 0 or not data_file.exists():
        sys.exit(f"ngspice failed on {device} {corner}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    data = np.loadtxt(data_file)
    if data.ndim != 2 or len(data) == 0:
        sys.exit(f"empty sweep for {device} {corner}")
    return np.abs(data[:, 0]), np.abs(data[:, 1:])


def table(device, corner):
    vgs, columns = simulate(device, corner)
    count = len(QUANTITIES)
    rows = []
    for index, length in enumerate(LENGTHS):
        ids, gm, gds, cgs, cgd, cgsol, cgdol = columns[:, index * count:(index + 1) * count].T
        # total Cgs and Cgd include the overlap and fringe parts
        cgs_total = cgs + cgsol
        cgd_total = cgd + cgdol
        ft = gm / (2 * np.pi * (cgs_total + cgd_total))
        for k in range(len(vgs)):
            rows.append({"corner": corner, "device": device, "l_um": length,
                         "vgs": round(vgs[k], 4),
                         "id_ua": ids[k] * 1e6,
                         "gm_id": gm[k] / ids[k],
                         "id_w_ua_um": ids[k] * 1e6 / W,
                         "ft_ghz": ft[k] * 1e-9,
                         "gm_ro": gm[k] / gds[k]})
    return rows


def at_gm_id(rows, length, target):
    curve = [row for row in rows if row["l_um"] == length]
    gm_id = np.array([row["gm_id"] for row in curve])
    # use the strong-inversion side, where gm/ID falls monotonically with VGS
    peak = int(np.argmax(gm_id))
    falling = slice(peak, len(curve))
    x = gm_id[falling][::-1]
    if not x[0] <= target <= x[-1]:
        return None
    pick = lambda key: float(np.interp(target, x, np.array([row[key] for row in curve])[falling][::-1]))
    return pick("vgs"), pick("id_w_ua_um"), pick("ft_ghz"), pick("gm_ro")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    summary = []
    for corner in CORNERS:
        for device in DEVICES:
            rows = table(device, corner)
            if not rows:
                sys.exit(f"empty table for {device} {corner}")
            path = OUT / f"gmid_{device}_{corner}.csv"
            with open(path, "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                writer.writeheader()
                for row in rows:
                    writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value)
                                     for key, value in row.items()})

            print(f"\n{device} {corner}: gm/ID, ID/W (uA/um), ft (GHz), gm*ro against VGS")
            print("  vgs " + "".join(f"{'L=' + str(length):>30}" for length in LENGTHS))
            for vgs in (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2):
                cells = []
                for length in LENGTHS:
                    row = next(r for r in rows if r["l_um"] == length and abs(r["vgs"] - vgs) < 1e-6)
                    cells.append(f"{row['gm_id']:6.1f} {row['id_w_ua_um']:8.2f} "
                                 f"{row['ft_ghz']:6.1f} {row['gm_ro']:6.1f}")
                print(f"{vgs:5.2f} " + "".join(f"{cell:>30}" for cell in cells))

            for length in LENGTHS:
                for target in TARGETS:
                    point = at_gm_id(rows, length, target)
                    if point is None:
                        continue
                    vgs, id_w, ft, gain = point
                    summary.append({"device": device, "corner": corner, "l_um": length,
                                    "gm_id": target, "vgs": f"{vgs:.3f}", "id_w_ua_um": f"{id_w:.3g}",
                                    "ft_ghz": f"{ft:.3g}", "gm_ro": f"{gain:.3g}"})

    if not summary:
        sys.exit("summary table is empty")
    with open(OUT / "gmid_summary.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(summary[0]))
        writer.writeheader()
        writer.writerows(summary)

    print("\nSUMMARY at gm/ID = 10, 15, 20")
    print(f"{'device':6} {'corner':8} {'L um':>5} {'gm/ID':>5} {'VGS':>6} {'ID/W uA/um':>10} {'ft GHz':>7} {'gm*ro':>6}")
    for row in summary:
        print(f"{row['device']:6} {row['corner']:8} {row['l_um']:5} {row['gm_id']:5} {row['vgs']:>6} "
              f"{row['id_w_ua_um']:>10} {row['ft_ghz']:>7} {row['gm_ro']:>6}")
    print(f"\ntables in {OUT}")


if __name__ == "__main__":
    main()

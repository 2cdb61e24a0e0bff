#!/usr/bin/env python3
"""StrongARM latch decision time against overdrive and size at three corners."""

import csv
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kit import kit_root

KIT = kit_root()
ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "design"
WORK = OUT / "strongarm"

CORNERS = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}
PROCESS = {"tt": ("mos_tt", 27), "ss_cold": ("mos_ss", -40), "ff_hot": ("mos_ff", 85)}
OVERDRIVES_MV = (2, 5, 10, 23, 50)
INPUT_WIDTHS = (4.0, 6.0, 8.0, 10.0)    # um
INPUT_LENGTHS = (0.2, 0.3)              # um
TAIL_WIDTHS = (2.0, 3.0)                # um

# fixed parts of the latch, as in the cell
CROSS_NMOS = (2.0, 0.3)                 # W, L in um
CROSS_PMOS = (2.5, 0.13)
RESET_PMOS = 0.5

SOURCE_OHM = 3.5e3
LOAD_FF = 25
CLOCK_WIRE_FF = 20
PERIOD_NS = 4.0
CLOCK_RISE_NS = 0.5
SENSE_MV = 1.0
WORKERS = 2
PELGROM_NMOS = 3.9                      # mV um
PELGROM_PMOS = 2.2


def mos(name, drain, gate, source, bulk, kind, width, length):
    area = width * 0.34
    perimeter = 2 * (width + 0.34)
    return (f"{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width}u l={length}u ng=1 "
            f"ad={area:.4g}p as={area:.4g}p pd={perimeter:.4g}u ps={perimeter:.4g}u")


def latch_subckt(size):
    # series sources on the gates of one cross-coupled nmos and pmos give the
    # sensitivity of the decision to their threshold, referred to the input
    win, lin, wtail = size
    wcn, lcn = CROSS_NMOS
    wcp, lcp = CROSS_PMOS
    lines = [".subckt sa inp inn lclk q qb avdd vss dn=0 dp=0",
             mos("xm0", "tail", "lclk", "vss", "vss", "nmos", wtail, 0.13),
             mos("xm1", "xp", "inp", "tail", "vss", "nmos", win, lin),
             mos("xm2", "xn", "inn", "tail", "vss", "nmos", win, lin),
             "vdn gn3 op {dn}",
             mos("xm3", "on", "gn3", "xp", "vss", "nmos", wcn, lcn),
             mos("xm4", "op", "on", "xn", "vss", "nmos", wcn, lcn),
             "vdp gp5 op {-dp}",
             mos("xm5", "on", "gp5", "avdd", "avdd", "pmos", wcp, lcp),
             mos("xm6", "op", "on", "avdd", "avdd", "pmos", wcp, lcp),
             mos("xm7", "on", "lclk", "avdd", "avdd", "pmos", RESET_PMOS, 0.13),
             mos("xm8", "op", "lclk", "avdd", "avdd", "pmos", RESET_PMOS, 0.13),
             mos("xm9", "xp", "lclk", "avdd", "avdd", "pmos", RESET_PMOS, 0.13),
             mos("xm10", "xn", "lclk", "avdd", "avdd", "pmos", RESET_PMOS, 0.13),
             "xbn sn on avdd vss sg13g2_buf_1",
             "xbp sp op avdd vss sg13g2_buf_1",
             "xnq q sn qb avdd vss sg13g2_nand2_2",
             "xnqb qb sp q avdd vss sg13g2_nand2_2",
             ".ends"]
    return lines


def cases():
    # (label, differential input in mV, nmos gate offset, pmos gate offset)
    rows = [(f"od{mv}", mv, 0.0, 0.0) for mv in OVERDRIVES_MV]
    rows += [("hold", 23, 0.0, 0.0),
             ("sin", SENSE_MV, 0.0, 0.0),
             ("sn", 0.0, SENSE_MV, 0.0),
             ("sp", 0.0, 0.0, SENSE_MV)]
    return rows


def deck(corner, size):
    vdd = CORNERS[corner]
    common = vdd - 0.25
    half = vdd / 2
    fall = CLOCK_RISE_NS + PERIOD_NS / 2
    section, temp = PROCESS[corner]
    lines = [f"StrongARM sweep {corner} {size}",
             f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib {section}",
             f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
             f".temp {temp}",
             *latch_subckt(size),
             f"vsup avdd 0 {vdd}",
             f"vclk ck 0 pulse(0 {vdd} {CLOCK_RISE_NS - 0.1}n 60p 60p {PERIOD_NS / 2 - 0.06}n {PERIOD_NS}n)",
             f"vcm cm 0 {common}"]
    for label, mv, dn, dp in cases():
        lines += [f"vp_{label} sp_{label} cm {mv / 2000}",
                  f"vn_{label} sn_{label} cm {-mv / 2000}",
                  f"rp_{label} sp_{label} inp_{label} {SOURCE_OHM}",
                  f"rn_{label} sn_{label} inn_{label} {SOURCE_OHM}",
                  f"vi_{label} avdd sup_{label} 0",
                  f"xb_{label} lclk_{label} ck avdd 0 sg13g2_buf_2",
                  f"cw_{label} lclk_{label} 0 {CLOCK_WIRE_FF}f",
                  f"x_{label} inp_{label} inn_{label} lclk_{label} q_{label} qb_{label} sup_{label} 0 sa "
                  f"dn={dn / 1000} dp={dp / 1000}",
                  f"cq_{label} q_{label} 0 {LOAD_FF}f",
                  f"cqb_{label} qb_{label} 0 {LOAD_FF}f"]
        # previous decision opposite to the coming one, except in the hold case
        if label == "hold":
            lines.append(f".ic v(q_{label})={vdd} v(qb_{label})=0")
        else:
            lines.append(f".ic v(q_{label})=0 v(qb_{label})={vdd}")

    measures = []
    for label, *_ in cases():
        measures += [f"meas tran tc_{label} when v(lclk_{label})={half} rise=1",
                     f"meas tran tq_{label} when v(q_{label})={half} rise=1",
                     f"meas tran tqb_{label} when v(qb_{label})={half} fall=1",
                     f"meas tran e_{label} integ i(vi_{label}) from={CLOCK_RISE_NS - 0.2}n "
                     f"to={CLOCK_RISE_NS - 0.2 + PERIOD_NS}n",
                     f"meas tran kmax_{label} max v(inp_{label}) from={CLOCK_RISE_NS - 0.1}n to={fall}n",
                     f"meas tran kmin_{label} min v(inp_{label}) from={CLOCK_RISE_NS - 0.1}n to={fall}n",
                     f"let kick_{label} = abs(v(inp_{label})-v(inn_{label})-{mv / 1000})",
                     f"meas tran kd_{label} max kick_{label} from={CLOCK_RISE_NS - 0.1}n to={fall}n"]
    # output differential of the sensitivity cases when the input case reaches 100 mV
    for label in ("sin", "sn", "sp"):
        measures.append(f"let split_{label} = v(x_{label}.op)-v(x_{label}.on)")
    measures.append("let reach = abs(split_sin)")
    measures.append("meas tran ts when reach=0.1 rise=1")
    for label in ("sin", "sn", "sp"):
        measures.append(f"meas tran v_{label} find split_{label} at=ts")

    lines += [".option method=gear reltol=1e-4",
              ".control",
              f"tran 2p {CLOCK_RISE_NS - 0.2 + PERIOD_NS + 0.05}n",
              *measures,
              "echo SWEEP_DONE",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def parse(text, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*{NUMBER}", text, re.MULTILINE)
    if not found:
        return None
    return float(found[-1])


def simulate(corner, size):
    tag = f"{corner}_w{size[0]:g}_l{size[1]:g}_t{size[2]:g}"
    folder = WORK / tag
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / "sweep.sp").write_text(deck(corner, size))
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env,
                         capture_output=True, text=True, timeout=1800)
    text = run.stdout + run.stderr
    (folder / "sweep.log").write_text(text)
    if run.returncode != 0 or "SWEEP_DONE" not in text or re.search(r"timestep too small|error(?!: measure)", text, re.I):
        raise RuntimeError(f"ngspice failed in {folder}:\n{text[-1500:]}")
    return tag, text


def figures(corner, size, text):
    vdd = CORNERS[corner]
    win, lin, wtail = size
    values = {}
    for label, mv, *_ in cases():
        clock, rise, fall, charge = (parse(text, f"{key}_{label}") for key in ("tc", "tq", "tqb", "e"))
        high, low, kick = (parse(text, f"{key}_{label}") for key in ("kmax", "kmin", "kd"))
        if None in (clock, high, low, kick, charge):
            raise RuntimeError(f"missing measure for {label} at {corner} {size}")
        # an unresolved output leaves its measure failed, read as no decision
        decision = math.nan if None in (rise, fall) else (max(rise, fall) - clock) * 1e9
        source = vdd - 0.25 + mv / 2000
        values[label] = {"decision_ns": decision,
                         "energy_fj": charge * vdd * 1e15,
                         "kick_mv": max(high - source, source - low) * 1e3,
                         "kick_diff_mv": kick * 1e3}
    reference, nmos, pmos = (parse(text, f"v_{label}") for label in ("sin", "sn", "sp"))
    if None in (reference, nmos, pmos) or reference == 0:
        raise RuntimeError(f"missing sensitivity measure at {corner} {size}")
    gain_nmos, gain_pmos = nmos / reference, pmos / reference

    # Pelgrom estimate, both devices of each pair
    sigma_in = PELGROM_NMOS / math.sqrt(win * lin)
    sigma_cn = PELGROM_NMOS / math.sqrt(CROSS_NMOS[0] * CROSS_NMOS[1])
    sigma_cp = PELGROM_PMOS / math.sqrt(CROSS_PMOS[0] * CROSS_PMOS[1])
    offset = math.sqrt(2) * math.hypot(sigma_in, gain_nmos * sigma_cn, gain_pmos * sigma_cp)

    rows = []
    for label, mv, *_ in cases()[:len(OVERDRIVES_MV)]:
        entry = values[label]
        rows.append({"corner": corner, "input_w_um": win, "input_l_um": lin, "tail_w_um": wtail,
                     "overdrive_mv": mv, "decision_ns": entry["decision_ns"],
                     "energy_fj": entry["energy_fj"], "power_uw_250mhz": entry["energy_fj"] * 0.25,
                     "hold_energy_fj": values["hold"]["energy_fj"],
                     "kick_mv": entry["kick_mv"], "kick_diff_mv": entry["kick_diff_mv"],
                     "cross_nmos_gain": gain_nmos, "cross_pmos_gain": gain_pmos,
                     "offset_sigma_mv": offset})
    return rows


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    sizes = list(itertools.product(INPUT_WIDTHS, INPUT_LENGTHS, TAIL_WIDTHS))
    jobs = [(corner, size) for corner in CORNERS for size in sizes]

    rows = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [(corner, size, pool.submit(simulate, corner, size)) for corner, size in jobs]
        for corner, size, future in futures:
            try:
                _, text = future.result()
                rows += figures(corner, size, text)
            except (RuntimeError, subprocess.TimeoutExpired) as failure:
                for pending in futures:
                    pending[2].cancel()
                sys.exit(str(failure))

    path = OUT / "strongarm_sweep.csv"
    with open(path, "w", newline="") as handle:
        handle.write("# generated by design/strongarm_sweep.py\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value)
                             for key, value in row.items()})

    print(f"{'corner':8} {'Win':>4} {'Lin':>5} {'Wt':>4} {'od mV':>5} {'t ns':>6} {'E fJ':>6} "
          f"{'E hold':>6} {'kick':>6} {'kdiff':>6} {'k_n':>5} {'k_p':>5} {'sigma':>5}")
    for row in rows:
        print(f"{row['corner']:8} {row['input_w_um']:4g} {row['input_l_um']:5g} {row['tail_w_um']:4g} "
              f"{row['overdrive_mv']:5d} {row['decision_ns']:6.3f} {row['energy_fj']:6.1f} {row['hold_energy_fj']:6.1f} "
              f"{row['kick_mv']:6.1f} {row['kick_diff_mv']:6.2f} {row['cross_nmos_gain']:5.2f} "
              f"{row['cross_pmos_gain']:5.2f} {row['offset_sigma_mv']:5.2f}")
    print(f"\ntable in {path}")

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("matplotlib missing, no plot")
        return
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(12, 4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for size in sizes:
            points = [row for row in rows if row["corner"] == corner
                      and (row["input_w_um"], row["input_l_um"], row["tail_w_um"]) == size]
            overdrive = np.array([row["overdrive_mv"] for row in points])
            decision = np.array([row["decision_ns"] for row in points])
            axis.semilogx(overdrive, decision, marker=".", linewidth=0.8,
                          label=f"{size[0]:g}/{size[1]:g} t{size[2]:g}")
        axis.set_title(corner)
        axis.set_xlabel("overdrive (mV)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("decision time (ns)")
    axes[-1].legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(OUT / "strongarm_sweep.png", dpi=120)
    print(f"plot in {OUT / 'strongarm_sweep.png'}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Draws one Lofaz comparator slice from the IHP SG13G2 device PCells and standard cells."""

import os
import subprocess
import sys
import zlib
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"
PCELL_SCRIPT = Path(__file__).resolve().parent / "pcell.py"

# DEVICE SIZES (um), as in cir/lofaz_slice.spice and its subcircuits
INPUT_GATE = (8, 16)         # xsip, xsin, replica xsdn: wn, wp
REFERENCE_GATE = (8, 16)     # xsrp, xsrn
FEEDBACK_GATE = (1, 6)       # xfbp, xfbn
SWITCH_L = 0.13
PAIR_W, PAIR_L, PAIR_FINGERS = 20, 0.2, 4        # preamp xm1, xm2, per device
TAIL_W, TAIL_L, TAIL_FINGERS = 30, 1, 15         # preamp xmt
LOAD_W, LOAD_L = 1, 19                           # preamp xrp, xrn
CAP_SIDE = 7.1                                   # xcp1, xcp2, xcn1, xcn2
LATCH_TAIL = (2, 0.13)                           # xm0
LATCH_PAIR = (10, 0.2)                           # xm1, xm2
LATCH_CROSS_N = (2, 0.3)                         # xm3, xm4
LATCH_CROSS_P = (2.5, 0.13)                      # xm5, xm6
LATCH_RESET = (0.5, 0.13)                        # xm7 to xm10
WELL_VIN = (8, 10)                               # isolbox w, l of the input gate and replica
WELL_REF = (8, 14)                               # isolbox w, l of the tap's three gates

PORTS = ["vin", "ref", "p1", "p1b", "p1e", "p1eb", "p2", "p2b", "bst", "lclk", "nbias", "t", "avdd", "vss"]
LABELLED = PORTS + ["xp", "xn", "gp", "gn", "dp", "dn", "tb"]

# LAYERS (layer, datatype)
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
NWELL, NBULAY = (31, 0), (32, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}    # 6 is TopMetal1
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
METAL4_PIN, METAL4_TEXT = (50, 2), (50, 25)
BOUNDARY = (189, 0)

# ROUTING GRID
RISER_W = 0.2          # Metal3 riser
RISER_PITCH = 0.45
TRACK_W = 0.3          # Metal4 track
TRACK_PITCH = 0.7
TRACK_START = 3.0      # height of the first track
TRACK_COUNT = 32
STRAP_W = 0.3          # Metal2 strap

top = gdstk.Cell("lofaz_slice")
library = gdstk.Library("lofaz", unit=1e-6, precision=1e-9)
library.add(top)


def box(layer, x0, y0, x1, y1, cell=None):
    (cell or top).add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("lofaz_slice: PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not (kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyt").is_file():
        sys.exit(f"lofaz_slice: no IHP SG13G2 kit under PDK_ROOT={root}")
    return kit


KIT = kit_root()


# PCELLS
# KLayout writes each PCell into its own GDS, one PCell per run.

pcell_cache = {}


def pcell(kind, **params):
    text = ";".join(f"{key}={value}" for key, value in sorted(params.items()))
    if (kind, text) in pcell_cache:
        return pcell_cache[kind, text]
    name = f"{kind}_{zlib.crc32(text.encode()):08x}"
    path = OUT / "pcells" / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.is_file():
        cell = gdstk.read_gds(str(path)).cells[0]
        cell.remove(*cell.labels)
        library.add(cell)
        pcell_cache[kind, text] = cell
        return cell
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"))
    command = ["klayout", "-zz", "-rd", f"pcell={kind}", "-rd", f"name={name}", "-rd", f"params={text}",
               "-rd", f"out={path}", "-r", str(PCELL_SCRIPT)]
    run = subprocess.run(command, env=environment, capture_output=True, text=True)
    if run.returncode or not path.is_file():
        sys.exit(f"lofaz_slice: KLayout failed on {kind} {text}\n{run.stdout}{run.stderr}")
    cell = gdstk.read_gds(str(path)).cells[0]
    cell.remove(*cell.labels)
    library.add(cell)
    pcell_cache[kind, text] = cell
    return cell


def shapes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


def um(value):
    return f"{value:g}u"


# ROUTING
# Every pin is lifted on a Metal3 riser to a Metal4 track of its net in the channel over the
# devices. Pins are collected first, tracks are given out next and the risers drawn last.

requests = []          # (net, Metal2 rectangle, y, reach) of every pin
drops = {}             # net -> x where a Metal5 island drops onto its track
metal2 = []            # every Metal2 rectangle, for the clearance search
straps = []            # (net, y, rectangle) of every device strap


def metal2_free(rect, own=()):
    x0, y0, x1, y1 = rect
    return all(x1 + 0.22 <= a0 or a1 + 0.22 <= x0 or y1 + 0.22 <= b0 or b1 + 0.22 <= y0
               for a0, b0, a1, b1 in metal2 if (a0, b0, a1, b1) not in own)


def add_metal2(x0, y0, x1, y1):
    rect = (round(min(x0, x1), 3), round(min(y0, y1), 3), round(max(x0, x1), 3), round(max(y0, y1), 3))
    metal2.append(rect)
    box(METAL[2], *rect)
    return rect


def strap(net, x0, x1, y):
    # a strap in line with one of the same net just beside it joins it and needs no riser
    for other, oy, old in straps:
        if other == net and abs(oy - y) < 1e-3 and -0.01 < x0 - old[2] < 2.0:
            bridge = (old[2], round(y - STRAP_W / 2, 3), round(x1, 3), round(y + STRAP_W / 2, 3))
            if metal2_free(bridge, own=[old]):
                straps.append((net, y, add_metal2(*bridge)))
                return
    rect = add_metal2(x0, y - STRAP_W / 2, x1, y + STRAP_W / 2)
    straps.append((net, y, rect))
    requests.append((net, rect, y, 6.0))


def escape(net, x0, y0, x1, y1):
    """Lifts a Metal1 pin rectangle through Via1 to a Metal2 pad, at the free spot nearest its centre."""
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    spots = [(round(cx + i * 0.05, 2), round(cy + j * 0.05, 2)) for i in range(-30, 31) for j in range(-30, 31)]
    for x, y in sorted(spots, key=lambda p: (p[0] - cx) ** 2 + (p[1] - cy) ** 2):
        inside_x = x0 + 0.105 <= x <= x1 - 0.105 and y0 + 0.145 <= y <= y1 - 0.145
        inside_y = x0 + 0.145 <= x <= x1 - 0.145 and y0 + 0.105 <= y <= y1 - 0.105
        if not (inside_x or inside_y):
            continue
        pads = [(x - 0.3, y - 0.125, x + 0.3, y + 0.125), (x - 0.125, y - 0.3, x + 0.125, y + 0.3)]
        if y1 - y0 > x1 - x0:
            pads.reverse()
        for pad in pads:
            if metal2_free(pad):
                box(VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                requests.append((net, add_metal2(*pad), y, 4.0))
                return
    near = [r for r in metal2 if abs((r[0] + r[2]) / 2 - cx) < 1.5 and abs((r[1] + r[3]) / 2 - cy) < 1.5]
    sys.exit(f"lofaz_slice: no room on Metal2 over the {net} pin at {cx:.2f}, {cy:.2f} ({x0:.2f} {y0:.2f} {x1:.2f} {y1:.2f}), near {near}")


# TRANSISTORS
# A multi-finger PCell is wired by hand: each gate gets a poly bar and contact above or below the
# active, and each source or drain net a Metal2 strap. Straps run across the active where the
# fingers are tall enough, and otherwise below it on lengthened Metal1 strips.

def transistor(kind, x, y, l, finger, strips, gates, below=False, ties=(), levels=None):
    """strips: nets of the ng+1 diffusions; gates: (net, side) per finger, side 't' or 'b', with
    net 'tie' for a dummy whose gate is tied to the outer diffusion beside it. ties: Metal1 shapes
    of body ties joined to the first diffusion."""
    fingers = len(gates)
    cell = pcell(kind, w=um(finger * fingers), l=um(l), ng=str(fingers))
    top.add(gdstk.Reference(cell, (x, y)))
    height = max(r[3] for r in shapes(cell, ACTIV))      # narrow fingers get 0.3 um dog-bones
    polys = sorted({(p[0], p[2]) for p in shapes(cell, GATPOLY) if p[3] - p[1] > height})
    metal1 = sorted({(p[0], p[2]) for p in shapes(cell, METAL[1]) if p[1] <= 0.03 and p[3] >= height - 0.03})
    assert len(polys) == fingers and len(metal1) == fingers + 1, (kind, polys, metal1)

    # GATES
    for side in ("t", "b"):
        bar_y = y + height + 0.22 if side == "t" else y - 0.52
        runs = []
        for index, (net, gate_side) in enumerate(gates):
            if gate_side != side:
                continue
            if runs and runs[-1][0] == net != "tie" and runs[-1][2] == index - 1:
                runs[-1][2] = index
            else:
                runs.append([net, index, index])
        contacts = {}
        for net, first, last in runs:
            gx0, gx1 = x + polys[first][0], x + polys[last][1]
            centre = round((gx0 + gx1) / 2, 3)
            width = max(gx1 - gx0, 0.3)
            reach = (y + height, bar_y) if side == "t" else (bar_y + 0.3, y)
            for index in range(first, last + 1):
                box(GATPOLY, x + polys[index][0], reach[0], x + polys[index][1], reach[1])
            box(GATPOLY, centre - width / 2, bar_y, centre + width / 2, bar_y + 0.3)
            cy = round(bar_y + 0.15, 3)
            box(CONT, centre - 0.08, cy - 0.08, centre + 0.08, cy + 0.08)
            box(METAL[1], centre - 0.14, cy - 0.17, centre + 0.14, cy + 0.17)
            if net == "tie":
                # both diffusions beside a dummy are on one net, so the tie spans them
                left, right = metal1[first], metal1[first + 1]
                edge = y if side == "b" else y + height
                box(METAL[1], x + left[0], cy, x + right[1], edge)
                continue
            box(VIA[1], centre - 0.095, cy - 0.095, centre + 0.095, cy + 0.095)
            contacts.setdefault(net, []).append(centre)
        for net, centres in contacts.items():
            sx0, sx1 = min(centres) - 0.25, max(centres) + 0.25
            strap(net, sx0, max(sx1, sx0 + 0.9), bar_y + 0.15)

    # SOURCES AND DRAINS
    nets = list(dict.fromkeys(strips))
    inside = not below and height >= 0.8 * len(nets) - 0.1
    if not inside and any(side == "b" for _, side in gates):
        sys.exit(f"lofaz_slice: {kind} fingers of {finger} um are too short for {len(nets)} straps")
    for order, net in enumerate(nets):
        order = (levels or {}).get(net, order)
        sy = round(y + 0.6 + 0.8 * order if inside else y - 1.1 - 0.6 * order, 3)
        xs = []
        for (mx0, mx1), strip_net in zip(metal1, strips):
            if strip_net != net:
                continue
            mx = round(x + (mx0 + mx1) / 2, 3)
            xs.append(mx)
            if not inside:
                box(METAL[1], x + mx0, sy, x + mx1, y + 0.1)
            box(METAL[1], mx - 0.13, sy - 0.17, mx + 0.13, sy + 0.17)
            box(VIA[1], mx - 0.095, sy - 0.095, mx + 0.095, sy + 0.095)
        sx0, sx1 = min(xs) - 0.25, max(xs) + 0.25
        if sx1 - sx0 < 0.9:
            # short straps grow away from the middle of the device, so mirrored nets stay mirrored
            if sum(xs) / len(xs) > x + (metal1[0][0] + metal1[-1][1]) / 2:
                sx1 = sx0 + 0.9
            else:
                sx0 = sx1 - 0.9
        strap(net, sx0, sx1, sy)
    for tx0, ty0, tx1, ty1 in ties:
        box(METAL[1], tx0, y + height / 2 - 0.15, x + metal1[0][1], y + height / 2 + 0.15)
    return x + metal1[-1][1] + 0.07


def switch(kind, x, y, size, finger, a, b, on, onb, tie=None):
    """Bottom-plate gate with its half-size dummy sharing the b diffusion."""
    pattern = {2: (["a", "b", "b", "a"], ["on", "onb", "on"]),
               4: (["a", "b", "b", "a", "b", "b", "a"], ["on", "onb", "on", "on", "onb", "on"])}
    strips, gates = pattern[round(size / finger)]
    names = {"a": a, "b": b, "on": on, "onb": onb}
    return transistor(kind, x, y, SWITCH_L, finger, [names[s] for s in strips],
                      [(names[g], "t" if g == "on" else "b") for g in gates], ties=[tie] if tie else ())


def small_switch(kind, x, y, size, a, b, on, onb):
    # main device and its half-size dummy as two single-finger PCells
    x = transistor(kind, x, y, SWITCH_L, size, [a, b], [(on, "t")], below=True)
    return transistor(kind, x + 1.2, y, SWITCH_L, size / 2, [b, b], [(onb, "t")], below=True, levels={b: 1})


# TAPS

def tap(x0, y0, x1, y1, kind="p", net=None):
    """Substrate or well tie: contacts on Activ with its implant and Metal1."""
    box(ACTIV, x0, y0, x1, y1)
    if kind == "p":
        box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    horizontal = x1 - x0 >= y1 - y0
    length = x1 - x0 if horizontal else y1 - y0
    count = max(1, int((length - 0.16) / 0.36))
    middle = ((x0 + x1) if horizontal else (y0 + y1)) / 2
    for index in range(count):
        c = middle + (index - (count - 1) / 2) * 0.36
        cx, cy = (c, (y0 + y1) / 2) if horizontal else ((x0 + x1) / 2, c)
        box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    box(METAL[1], x0, y0, x1, y1)
    if net:
        centre = (x0 + x1) / 2 if horizontal else (y0 + y1) / 2
        if horizontal:
            escape(net, centre - 0.3, y0, centre + 0.3, y1)
        else:
            escape(net, x0, centre - 0.2, x1, centre + 0.2)
    return (x0, y0, x1, y1)


def substrate_row(x0, x1, y):
    # substrate ties along the bottom edge, lifted to vss every 12 um
    tap(x0, y, x1, y + 0.4)
    for xs in range(int(x0 + 3), int(x1 - 1), 12):
        escape("vss", xs, y, xs + 0.6, y + 0.4)


# FLOORPLAN
# One row of devices, the Metal4 channel over it and the capacitor row over the channel.

ROW = 2.0
x = 1.0


def isolbox(x0, y0, size):
    # the kit's isolbox drawing, ring tied to avdd; its inner p-well is the body of its nmos
    w, l = size
    cell = pcell("isolbox", w=um(w), l=um(l), cont_ring="t")
    top.add(gdstk.Reference(cell, (x0 + 1.05, y0 + 1.05)))
    ring = [r for r in shapes(cell, METAL[1]) if r[2] - r[0] > r[3] - r[1]][0]
    # the PCell contacts three sides of its ring; the fourth gets its own row
    inner_x0, inner_y0, inner_x1, inner_y1 = x0 + 1.05, y0 + 1.05, x0 + l - 1.05, y0 + w - 1.05
    middle = inner_y1 + 0.525
    count = int((inner_x1 - inner_x0) / 0.36)
    for index in range(count):
        cx = inner_x0 + 0.2 + index * 0.36
        box(CONT, cx - 0.08, middle - 0.08, cx + 0.08, middle + 0.08)
    box(METAL[1], inner_x0 + ring[0], middle - 0.14, inner_x1 - ring[0], middle + 0.14)
    escape("avdd", x0 + 1.05 + ring[0] + 1.5, y0 + 1.05 + ring[1], x0 + 1.05 + ring[0] + 2.1, y0 + 1.05 + ring[3])
    return x0 + 1.05, y0 + 1.05, x0 + l - 1.05, y0 + w - 1.05


def nmos_group(x0, y0, devices):
    # a body tie within 1 um of each nmos, so Magic keeps the isolated p-well as its own node
    for size, a, b, on, onb in devices:
        body = tap(x0, y0 + 0.5, x0 + 0.3, y0 + 3.5)
        x0 = switch("nmos", x0 + 0.65, y0, size, 4, a, b, on, onb, tie=body) + 0.45
    return x0


def pmos_group(x0, y0, devices):
    start = x0
    body = tap(x0, y0 + 1.0, x0 + 0.3, y0 + 7.0, kind="n")
    x0 += 0.7
    for index, (size, a, b, on, onb) in enumerate(devices):
        x0 = switch("pmos", x0, y0, size, 8 if size > 16 else 4, a, b, on, onb,
                    tie=body if index == 0 else None) + 0.9
    box(NWELL, start - 0.5, y0 - 1.3, x0 + 0.2, y0 + 8 + 1.3)
    return x0 + 0.2


# INPUT GATE AND REPLICA, BODIES ON VIN
wn, wp = INPUT_GATE
ix0, iy0, ix1, iy1 = isolbox(x, ROW, WELL_VIN)
nmos_group(ix0 + 0.7, iy0 + 0.95, [(wn, "vin", "xp", "bst", "p1b"), (wn, "vin", "xn", "vss", "avdd")])
pmos_group(x + 1.0, ROW + WELL_VIN[0] + 4.2, [(wp, "vin", "xp", "p1b", "p1"), (wp, "vin", "xn", "avdd", "vss")])
x += WELL_VIN[1] + 3.4

# GATES OF THE TAP, BODIES ON REF
wr, wrp = REFERENCE_GATE
rx0, ry0, rx1, ry1 = isolbox(x, ROW, WELL_REF)
nmos_group(rx0 + 0.7, ry0 + 0.95, [(wn, "ref", "xn", "p1", "p1b"), (wr, "ref", "xp", "p2", "p2b"),
                                 (wr, "ref", "xn", "p2", "p2b")])
pmos_group(x + 1.0, ROW + WELL_REF[0] + 4.2, [(wp, "ref", "xn", "p1b", "p1"), (wrp, "ref", "xp", "p2b", "p2"),
                                             (wrp, "ref", "xn", "p2b", "p2")])
x += WELL_REF[1] + 2.0
# PREAMP
# The pair is one row of fingers, A A B B B B A A with a dummy at each end, so both devices share
# one centroid. Each dummy's gate is tied to the tail diffusion beside it.
transistor("nmos", x, ROW + 1.0, TAIL_L, TAIL_W / TAIL_FINGERS,
           ["vss" if index % 2 == 0 else "xpre_tail" for index in range(TAIL_FINGERS + 1)],
           [("nbias", "t")] * TAIL_FINGERS)
pair_finger = PAIR_W / PAIR_FINGERS
A, B, D = ("gp", "t"), ("gn", "b"), ("tie", "b")
transistor("nmos", x, ROW + 4.6, PAIR_L, pair_finger,
           ["xpre_tail", "xpre_tail", "dp", "xpre_tail", "dn", "xpre_tail", "dn", "xpre_tail", "dp",
            "xpre_tail", "xpre_tail"],
           [D, A, A, B, B, B, B, A, A, D])

# FEEDBACK GATES
fn, fp = FEEDBACK_GATE
xs = x + 8.0
for d, g in (("dp", "gp"), ("dn", "gn")):
    xs = small_switch("nmos", xs, ROW + 6.0, fn, d, g, "p1e", "p1eb") + 5.0
xs = x + 8.0
well = xs - 1.0
tap(xs, ROW + 10.5, xs + 0.3, ROW + 13.5, kind="n", net="avdd")
xs += 0.9
for d, g in (("dp", "gp"), ("dn", "gn")):
    xs = switch("pmos", xs, ROW + 10.0, fp, fp / 2, d, g, "p1eb", "p1e") + 5.0
tap(xs, ROW + 10.5, xs + 0.3, ROW + 13.5, kind="n", net="avdd")
box(NWELL, well, ROW + 7.6, xs + 1.3, ROW + 14.3)
xs += 1.0
x = max(xs, x + TAIL_FINGERS * (TAIL_L + 0.38) + 0.5) + 1.0

# LOADS
load = pcell("rppd", w=um(LOAD_W), l=um(LOAD_L), b="0")
for d in ("dp", "dn"):
    top.add(gdstk.Reference(load, (x + 0.2, ROW + 1.6)))
    pads = sorted(shapes(load, METAL[1]), key=lambda r: r[1])
    low, high = pads[0], pads[-1]
    escape(d, x + 0.2 + low[0], ROW + 1.6 + low[1], x + 0.2 + low[2], ROW + 1.6 + low[3])
    escape("avdd", x + 0.2 + high[0], ROW + 1.6 + high[1], x + 0.2 + high[2], ROW + 1.6 + high[3])
    x += LOAD_W + 1.6
x += 1.0

# LATCH
# nmos row: tail, input pair, cross-coupled pair
latch = x
wt, lt = LATCH_TAIL
x = transistor("nmos", x, ROW + 1.5, lt, wt, ["xlatch_tail", "vss"], [("lclk", "t")]) + 7.0
wi, li = LATCH_PAIR
# A A B B B B A A: each drain diffusion is shared by two fingers of its own device, so both
# drains carry the same junction
x = transistor("nmos", x, ROW + 1.5, li, wi / 4,
               ["xlatch_tail", "xlatch_xp", "xlatch_tail", "xlatch_xn", "xlatch_tail", "xlatch_xn", "xlatch_tail",
                "xlatch_xp", "xlatch_tail"],
               [("dp", "t")] * 2 + [("dn", "b")] * 4 + [("dp", "t")] * 2) + 7.0
wc, lc = LATCH_CROSS_N
x = transistor("nmos", x, ROW + 1.5, lc, wc, ["xlatch_on", "xlatch_xp"], [("xlatch_op", "t")]) + 7.0
x = transistor("nmos", x, ROW + 1.5, lc, wc, ["xlatch_op", "xlatch_xn"], [("xlatch_on", "t")]) + 7.0
latch_end = x

# pmos row in one avdd well: cross-coupled pair and the four reset devices
x = latch
tap(x, ROW + 11.0, x + 0.3, ROW + 13.5, kind="n", net="avdd")
x += 3.0
wp5, lp5 = LATCH_CROSS_P
x = transistor("pmos", x, ROW + 11.0, lp5, wp5, ["xlatch_on", "avdd", "xlatch_op"],
               [("xlatch_op", "t"), ("xlatch_on", "b")], levels={"xlatch_on": 0, "xlatch_op": 0, "avdd": 1}) + 7.0
wr7, lr7 = LATCH_RESET
# reset devices in mirrored pairs, so each inner node has the same strap
for left, right in (("xlatch_on", "xlatch_op"), ("xlatch_xp", "xlatch_xn")):
    x = transistor("pmos", x, ROW + 11.0, lr7, wr7, [left, "avdd"], [("lclk", "t")], below=True,
                   levels={left: 0, "avdd": 1}) + 1.5
    x = transistor("pmos", x, ROW + 11.0, lr7, wr7, ["avdd", right], [("lclk", "t")], below=True,
                   levels={right: 0, "avdd": 1}) + 7.0
tap(x, ROW + 11.0, x + 0.3, ROW + 13.5, kind="n", net="avdd")
box(NWELL, latch - 0.6, ROW + 7.9, x + 1.2, ROW + 14.8)
x += 1.0
latch_end = max(latch_end, x)

# STANDARD CELLS
# placed from the kit's GDS, their labels removed so that only the slice's own names remain
kit_cells = gdstk.read_gds(str(KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"))
standard = {}


def stdcell(kind, x0, y0, connections):
    if kind not in standard:
        cell = next(c for c in kit_cells.cells if c.name == kind).copy(kind)
        cell.remove(*cell.labels)
        library.add(cell)
        standard[kind] = cell
    cell = standard[kind]
    top.add(gdstk.Reference(cell, (x0, y0)))
    source = next(c for c in kit_cells.cells if c.name == kind)
    for label in source.labels:
        if label.layer != 8 or label.text not in connections:
            continue
        for polygon in source.polygons:
            if (polygon.layer, polygon.datatype) == (8, 2) and polygon.contain(label.origin):
                (px0, py0), (px1, py1) = polygon.bounding_box()
                if label.text in ("VDD", "VSS"):
                    px0, px1 = 0.1, 0.7
                    py0, py1 = (-0.15, 0.15) if label.text == "VSS" else (3.63, 3.93)
                escape(connections[label.text], x0 + px0, y0 + py0, x0 + px1, y0 + py1)
                break
    (bx0, _), (bx1, _) = source.bounding_box()
    return x0 + bx1 - 0.24


power = {"VDD": "avdd", "VSS": "vss"}
x = latch
cells_y = ROW + 16.5
row_start = x
gap = 1.5
x = stdcell("sg13g2_buf_1", x, cells_y, {"A": "xlatch_on", "X": "xlatch_sn", **power}) + gap
x = stdcell("sg13g2_buf_1", x, cells_y, {"A": "xlatch_op", "X": "xlatch_sp"}) + gap
x = stdcell("sg13g2_nand2_2", x, cells_y, {"Y": "t", "A": "xlatch_sn", "B": "tb"}) + gap
x = stdcell("sg13g2_nand2_2", x, cells_y, {"Y": "tb", "A": "xlatch_sp", "B": "t"})
# the cells stand apart to leave riser columns between them; rails and well bridge the gaps
box(METAL[1], row_start, cells_y - 0.22, x, cells_y + 0.22)
box(METAL[1], row_start, cells_y + 3.56, x, cells_y + 4.0)
box(NWELL, row_start - 0.24, cells_y + 1.75, x + 0.24, cells_y + 4.17)
width = round(max(x, latch_end) + 1.0, 1)

substrate_row(0.5, width - 0.5, 0.4)

# CAPACITORS
# Cp and Cn as A B B A over the channel. Bottom plates (Metal5) drop onto the xp and xn tracks,
# top plates (TopMetal1) join above and below the row and drop onto gp and gn.
CAP_X, CAP_PITCH = 1.6, CAP_SIDE + 1.8
GN_TRACK, GP_TRACK, XP_TRACK, XN_TRACK = 2, 21, 9, 12
# nets shielded in the channel and kept clear of other risers: the top plates, the preamp outputs
# and the latch's inner nodes, where a clock or a decision coupled to one side only shifts the
# threshold
QUIET = {"gp", "gn", "dp", "dn", "xlatch_on", "xlatch_op", "xlatch_xp", "xlatch_xn", "xlatch_sn", "xlatch_sp"}
QUIET_PITCH = 0.9
FAR = {"gp", "gn"}     # shielded one empty track away, to keep their capacitance down
PAIRS = [("dp", "dn"), ("xlatch_on", "xlatch_op"), ("xlatch_xp", "xlatch_xn"), ("xlatch_sn", "xlatch_sp")]
gn_y = TRACK_START + GN_TRACK * TRACK_PITCH
cap_y = gn_y + 3.12
unit = pcell("cmim", w=um(CAP_SIDE), l=um(CAP_SIDE))
for index, net in enumerate(["xp", "xn", "xn", "xp"]):
    ux = CAP_X + index * CAP_PITCH
    top.add(gdstk.Reference(unit, (ux, cap_y)))
    drops.setdefault(net, []).append(ux + CAP_SIDE / 2)
    plate = "gp" if net == "xp" else "gn"
    if plate == "gp":
        box(METAL[6], ux + CAP_SIDE / 2 - 1.0, cap_y + 6.7, ux + CAP_SIDE / 2 + 1.0, cap_y + 10.18)
    else:
        box(METAL[6], ux + CAP_SIDE / 2 - 1.0, cap_y - 3.12, ux + CAP_SIDE / 2 + 1.0, cap_y + 0.4)
for net, centre in (("gp", cap_y + 10.18), ("gn", cap_y - 3.12)):
    left, right = CAP_X - 2.4, CAP_X + 3 * CAP_PITCH + CAP_SIDE / 2 + 1.0
    box(METAL[6], left, centre - 0.82, right, centre + 0.82)
    island = left + 0.82
    box(VIA[5], island - 0.21, centre - 0.21, island + 0.21, centre + 0.21)
    box(METAL[5], island - 0.4, centre - 0.4, island + 0.4, centre + 0.4)
    drops.setdefault(net, []).append(island)


# TRACKS AND RISERS

def route(fixed):
    spans = {}
    for net, rect, y, reach in requests:
        lo, hi = spans.get(net, (rect[0] - reach, rect[2] + reach))
        spans[net] = (min(lo, rect[0] - reach), max(hi, rect[2] + reach))
    for net, xs in drops.items():
        lo, hi = spans[net]
        spans[net] = (min([lo] + xs) - 0.5, max([hi] + xs) + 0.5)
    for first, second in PAIRS:
        union = (min(spans[first][0], spans[second][0]), max(spans[first][1], spans[second][1]))
        spans[first] = spans[second] = union
    heights = {}
    for net, rect, y, reach in requests:
        heights.setdefault(net, []).append(y)

    # TRACKS
    # Fixed tracks first, then the differential pairs side by side, then every other net on the
    # free track nearest the mean height of its pins, longest first. Each quiet net or pair has a
    # vss shield on either side along its span.
    occupied = {}
    assignment = {}
    shields = []

    def free(index, lo, hi):
        return 0 <= index < TRACK_COUNT and all(hi + 0.6 < a or b + 0.6 < lo for a, b in occupied.get(index, []))

    def take(nets, index):
        lo, hi = spans[nets[0]]
        for offset, net in enumerate(nets):
            assignment[net] = index + offset
            occupied.setdefault(index + offset, []).append((lo, hi))
        if QUIET & set(nets):
            gap = 1 if FAR & set(nets) else 0
            for k in range(1, gap + 1):
                occupied.setdefault(index - k, []).append((lo, hi))
                occupied.setdefault(index + len(nets) - 1 + k, []).append((lo, hi))
            for shield in (index - 1 - gap, index + len(nets) + gap):
                occupied.setdefault(shield, []).append((lo, hi))
                shields.append((shield, lo, hi))

    for net, index in fixed.items():
        take([net], index)
    groups = [list(pair) for pair in PAIRS] + [[net] for net in spans if net not in fixed and
                                                 not any(net in pair for pair in PAIRS)]
    for nets in sorted(groups, key=lambda g: (len(g) == 1, spans[g[0]][0] - spans[g[0]][1])):
        ys = [y for net in nets for y in heights[net]]
        wanted = (sum(ys) / len(ys) - TRACK_START) / TRACK_PITCH
        guard = 1 if QUIET & set(nets) else 0
        lo, hi = spans[nets[0]]
        index = min((i for i in range(TRACK_COUNT)
                     if all(free(i + k, lo, hi) for k in range(-guard, len(nets) + guard))),
                    key=lambda i: abs(i - wanted))
        take(nets, index)

    # RISERS, LONGEST FIRST
    columns = []

    def column_free(x, lo, hi, net):
        # risers of quiet nets keep clear of every other net
        def pitch(other):
            return QUIET_PITCH if other != net and QUIET & {net, other} else RISER_PITCH
        return all(abs(x - cx) >= pitch(other) - 1e-6 or hi + 0.3 < a or b + 0.3 < lo for cx, a, b, other in columns)

    def track_y(index):
        return round(TRACK_START + index * TRACK_PITCH, 3)

    landed = {}
    order = sorted(requests, key=lambda r: -abs(track_y(assignment[r[0]]) - r[2]))
    for net, rect, y, reach in order:
        ty = track_y(assignment[net])
        lo, hi = min(y, ty) - 0.15, max(y, ty) + 0.15
        if hi - lo < 0.75:
            hi = lo + 0.75
        x0, _, x1, _ = rect
        centre = (x0 + x1) / 2
        steps = range(-int((x1 - x0) / 0.1 + reach / 0.05), int((x1 - x0) / 0.1 + reach / 0.05) + 1)
        for column in sorted({round(centre + step * 0.05, 2) for step in steps}, key=lambda c: abs(c - centre)):
            if column < x0 - reach or column > x1 + reach or not column_free(column, lo, hi, net):
                continue
            if x0 + 0.1 <= column <= x1 - 0.1:
                break
            extension = (min(column - 0.2, x1), y - 0.15, max(column + 0.2, x0), y + 0.15)
            if metal2_free(extension, own=[rect]):
                add_metal2(*extension)
                break
        else:
            sys.exit(f"lofaz_slice: no free riser for {net} near x {centre:.2f}, y {y:.2f} to {ty:.2f}")
        columns.append((column, lo, hi, net))
        box(VIA[2], column - 0.095, y - 0.095, column + 0.095, y + 0.095)
        box(METAL[3], column - RISER_W / 2, lo, column + RISER_W / 2, hi)
        box(VIA[3], column - 0.095, ty - 0.095, column + 0.095, ty + 0.095)
        landed.setdefault(net, []).append(column)

    # SHIELDS
    # each shield is tied to the vss track by a riser of its own near one of its ends
    supply_y = track_y(assignment["vss"])
    for index, lo, hi in shields:
        sy = track_y(index)
        low, high = min(sy, supply_y) - 0.15, max(sy, supply_y) + 0.15
        start, stop = lo + 1.0, hi - 1.0
        candidates = sorted({round(start + step * 0.05, 2) for step in range(int((stop - start) / 0.05) + 1)},
                            key=lambda c: min(abs(c - start), abs(c - stop)))
        column = next((c for c in candidates if column_free(c, low, high, "vss")), None)
        if column is None:
            sys.exit(f"lofaz_slice: no tie for the shield on track {index}")
        columns.append((column, low, high, "vss"))
        box(METAL[3], column - RISER_W / 2, low, column + RISER_W / 2, high)
        box(VIA[3], column - 0.095, sy - 0.095, column + 0.095, sy + 0.095)
        box(VIA[3], column - 0.095, supply_y - 0.095, column + 0.095, supply_y + 0.095)
        box(METAL[4], lo + 0.6, sy - TRACK_W / 2, hi - 0.6, sy + TRACK_W / 2)
        landed.setdefault("vss", []).append(column)

    for first, second in PAIRS:
        both = landed.get(first, []) + landed.get(second, [])
        landed[first] = landed[second] = sorted(set(landed[first]) | {min(both), max(both)})
    for net, index in assignment.items():
        ty = track_y(index)
        xs = landed.get(net, []) + drops.get(net, [])
        x0, x1 = min(xs) - 0.25, max(xs) + 0.25
        if x1 - x0 < 1.0:
            x1 = x0 + 1.0
        box(METAL[4], x0, ty - TRACK_W / 2, x1, ty + TRACK_W / 2)
        for drop in drops.get(net, []):
            box(VIA[4], drop - 0.095, ty - 0.095, drop + 0.095, ty + 0.095)
        if net in LABELLED:
            box(METAL4_PIN, x0, ty - TRACK_W / 2, x1, ty + TRACK_W / 2)
            top.add(gdstk.Label(net, (x0 + 0.2, ty), layer=METAL4_TEXT[0], texttype=METAL4_TEXT[1]))
    return max(max(assignment.values()), max(index for index, _, _ in shields))


tracks = route({"gn": GN_TRACK, "gp": GP_TRACK, "xp": XP_TRACK, "xn": XN_TRACK})
height = round(max(ROW + 23.5, TRACK_START + (tracks + 1) * TRACK_PITCH, cap_y + 11.5), 1)
box(BOUNDARY, 0, 0, width, height)
print(f"lofaz_slice: {width} x {height} um, {tracks + 1} tracks, {len(requests)} risers")

OUT.mkdir(parents=True, exist_ok=True)
library.write_gds(str(OUT / "lofaz_slice.gds"))

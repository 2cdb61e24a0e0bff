#!/usr/bin/env python3
"""Measures latch-up rule LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS."""

import argparse
import sys

import gdstk

ACTIV, CONT, PSD, NWELL, NBULAY = (1, 0), (6, 0), (14, 0), (31, 0), (32, 0)
TIE_REACH = 20.0       # LU.b

# WIDE-METAL SPACING
# (layer name, GDS layer, width above which, spacing, run above which)
WIDE_RULES = [
    ("Metal1", (8, 0), 0.3, 0.22, 1.0),
    ("Metal1", (8, 0), 10.0, 0.6, 10.0),
] + [
    (name, layer, width, space, run)
    for name, layer in (("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0)))
    for width, space, run in ((0.39, 0.24, 1.0), (10.0, 0.6, 10.0))
] + [
    ("TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]

EPSILON = 0.001
TOLERANCE = 0.005


def load(path, cell_name=None):
    try:
        library = gdstk.read_gds(path)
    except Exception as error:   # gdstk raises plain RuntimeError on unreadable files
        raise SystemExit(f"rules: cannot read {path}: {error}")
    tops = library.top_level()
    if cell_name:
        tops = [cell for cell in library.cells if cell.name == cell_name]
    if len(tops) != 1:
        raise SystemExit(f"rules: {path} needs exactly one top cell, found {[c.name for c in tops]}")
    return tops[0].copy(tops[0].name).flatten()


def layer(cell, key):
    polygons = [p for p in cell.polygons if (p.layer, p.datatype) == key]
    return gdstk.boolean(polygons, [], "or") if polygons else []


def area(polygons):
    return sum(p.area() for p in polygons)


def pieces(polygons, minimum=1e-4):
    return [p for p in polygons if p.area() > minimum]


# LU.B
# N+ active outside every well (NWell, and the isolated p-well over nBuLay) must lie, every part
# of it, within 20 um of a contacted substrate tie (pSD active outside the wells).

def latchup(cell):
    active = layer(cell, ACTIV)
    wells = layer(cell, NWELL) + layer(cell, NBULAY)
    psd = layer(cell, PSD)
    outside = gdstk.boolean(active, wells, "not")
    nplus = gdstk.boolean(outside, psd, "not")
    ties = gdstk.boolean(outside, psd, "and")
    contacts = layer(cell, CONT)
    ties = [tie for tie in ties if gdstk.boolean([tie], contacts, "and")]
    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=TOLERANCE) if ties else []
    return pieces(gdstk.boolean(nplus, reach, "not"))


# WIDE-METAL SPACING
# The wide part of a shape is what survives opening by the width. Other shapes that come closer
# to it than the spacing along a common run longer than the limit are violations.

def wide_spacing(cell, key, width, space, run):
    metal = layer(cell, key)
    found = []
    for index, shape in enumerate(metal):
        core = gdstk.offset([shape], -(width / 2 + EPSILON), join="miter", tolerance=TOLERANCE)
        if not core:
            continue
        wide = gdstk.offset(core, width / 2 + EPSILON, join="miter", tolerance=TOLERANCE)
        halo = gdstk.offset(wide, space - EPSILON, join="miter", tolerance=TOLERANCE)
        others = metal[:index] + metal[index + 1:]
        for overlap in pieces(gdstk.boolean(halo, others, "and"), minimum=1e-6):
            (x0, y0), (x1, y1) = overlap.bounding_box()
            if max(x1 - x0, y1 - y0) > run:
                found.append(overlap)
    return found


def check_ports(cell, netlist, name):
    """The layout must carry a label for every port of the circuit's netlist, so that the figures
    belong to that circuit."""
    try:
        text = open(netlist).read()
    except OSError as error:
        raise SystemExit(f"rules: cannot read {netlist}: {error}")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            break
    else:
        raise SystemExit(f"rules: {netlist} holds no subcircuit {name}")
    labels = {label.text for label in cell.labels}
    missing = [port for port in ports if port not in labels]
    if missing:
        raise SystemExit(f"rules: the layout has no label for the ports {' '.join(missing)} of {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--netlist", help="netlist whose subcircuit --cell the layout must match by its ports")
    args = parser.parse_args(argv)
    cell = load(args.gds, args.cell)
    if not cell.polygons:
        raise SystemExit(f"rules: {args.gds} holds no shapes")
    if args.netlist:
        check_ports(cell, args.netlist, cell.name)

    latchup_count = len(latchup(cell))
    wide_count = 0
    for name, key, width, space, run in WIDE_RULES:
        count = len(wide_spacing(cell, key, width, space, run))
        wide_count += count
        if count:
            print(f"# {name}: {count} places under {space} um beside a line over {width} um wide", file=sys.stderr)
    print(f"lu_b_violations = {latchup_count}")
    print(f"wide_spacing_violations = {wide_count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

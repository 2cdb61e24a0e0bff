"""Largest oxide voltage of the bootstrap and of one slice's bottom-plate gates over a run.

Reads the deck (run.sp) and the cells that signoff wrote beside it (cells.spice), follows the
instances xboot and xslice1 down to their MOS, and takes every device's gate-source, gate-drain
and gate-body voltage from the ascii record oxide.raw that the deck wrote. Capacitors, wells and
diodes are not read. Prints oxide_max_v and the device and pair that set it.
"""

import os
import sys
from pathlib import Path

import numpy as np

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
CHECKED = ("xboot", "xslice1")
GROUND = ("0", "vss", "gnd")


class OxideError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined, comments and inline $ comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subckts(lines):
    """Name -> (ports, instance lines) for every .subckt."""
    found, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1].lower(), ports, [])
        elif head == ".ends" and current:
            found[current[0]] = (current[1], current[2])
            current = None
        elif current and head.startswith("x"):
            current[2].append(words)
    return found


def instance(words):
    """Nodes and cell of an instance line (the cell is the last word without '=')."""
    plain = [w for w in words[1:] if "=" not in w]
    return plain[:-1], plain[-1].lower()


def devices(cells, name, nodes, path):
    """(path, drain, gate, source, body) of every MOS under the instance, as record names."""
    ports, body = cells[name]
    if len(ports) != len(nodes):
        raise OxideError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {name}")
    local = dict(zip(ports, nodes))

    def net(node):
        if node.lower() in GROUND:
            return "0"
        return local.get(node, f"{path}.{node}")

    found = []
    for words in body:
        inner_nodes, cell = instance(words)
        here = f"{path}.{words[0].lower()}"
        mapped = [net(n) for n in inner_nodes]
        if cell in MOS:
            found.append((here, *mapped[:4]))
        elif cell in cells:
            found += devices(cells, cell, mapped, here)
    return found


def read_raw(path):
    """Names and values of an ascii ngspice record."""
    with open(path) as record:
        names, count, points = [], None, None
        for line in record:
            if line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                names = [next(record).split()[1] for _ in range(count)]
            elif line.startswith("Values:"):
                break
        words = record.read().split()
    if not names or points is None or len(words) != points * (count + 1):
        raise OxideError(f"{path}: record not complete")
    values = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    return {name.lower(): values[:, k] for k, name in enumerate(names)}


def main(folder):
    deck = logical_lines((folder / "run.sp").read_text())
    cells = subckts(logical_lines((folder / "cells.spice").read_text()) + deck)
    top = {line.split()[0].lower(): line.split() for line in deck if line.lower().startswith("x")}
    record = read_raw(folder / "oxide.raw")
    points = len(record["time"])

    def volts(node):
        if node == "0":
            return np.zeros(points)
        key = f"v({node.lower()})"
        if key not in record:
            raise OxideError(f"node {node} is not in the record")
        return record[key]

    worst, where, count = -1.0, "", 0
    for name in CHECKED:
        if name not in top:
            raise OxideError(f"the deck has no instance {name}")
        nodes, cell = instance(top[name])
        if cell not in cells:
            raise OxideError(f"{name}: cell {cell} not found")
        for path, drain, gate, source, bulk in devices(cells, cell, nodes, name):
            count += 1
            for label, other in (("gs", source), ("gd", drain), ("gb", bulk)):
                peak = float(np.max(np.abs(volts(gate) - volts(other))))
                if peak > worst:
                    worst, where = peak, f"{path} {label}"
    if count == 0:
        raise OxideError("no MOS found under the checked instances")
    print(f"oxide_devices = {count}")
    print(f"oxide_max_v = {worst:.5f}")
    print(f"oxide worst: {where}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (OxideError, OSError, KeyError, ValueError) as error:
        print(f"oxide: {error}", file=sys.stderr)
        sys.exit(1)

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from layout import rules

ROOT = Path(__file__).resolve().parent.parent

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def write(path, shapes):
    library = gdstk.Library()
    cell = library.new_cell("case")
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return rules.load(str(path))


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


# LU.B
# N+ square from 0 to 1 um; its far edge lies 1 um beyond its near edge

def nplus_with_tie(tmp_path, gap, extra=()):
    return write(tmp_path / "lu.gds", [(ACTIV, (0, 0, 1, 1))] + tie(1 + gap, 0) + list(extra))


def test_tie_within_reach_of_every_part_is_clean(tmp_path):
    assert rules.latchup(nplus_with_tie(tmp_path, 18.5)) == []


def test_far_part_out_of_reach_is_caught(tmp_path):
    # near edge 19.5 um away, far edge 20.5 um: only part of the area is covered
    assert len(rules.latchup(nplus_with_tie(tmp_path, 19.5))) == 1


def test_tie_at_twice_the_reach_is_caught(tmp_path):
    assert len(rules.latchup(nplus_with_tie(tmp_path, 38))) == 1


def test_tie_at_half_the_reach_is_clean(tmp_path):
    assert rules.latchup(nplus_with_tie(tmp_path, 9)) == []


def test_nplus_in_a_well_needs_no_tie(tmp_path):
    cell = nplus_with_tie(tmp_path, 40, extra=[(NWELL, (-1, -1, 2, 2))])
    assert rules.latchup(cell) == []


def test_tie_without_contact_does_not_count(tmp_path):
    cell = write(tmp_path / "lu.gds", [(ACTIV, (0, 0, 1, 1)), (ACTIV, (5, 0, 6, 1)), (PSD, (4.9, -0.1, 6.1, 1.1))])
    assert len(rules.latchup(cell)) == 1


# WIDE-METAL SPACING

def pair(tmp_path, key, width, gap, run, narrow=0.2):
    """A line of the given width and a narrow one beside it along a common run."""
    return write(tmp_path / "wide.gds", [(key, (0, 0, run, width)), (key, (0, width + gap, run, width + gap + narrow))])


def count(cell, name, key):
    return sum(len(rules.wide_spacing(cell, key, w, s, r)) for n, k, w, s, r in rules.WIDE_RULES if n == name)


@pytest.mark.parametrize("gap, expected", [(0.2, 1), (0.11, 1), (0.23, 0), (0.44, 0)])
def test_metal1_beside_a_wide_line(tmp_path, gap, expected):
    assert count(pair(tmp_path, METAL1, 0.5, gap, 5.0), "Metal1", METAL1) == expected


def test_metal1_narrow_line_has_no_wide_spacing(tmp_path):
    assert count(pair(tmp_path, METAL1, 0.28, 0.2, 5.0), "Metal1", METAL1) == 0


@pytest.mark.parametrize("run, expected", [(0.8, 0), (1.5, 1), (2.5, 1)])
def test_metal1_short_run_is_exempt(tmp_path, run, expected):
    assert count(pair(tmp_path, METAL1, 0.5, 0.2, run), "Metal1", METAL1) == expected


@pytest.mark.parametrize("width, gap, expected", [(0.5, 0.23, 1), (0.5, 0.25, 0), (0.35, 0.23, 0), (0.8, 0.12, 1)])
def test_metal2_beside_a_wide_line(tmp_path, width, gap, expected):
    assert count(pair(tmp_path, METAL2, width, gap, 5.0), "Metal2", METAL2) == expected


@pytest.mark.parametrize("width, run, gap, expected", [(12, 12, 0.5, 1), (12, 12, 0.61, 0), (6, 12, 0.5, 0), (12, 6, 0.5, 0)])
def test_metal2_very_wide_line(tmp_path, width, run, gap, expected):
    assert count(pair(tmp_path, METAL2, width, gap, run), "Metal2", METAL2) == expected


@pytest.mark.parametrize("width, run, gap, expected", [(6, 60, 4, 1), (6, 60, 2.5, 1), (6, 60, 5.1, 0), (4, 60, 4, 0), (6, 40, 4, 0)])
def test_topmetal2_wide_line(tmp_path, width, run, gap, expected):
    assert count(pair(tmp_path, TOPMETAL2, width, gap, run, narrow=2.0), "TopMetal2", TOPMETAL2) == expected


# COMMAND LINE

def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *args], capture_output=True, text=True)


def test_prints_both_counts(tmp_path):
    nplus_with_tie(tmp_path, 40)
    result = run(str(tmp_path / "lu.gds"))
    assert result.returncode == 0
    assert "lu_b_violations = 1" in result.stdout
    assert "wide_spacing_violations = 0" in result.stdout


def test_missing_input_fails(tmp_path):
    result = run(str(tmp_path / "absent.gds"))
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_garbled_input_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = run(str(path))
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_empty_layout_fails(tmp_path):
    library = gdstk.Library()
    library.new_cell("case")
    library.write_gds(str(tmp_path / "empty.gds"))
    assert run(str(tmp_path / "empty.gds")).returncode != 0


def labelled(tmp_path, names):
    library = gdstk.Library()
    cell = library.new_cell("block")
    cell.add(gdstk.rectangle((0, 0), (5, 5), layer=50, datatype=0))
    for index, name in enumerate(names):
        cell.add(gdstk.Label(name, (index, 1), layer=50, texttype=25))
    library.write_gds(str(tmp_path / "block.gds"))
    (tmp_path / "block.spice").write_text(".subckt block a b vss\nr1 a b 1k\n.ends\n")
    return run(str(tmp_path / "block.gds"), "--cell", "block", "--netlist", str(tmp_path / "block.spice"))


def test_layout_with_every_port_labelled_is_measured(tmp_path):
    result = labelled(tmp_path, ["a", "b", "vss"])
    assert result.returncode == 0 and "lu_b_violations = 0" in result.stdout


def test_layout_missing_a_port_label_fails(tmp_path):
    result = labelled(tmp_path, ["a", "vss"])
    assert result.returncode != 0
    assert "violations" not in result.stdout

import numpy as np
import pytest

from lofaz import oxide

CELLS = """\
.subckt stack top clk vss
xupper top hold mid vss sg13_lv_nmos w=1u l=0.13u
xlower mid clk vss vss sg13_lv_nmos w=1u l=0.13u
xbuffer clkd clk hold vss sg13g2_inv_1
.ends
.subckt sg13g2_inv_1 y a vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
"""
DECK = """\
Oxide reader test
xboot line clk 0 stack
xslice1 line clk 0 stack
.end
"""
STEP = 1e-12


def write_case(folder, line, clk, hold=0.6, dvdd=1.2, drop=None):
    """A record of the line, the clock, the middle nodes and the gate bias of both stacks."""
    time = np.arange(0, 2e-9, STEP)
    nodes = {"v(line)": line(time), "v(clk)": clk(time), "v(dvdd)": np.full_like(time, dvdd),
             "v(xboot.hold)": np.full_like(time, hold), "v(xboot.mid)": np.zeros_like(time),
             "v(xslice1.hold)": np.full_like(time, hold), "v(xslice1.mid)": np.zeros_like(time),
             "v(xboot.clkd)": clk(time), "v(xslice1.clkd)": clk(time)}
    if drop:
        del nodes[drop]
    names = ["time"] + list(nodes)
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    columns = [time] + list(nodes.values())
    for point in range(len(time)):
        lines.append(f" {point}\t{columns[0][point]:.6e}")
        lines += [f"\t{column[point]:.6e}" for column in columns[1:]]
    (folder / "oxide.raw").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(DECK)


def run(folder, capsys):
    oxide.main(folder)
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: line.split(" = ")[1] for line in out.splitlines() if " = " in line}


def pulse(start, stop, high):
    return lambda time: np.where((time >= start) & (time < stop), high, 0.0)


def test_held_peak_of_a_long_pulse(tmp_path, capsys):
    # 1.8 V on the line for 500 ps, gate of the upper device at 0.6 V: 1.2 V from gate to drain
    write_case(tmp_path, pulse(0.5e-9, 1.0e-9, 1.8), lambda t: np.zeros_like(t))
    figures = run(tmp_path, capsys)
    assert float(figures["oxide_held_v"]) == pytest.approx(1.2, abs=1e-3)
    assert figures["oxide_max_v"] == "1.20"


def test_short_spike_counts_in_the_peak_only(tmp_path, capsys):
    # 3 V for 50 ps is shorter than the hold, so the held figure stays at 0.6 V (gate to source)
    write_case(tmp_path, pulse(0.5e-9, 0.55e-9, 3.0), lambda t: np.zeros_like(t))
    figures = run(tmp_path, capsys)
    assert float(figures["oxide_held_v"]) == pytest.approx(0.6, abs=1e-3)
    assert float(figures["oxide_peak_v"]) == pytest.approx(2.4, abs=1e-3)


def test_worst_is_taken_in_either_order(tmp_path, capsys):
    # the same long pulse on the line once high (1.2 V across) and once negative (0.9 V across)
    high = pulse(0.2e-9, 0.7e-9, 1.8)
    low = pulse(1.2e-9, 1.7e-9, -0.3)
    write_case(tmp_path, lambda t: high(t) + low(t), lambda t: np.zeros_like(t))
    first = run(tmp_path, capsys)["oxide_held_v"]
    write_case(tmp_path, lambda t: pulse(0.2e-9, 0.7e-9, -0.3)(t) + pulse(1.2e-9, 1.7e-9, 1.8)(t),
               lambda t: np.zeros_like(t))
    second = run(tmp_path, capsys)["oxide_held_v"]
    assert float(first) == pytest.approx(1.2, abs=1e-3)
    assert first == second


def test_logic_nets_are_clipped_to_the_supply(tmp_path, capsys):
    # a clock 60 mV above the supply for its whole high phase reads as the supply
    write_case(tmp_path, lambda t: np.zeros_like(t), pulse(0.2e-9, 1.5e-9, 1.26))
    figures = run(tmp_path, capsys)
    assert float(figures["oxide_held_v"]) == pytest.approx(1.2, abs=1e-3)
    assert float(figures["oxide_peak_v"]) == pytest.approx(1.26, abs=1e-3)


def test_missing_node_fails(tmp_path):
    write_case(tmp_path, pulse(0.5e-9, 1.0e-9, 1.8), lambda t: np.zeros_like(t), drop="v(xboot.mid)")
    with pytest.raises(oxide.OxideError, match="not in the record"):
        oxide.main(tmp_path)


def test_truncated_record_fails(tmp_path):
    write_case(tmp_path, pulse(0.5e-9, 1.0e-9, 1.8), lambda t: np.zeros_like(t))
    record = tmp_path / "oxide.raw"
    record.write_text(record.read_text()[:-2000])
    with pytest.raises(oxide.OxideError, match="not complete"):
        oxide.main(tmp_path)


def test_missing_instance_fails(tmp_path):
    write_case(tmp_path, pulse(0.5e-9, 1.0e-9, 1.8), lambda t: np.zeros_like(t))
    (tmp_path / "run.sp").write_text("Oxide reader test\nxboot line clk 0 stack\n.end\n")
    with pytest.raises(oxide.OxideError, match="no instance xslice1"):
        oxide.main(tmp_path)

"""Thirty-two slices in four decks: offset, gain, memory of the previous sample, decision time."""

import re

import numpy as np

from lofaz import linearity as lin
from model import blocks, spice

LSB = 0.03125
VREFN, VREFP = 0.35, 0.85
SEGMENT_OHM = 25.0
# Each input is driven stiffly, so these decks measure the slice's own memory; the macro's
# input error at the sampling instant, with its 50 ohm source and fifteen slices, comes from
# the kick deck. The line fixture's first cut kept fourteen Cp on the previous input through
# p2, and through 50 ohm that charge made a memory at ss_cold that the macro does not have.
INPUT_OHM = 2.0
SLICES = 32
GROUP = 8                        # slices a deck, on one clock generator and one bias
PERIOD = 4e-9
FIRST_FALL = 2e-9                # clk falls here and every period after; p1e follows it
READ_AFTER_FALL = 2.9e-9         # decisions read and small steps made, p1 high at every corner
EARLY_AFTER_FALL = 0.6e-9        # large steps made in p2, after the sampling instant
OFFSET_STEPS = 7
OFFSET_RANGE = 0.016
BEFORE_LCLK = 20e-12             # preamp output read this long before lclk crosses
RUN_IN = 0.030                   # opposite input ahead of the timed decision
OVERDRIVES = np.geomspace(1e-3, 24e-3, SLICES)


def tap_of(slice_index):
    """Taps 1 to 15 twice over, then 8 twice."""
    return (slice_index % 15) + 1 if slice_index < 30 else 8


def tap_volts(tap):
    return VREFN + tap * LSB


def thevenin_ohm(tap):
    return SEGMENT_OHM * tap * (16 - tap) / 16


def far_end(slice_index):
    """The end of the range farther from the slice's tap."""
    tap = tap_of(slice_index)
    if tap == 8:
        return VREFP if slice_index % 2 else VREFN
    return VREFP if tap < 8 else VREFN


def timed_sign(slice_index):
    return 1 if slice_index % 2 == 0 else -1


class Schedule:
    """Cycle numbers of each part of the run; cycles 0 and 1 settle.

    An input moved at a read lands at the start of p1 of the next cycle. The far-end level
    gets one cycle more, so that its sample is fully tracked, and the steps back from it and
    to the timed overdrive are made early, in p2, as the recovery bench does.
    """

    offset = range(2, 2 + OFFSET_STEPS)            # one search step a cycle
    far = offset.stop + 1            # previous sample at the far end of the range
    after_far = far + 1              # input back at the slice's threshold, moved early
    run_in = after_far + 1
    timed = run_in + 1               # moved early
    cycles = timed + 1

    @staticmethod
    def read_time(cycle):
        return FIRST_FALL + cycle * PERIOD + READ_AFTER_FALL

    @staticmethod
    def early_time(cycle):
        return FIRST_FALL + cycle * PERIOD + EARLY_AFTER_FALL


def slices_of(group):
    return range(group * GROUP, (group + 1) * GROUP)


def netlist(corner, nbias, group, point, line):
    """One deck of eight slices; every deck after the first draws its mismatch from its own seed."""
    g = f"g{group}"
    seed = re.search(r"seed=(\d+)", corner.header.read_text())
    lines = [f"Lofaz model: slices {group * GROUP} to {(group + 1) * GROUP - 1}"]
    if group and seed:
        # ngspice takes the first seed it reads, so this one goes ahead of the header's
        lines.append(f".option seed={int(seed.group(1)) + 7919 * group}")
    lines += [f".include {corner.header}",
              f".include {corner.netlist}",
              f".include {blocks.input_line(corner)}",
              "* reltol=1e-3 and a 100 ps step cap halve the run. On one mismatch draw against",
              "* reltol=1e-4 and 20 ps, every offset moved by 0.25 mV (one search step) at most at tt,",
              "* and at ss_cold 29 of 32 stayed within 0.5 mV and three moved by up to 3.3 mV.",
              ".option klu reltol=1e-3",
              "",
              "* SUPPLIES AND BIAS",
              "vavdd avdd 0 {vdd}",
              "vdvdd dvdd 0 {dvdd}",
              f"ibias{g} avdd ibias{g} 20u",
              f"xbias{g} ibias{g} nbias{g} 0 lofaz_bias",
              "",
              "* CLOCK",
              "* clk starts high, so the operating point is found with the feedback switches closed",
              f"vclk clk_s 0 PULSE({{dvdd}} 0 {FIRST_FALL} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})",
              "rclk clk_s clk 50",
              f"xclkgen{g} clk p1{g} p1b{g} p1e{g} p1eb{g} p2{g} p2b{g} lclk{g} eclk{g} p1r_n{g} dvdd 0 lofaz_clkgen",
              f"celk{g} eclk{g} 0 80f",
              "* the seven other slices of a macro on the phase lines, half of slice_offset's fourteen,",
              "* less the input gate's nmos (about 15 fF a slice), which the bootstrap drives",
              f"cp1{g} p1{g} 0 275f", f"cp1b{g} p1b{g} 0 465f", f"cp1e{g} p1e{g} 0 125f",
              f"cp1eb{g} p1eb{g} 0 180f", f"cp2{g} p2{g} 0 380f", f"cp2b{g} p2b{g} 0 465f",
              f"clclk{g} lclk{g} 0 85f",
              "* The macro's generator drives one bootstrap. Here each slice has its own, so the first",
              "* takes p1e and the p1e request from the generator and the other seven copies of them.",
              f"ep1e{g} p1ec{g} 0 p1e{g} 0 1", f"ep1r{g} p1rc{g} 0 p1r_n{g} 0 1",
              *blocks.HOLD,
              "",
              "* SLICES"]
    guesses = [f"v(ibias{g})={nbias:.4f}", f"v(nbias{g})={nbias:.4f}"]
    for k in slices_of(group):
        tap = tap_of(k)
        level = tap_volts(tap)
        lines += [f"vtap{k} tap{k}_s 0 {level}",
                  f"rtap{k} tap{k}_s ref{k} {thevenin_ohm(tap):.4g}",
                  f"vin{k} in{k}_s 0 dc {level}",
                  f"rin{k} in{k}_s in{k} {INPUT_OHM}",
                  f"xslice{k} in{k} ref{k} p1{g} p1b{g} p1e{g} p1eb{g} p2{g} p2b{g} bst{k} lclk{g} nbias{g} t{k} avdd 0 lofaz_slice",
                  f"xwells{k} in{k} ref{k} avdd 0 lofaz_slice_wells",
                  f"xline{k} in{k} bst{k} " + (f"p1e{g} p1r_n{g}" if k == slices_of(group)[0] else f"p1ec{g} p1rc{g}") + " avdd dvdd 0 input_line",
                  blocks.line_hold(f"bst{k}"),
                  f"ct{k} t{k} 0 20f"]
        guesses += [f"v(in{k})={level}", f"v(ref{k})={level}"]
    # 32 and 16 slices in one deck found no operating point at ss_cold; eight do, with guesses
    # on every slice node taken from one slice's own operating point
    lines += ["", "* starting guesses for the isolated p-wells, the bias diode, every slice node and its bootstrap"]
    lines += [".nodeset " + " ".join(guesses[i:i + 8]) for i in range(0, len(guesses), 8)]
    for k in slices_of(group):
        lines += blocks.slice_guesses(point, f"xslice{k}", tap_volts(tap_of(k)))
        names = {name: (f"bst{k}" if name == "bst" else f"xline{k}.{name}") for name in line}
        lines += blocks.line_guesses(line, names, tap_volts(tap_of(k)))
    return lines


def saved(group):
    names = ["v(avdd)", f"v(lclkg{group})", f"v(p1g{group})"]
    for k in slices_of(group):
        names += [f"v(t{k})", f"v(xslice{k}.dp)", f"v(xslice{k}.dn)"]
    return names


def control(group):
    """The offset search in the control language, every slice at once, one stop an event.

    Decisions are read late in each cycle, after the slowest corner's latch has decided.
    The input steps that must settle fully (back from the far end, and to the timed
    overdrive) are made early instead, in p2 of the cycle before, as the recovery bench does.
    """
    t = Schedule
    events = {}
    for cycle in [*t.offset, t.after_far]:
        events.setdefault(t.read_time(cycle), []).append(("read", cycle))
    for cycle in (t.far, t.run_in):
        events.setdefault(t.early_time(cycle), []).append(("early", cycle))
    stop_time = t.read_time(t.cycles - 1) + 0.2e-9

    lines = [".control", "set noaskquit", "set num_threads=1", "save " + " ".join(saved(group))]
    for k in slices_of(group):
        lines += [f"let lo{k} = {-OFFSET_RANGE}", f"let hi{k} = {OFFSET_RANGE}",
                  f'echo "input_{t.offset[0]}_{k} = {tap_volts(tap_of(k))}"']
    times = sorted(events)
    lines += [f"stop when time > {times[0]:.6g}", f"tran 100p {stop_time:.6g}",
              "let half = v(avdd)[length(time) - 1]/2"]
    for index, when in enumerate(times):
        lines.append("delete all")
        if index + 1 < len(times):
            lines.append(f"stop when time > {times[index + 1]:.6g}")
        for kind, cycle in events[when]:
            lines += moves(kind, cycle, group)
        lines.append("resume")
    lines += ["rusage", "set wr_singlescale", "set wr_vecnames", "wrdata slices.dat " + " ".join(saved(group))]
    for k in slices_of(group):
        lines += [f"let threshold = (lo{k} + hi{k})/2", f'echo "offset_{k} = $&threshold"']
    lines += [".endc", ".end"]
    return lines


def moves(kind, cycle, group):
    """Control lines at one stop: read the cycle's decisions, then set an input."""
    t = Schedule
    lines = []
    for k in slices_of(group):
        tap = tap_volts(tap_of(k))
        threshold = f"{tap} + (lo{k} + hi{k})/2"
        if kind == "read" and cycle in t.offset:
            lines += [f"if (v(t{k})[length(time) - 1] gt half)", f"let hi{k} = (lo{k} + hi{k})/2",
                      "else", f"let lo{k} = (lo{k} + hi{k})/2", "end"]
            target, volts = (cycle + 1, threshold) if cycle != t.offset[-1] else (t.far, f"{far_end(k)}")
        elif kind == "early" and cycle == t.far:
            target, volts = t.after_far, threshold
        elif kind == "read" and cycle == t.after_far:
            target, volts = t.run_in, f"{threshold} + ({-timed_sign(k) * RUN_IN})"
        elif kind == "early" and cycle == t.run_in:
            target, volts = t.timed, f"{threshold} + ({timed_sign(k) * OVERDRIVES[k]:.6g})"
        else:
            continue
        lines += [f"let vnew = {volts}", f"alter vin{k} dc = $&vnew", f'echo "input_{target}_{k} = $&vnew"']
    return lines


def lclk_edges(record, k, threshold):
    time = record["time"]
    edges = lin.rising_edges(time, record[f"v(lclkg{k // GROUP})"], threshold)
    found = {}
    for cycle in list(Schedule.offset) + [Schedule.after_far, Schedule.timed]:
        start = FIRST_FALL + cycle * PERIOD
        inside = edges[(edges > start) & (edges < Schedule.read_time(cycle))]
        if inside.size != 1:
            raise lin.RecordError(f"slice {k}, cycle {cycle}: {inside.size} lclk edges")
        found[cycle] = inside[0]
    return found


def preamp_output(record, k, at):
    time = record["time"]
    return float(np.interp(at, time, record[f"v(xslice{k}.dp)"]) - np.interp(at, time, record[f"v(xslice{k}.dn)"]))


def latch_window(record, group, threshold):
    """Shortest time from lclk rising to the next p1 rising."""
    time = record["time"]
    lclk = lin.rising_edges(time, record[f"v(lclkg{group})"], threshold)
    lclk = lclk[lclk > FIRST_FALL]
    p1 = lin.rising_edges(time, record[f"v(p1g{group})"], threshold)
    windows = [p1[p1 > edge][0] - edge for edge in lclk if np.any(p1 > edge)]
    if len(windows) < Schedule.cycles - 2:
        raise lin.RecordError(f"only {len(windows)} latch windows in {Schedule.cycles} cycles")
    return min(windows)


def analyse(record, group, inputs):
    """Gain, memory and decision time of every slice from the record and the applied inputs."""
    t = Schedule
    time = record["time"]
    threshold = 0.5 * float(np.median(record["v(avdd)"]))
    gains, memory, decision = [], [], []
    for k in slices_of(group):
        tap = tap_volts(tap_of(k))
        edges = lclk_edges(record, k, threshold)

        # preamp output against input over the search: its slope, and where it crosses zero
        applied = np.array([inputs[(c, k)] - tap for c in t.offset])
        outputs = np.array([preamp_output(record, k, edges[c] - BEFORE_LCLK) for c in t.offset])
        gain, intercept = np.polyfit(applied, outputs, 1)
        if gain <= 0:
            raise lin.RecordError(f"slice {k}: preamp output falls with the input (slope {gain:.3g})")
        zero = -intercept / gain
        gains.append(gain)

        # the same input after a far-end sample reads as a moved threshold
        after = preamp_output(record, k, edges[t.after_far] - BEFORE_LCLK)
        memory.append(inputs[(t.after_far, k)] - tap - zero - after / gain)

        sign = timed_sign(k)
        crossings = (lin.rising_edges if sign > 0 else lin.falling_edges)(time, record[f"v(t{k})"], threshold)
        crossings = crossings[(crossings > edges[t.timed]) & (crossings < t.read_time(t.timed))]
        decision.append((OVERDRIVES[k], crossings[0] - edges[t.timed] if crossings.size else np.nan))
    return gains, memory, decision


def measure(corner, folder, nbias, point, line):
    """The four decks of eight, one after the other, read as one set of 32 slices."""
    runs = []
    for group in range(SLICES // GROUP):
        text = "\n".join(netlist(corner, nbias, group, point, line) + [""] + control(group)) + "\n"
        place = folder / f"group{group}"
        # Two more tries, first with the sparse solver and gmin stepping, then with the
        # configuration's reltol as well. Each of these got an isolbox deck through where the
        # faster settings stopped. At ss_cold the second try found the same offsets as the
        # third in 84 s against 151 s, while KLU with gmin stepping failed as the first try did.
        tries = [("slices", text),
                 ("slices_sparse", text.replace(".option klu reltol=1e-3", ".option reltol=1e-3 noopiter")),
                 ("slices_noopiter", text.replace(".option klu reltol=1e-3", ".option noopiter"))]
        runs.append(read(spice.first_that_runs(place, tries), place, group))
    found = {key: np.concatenate([run[key] for run in runs]) for key in ("offsets", "gains", "memory", "decision")}
    found["window"] = min(run["window"] for run in runs)
    found["seconds"] = sum(run["seconds"] for run in runs)
    found["taps"] = np.array([tap_of(k) for k in range(SLICES)])
    found["memory_step"] = np.array([far_end(k) - tap_volts(tap_of(k)) for k in range(SLICES)])
    found["at_range_end"] = int(np.sum(np.abs(found["offsets"]) > OFFSET_RANGE * (1 - 2.0**(1 - OFFSET_STEPS))))
    return found


def read(log, folder, group):
    t = Schedule
    moved = [*t.offset, t.far, t.after_far, t.run_in, t.timed]
    names = [f"offset_{k}" for k in slices_of(group)]
    names += [f"input_{c}_{k}" for c in moved for k in slices_of(group)]
    values = spice.figures(log, names)
    inputs = {(c, k): values[f"input_{c}_{k}"] for c in moved for k in slices_of(group)}
    record = lin.read_record(folder / "slices.dat", ["time"] + saved(group))
    gains, memory, decision = analyse(record, group, inputs)
    return {
        "offsets": np.array([values[f"offset_{k}"] for k in slices_of(group)]),
        "gains": np.array(gains),
        "memory": np.array(memory),
        "decision": np.array(decision),
        "window": latch_window(record, group, 0.5 * float(np.median(record["v(avdd)"]))),
        "seconds": spice.analysis_seconds(log),
    }

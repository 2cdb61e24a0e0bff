"""Ladder instances, preamp noise, capacitors and alpha, each from its own small deck."""

import re

import numpy as np

from lofaz import linearity as lin
from model import adc, spice

BOLTZMANN = 1.380649e-23
LADDERS = 8
TAPS = 15
VREFN, VREFP = 0.35, 0.85
POINT_LEVEL = 0.6                # input and tap of the one-slice operating point
# In p1 the line and the boost capacitor's top plate float at the operating point, held only by
# leakage. Eight lines in one deck and the kick deck found no operating point at ss_cold, a
# 1 Gohm leak to avdd got the first through but not the second, and one slice's point without
# it drew 3.8 A from avdd through an isolbox diode. A switch therefore holds each line at avdd
# for the operating point and lets go 0.3 ns into the first p1, which ends near 2.4 ns.
HOLD = ["vhold hold 0 PWL(0 1 0.3n 1 0.35n 0)", ".model line_hold sw vt=0.5 vh=0 ron=10 roff=1e12"]


def line_hold(line):
    return f"s{line} {line} avdd hold 0 line_hold"


def ladder_deck(corner):
    lines = ["Lofaz model: ladder instances", f".include {corner.header}", f".include {corner.netlist}", ""]
    for n in range(LADDERS):
        taps = " ".join(f"l{n}r{k}" for k in range(1, TAPS + 1))
        lines += [f"vrp{n} l{n}p_s 0 {VREFP}", f"rrp{n} l{n}p_s l{n}p 2",
                  f"vrn{n} l{n}n_s 0 {VREFN}", f"rrn{n} l{n}n_s l{n}n 2",
                  f"xladder{n} l{n}p l{n}n {taps} 0 lofaz_ladder"]
    lines += [".control", "set noaskquit", "op"]
    for n in range(LADDERS):
        for node, name in [(f"l{n}p", f"top_{n}"), (f"l{n}n", f"bottom_{n}")] + \
                          [(f"l{n}r{k}", f"tap_{n}_{k}") for k in range(1, TAPS + 1)]:
            lines += [f"let v = v({node})", f'echo "{name} = $&v"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ladder(corner, folder):
    """Tap voltages of every instance; segment mismatch from the steps between taps."""
    log = spice.run(folder, "ladder", ladder_deck(corner))
    names = [f"tap_{n}_{k}" for n in range(LADDERS) for k in range(1, TAPS + 1)]
    names += [f"{end}_{n}" for n in range(LADDERS) for end in ("top", "bottom")]
    values = spice.figures(log, names)
    taps = np.array([[values[f"tap_{n}_{k}"] for k in range(1, TAPS + 1)] for n in range(LADDERS)])
    share = np.arange(1, TAPS + 1) / 16
    ideal = VREFN + (VREFP - VREFN) * share
    ends = np.array([[values[f"bottom_{n}"], values[f"top_{n}"]] for n in range(LADDERS)])
    divided = ends[:, :1] + (ends[:, 1:] - ends[:, :1]) * share
    # the 14 inner segments; the two end ones also carry the reference's series resistance
    steps = np.diff(taps, axis=1)
    relative = steps / steps.mean(axis=1, keepdims=True) - 1
    return {"tap_error": (taps - ideal).mean(axis=0),
            "divider_error": (taps - divided).mean(axis=0),
            "segment_sigma": float(relative.std(ddof=1)),
            "taps": taps}


def bias_point(corner, folder):
    """nbias of one bias block at its operating point, the starting level of the slice run."""
    text = "\n".join(["Lofaz model: bias point", f".include {corner.header}", f".include {corner.netlist}",
                      "vavdd avdd 0 {vdd}", "ibias avdd ibias 20u", "xbias ibias nbias 0 lofaz_bias",
                      ".control", "op", "let level = v(nbias)", 'echo "nbias = $&level"', ".endc", ".end"])
    return spice.figures(spice.run(folder, "bias", text + "\n"), ["nbias"])["nbias"]


def input_line(corner):
    """The bench fixture that puts the bootstrap and the other fourteen input gates on one input."""
    path = corner.root / "bench" / "input_line.spice"
    if not path.is_file():
        raise spice.SimulationError(f"{path} not found")
    return path


def slice_point(corner, folder, nbias):
    """Operating point of one slice at mid-range: starting guesses for the many-slice decks."""
    text = "\n".join([
        "Lofaz model: one slice's operating point", f".include {corner.header}", f".include {corner.netlist}",
        f".include {input_line(corner)}",
        ".option reltol=1e-3 noopiter",
        "vavdd avdd 0 {vdd}", "vdvdd dvdd 0 {dvdd}", "ibias avdd ibias 20u", "xbias ibias nbias 0 lofaz_bias",
        f"vtap tap_s 0 {POINT_LEVEL}", "rtap tap_s ref 100", f"vin in_s 0 {POINT_LEVEL}", "rin in_s in 50",
        "vclk clk 0 {dvdd}",
        "xclkgen clk p1 p1b p1e p1eb p2 p2b lclk eclk p1r_n dvdd 0 lofaz_clkgen",
        "xslice in ref p1 p1b p1e p1eb p2 p2b bst lclk nbias t avdd 0 lofaz_slice",
        "xwells in ref avdd 0 lofaz_slice_wells", "ct t 0 20f",
        "xline in bst p1e p1r_n avdd dvdd 0 input_line", line_hold("bst"), *HOLD,
        f".nodeset v(ibias)={nbias:.4f} v(nbias)={nbias:.4f} v(in)={POINT_LEVEL} v(ref)={POINT_LEVEL}",
        f".nodeset v(xline.xboot.a)={corner.vdd} v(xline.xboot.b)={POINT_LEVEL} v(xline.xboot.c)={POINT_LEVEL}"
        f" v(xline.xo)={POINT_LEVEL}",
        ".control", "op", "print all", ".endc", ".end"])
    log = spice.run(folder, "slice_point", text + "\n")
    found = {name: float(value) for name, value in
             re.findall(r"^xslice\.(\S+) = (\S+)$", log, re.MULTILINE)}
    if "gp" not in found or "dp" not in found:
        raise spice.SimulationError("the one-slice operating point printed no slice nodes")
    supply = re.search(r"^vavdd#branch = (\S+)$", log, re.MULTILINE)
    if not supply or abs(float(supply.group(1))) > 0.01:
        raise spice.SimulationError(f"the one-slice operating point draws {supply.group(1) if supply else 'no'} A from avdd")
    line = {name: float(value) for name, value in
            re.findall(r"^(?:xline\.)?(bst|xboot\.\S+|xo|xco\d\.\S+) = (\S+)$", log, re.MULTILINE)}
    if "bst" not in line or "xboot.a" not in line:
        raise spice.SimulationError("the one-slice operating point printed no bootstrap nodes")
    return found, line


def slice_guesses(point, instance, level, outer=None):
    """.nodeset lines for one slice instance; nodes on the input and tap sides take its level,
    or Cp's outer plate the input's level where it is given."""
    values = {name: (level if name in ("xp", "xn") else value) for name, value in point.items()}
    if outer is not None:
        values["xp"] = outer
    pairs = [f"v({instance}.{name})={value:.5g}" for name, value in values.items()]
    return [".nodeset " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]


def line_guesses(line, names, level):
    """.nodeset lines for the bootstrap's nodes; NAMES maps the one-slice point's names to the
    deck's, and the nodes that sat at the input there take the input's LEVEL."""
    pairs = []
    for name, value in line.items():
        if name in names:
            volts = level if abs(value - POINT_LEVEL) < 0.005 else value
            pairs.append(f"v({names[name]})={volts:.5g}")
    return [".nodeset " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]


def noise_deck(corner, cap_w, cap_l, load_w, load_l):
    return f"""Lofaz model: preamp noise, capacitor and rppd checks
.include {corner.header}
.include {corner.netlist}

* PREAMP OPEN LOOP AT ITS AUTO-ZERO POINT
* Inductors close the loop for the operating point only, and the capacitors take the
* input from vac at every frequency of interest.
ibias avdd ibias 20u
xbias ibias nbias 0 lofaz_bias
vavdd avdd 0 {{vdd}}
xpre gp gn dp dn nbias avdd 0 lofaz_preamp
lp dp gp 1e6
ln dn gn 1e6
cp vacp gp 1
cn gnref gn 1
vac vacp gnref dc 0 ac 1
vgn gnref 0 dc 0

* ONE CAPACITOR UNIT
vcap capn 0 dc 0 ac 1
xcap capn 0 cap_cmim w={cap_w}u l={cap_l}u

* ONE PREAMP LOAD
iload 0 rload dc 100u ac 1
xload rload 0 0 rppd w={load_w}u l={load_l}u b=0

.control
set noaskquit
op
let load_ohm = v(rload)/100e-6
echo "load_ohm = $&load_ohm"
ac lin 1 1e8 1e8
let cap_f = imag(i(vcap))/(2*pi*1e8)
let cap_f = abs(cap_f)
let input_f = abs(imag(i(vac)))/(2*pi*1e8)
echo "cap_f = $&cap_f"
echo "input_f = $&input_f"
ac lin 1 1e3 1e3
let gain = abs(v(dp) - v(dn))
echo "gain = $&gain"
* density from a 1 kHz band, in which the thermal noise is flat
noise v(rload) iload lin 2 1e6 1.001e6
let load_density = onoise_total/sqrt(1e3)
echo "load_density = $&load_density"
noise v(dp,dn) vac dec 20 1e3 1e11
let output_rms = onoise_total
echo "output_rms = $&output_rms"
.endc
.end
"""


def cap_units(netlist_text):
    """Width and length of the cap_cmim units on gp and gn in the slice netlist."""
    units = re.findall(r"^\S+\s+(g[pn])\s+(x[pn])\s+cap_cmim\s+(.*)$", netlist_text, re.MULTILINE)
    if not units:
        raise spice.SimulationError("no cap_cmim between gp or gn and a bottom plate in the netlist")
    sizes = {}
    for top, _, rest in units:
        width = re.search(r"\bw=([\d.]+)u", rest)
        length = re.search(r"\bl=([\d.]+)u", rest)
        if not (width and length):
            raise spice.SimulationError(f"cap_cmim on {top} without w and l in um: '{rest}'")
        sizes.setdefault(top, []).append((float(width.group(1)), float(length.group(1))))
    return sizes


def wiring_f(netlist_text, node):
    """Extracted wire capacitance on one node of the slice."""
    total = 0.0
    for first, second, value in re.findall(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", netlist_text, re.MULTILINE):
        if node in (first, second):
            total += float(value)
    return total


def noise(corner, folder):
    text = corner.netlist.read_text()
    sizes = cap_units(text)
    if set(sizes) != {"gp", "gn"} or len(set(sum(sizes.values(), []))) != 1:
        raise spice.SimulationError(f"expected equal cap_cmim units on gp and gn, found {sizes}")
    width, length = sizes["gp"][0]
    log = spice.run(folder, "noise", noise_deck(corner, width, length, 1, 19))
    found = spice.figures(log, ["load_ohm", "cap_f", "input_f", "gain", "load_density", "output_rms"])
    kelvin = corner.temp + 273.15
    thermal = np.sqrt(4 * BOLTZMANN * kelvin * found["load_ohm"])
    ratio = found["load_density"] / thermal
    if not 0.8 < ratio < 1.25:
        raise spice.SimulationError(f"rppd load noise is {ratio:.3g} of 4kTR: the resistor model is not trusted for noise")
    cp = len(sizes["gp"]) * found["cap_f"]
    cn = len(sizes["gn"]) * found["cap_f"]
    wires = 0.5 * (wiring_f(text, "gp") + wiring_f(text, "gn"))
    alpha = cp / (cp + found["input_f"] + wires)
    return {"cp_f": cp, "cn_f": cn, "alpha": alpha, "gain": found["gain"],
            "preamp_output_rms": found["output_rms"], "rppd_noise_ratio": ratio,
            "input_f": found["input_f"], "wires_f": wires, "kelvin": kelvin}


# FIFTEEN SLICES ON THE LADDER: KICK AND TRACKING

KICK_LEVELS = (0.45, 0.75)
KICK_INSTANTS = (2, 4)           # clk falls whose sampling instants are read at a steady input
# The first sine sample comes 3 ns after the sine and the step back to its centre start; in
# four model runs of the CI run of 8a4eb82 it sat 1.6 to 8.8 mV off a fit through the last 16,
# so it is read but not fitted. The 23 fitted samples hold 23 of the sine's 64 phases, 50 to
# 174 and 236 to 349 degrees, so both slopes are seen near the peaks only. Refitted so from
# that run's 32 samples, the gain moved by at most 0.8 % and the lag by at most 0.31 degrees at
# every level and corner (doc/attempts/model_cpu_time.md, attempt 3); the deck is 32 ns shorter.
TRACK_SAMPLES = 24
TRACK_SETTLE = 1
TRACK_INSTANTS = range(5, 5 + TRACK_SAMPLES)
TRACK_START = 19e-9
TRACK_AMPLITUDE = adc.TRACK_AMPLITUDE
TRACK_CENTRE = 0.6
TRACK_FREQUENCY = 31 / 64 * 250e6
PERIOD = 4e-9


def kick_deck(corner, nbias, point, line, guesses, outer=None):
    slices = []
    for k in range(1, TAPS + 1):
        slices += [f"xslice{k} vin ref{k} p1 p1b p1e p1eb p2 p2b bst lclk nbias t{k} avdd 0 lofaz_slice",
                   f"xwells{k} vin ref{k} avdd 0 lofaz_slice_wells",
                   f"ct{k} t{k} 0 20f",
                   f"cwref{k} ref{k} 0 10f"]
    taps = " ".join(f"ref{k}" for k in range(1, TAPS + 1))
    low, high = KICK_LEVELS
    reads = []
    for instant in KICK_INSTANTS:
        reads += [f"meas tran p1e_at when v(p1e)=$&half fall=1 td={2e-9 + PERIOD * instant - 0.5e-9:.4g}",
                  "meas tran top find v(vrp) at=$&p1e_at", "meas tran bottom find v(vrn) at=$&p1e_at",
                  "meas tran vin_at find v(vin) at=$&p1e_at", "meas tran source_at find v(vin_s) at=$&p1e_at",
                  'echo "instant_s = $&p1e_at"']
        # against the ladder's division of its end nodes; its static part is taken off later
        for k in range(1, TAPS + 1):
            reads += [f"meas tran tap_at find v(ref{k}) at=$&p1e_at",
                      f"let error = (tap_at - bottom - {k}*(top - bottom)/16) - (vin_at - source_at)",
                      f'echo "kick_{instant}_{k} = $&error"']
    stop = 2e-9 + PERIOD * TRACK_INSTANTS[-1] + 1e-9     # p1e falls about 0.4 ns after clk
    lines = [
        "Lofaz model: ladder and fifteen slices, kick and tracking",
        f".include {corner.header}", f".include {corner.netlist}",
        "* without noopiter, and with KLU, the operating point failed at ss_cold",
        ".option reltol=1e-3 noopiter", "",
        "vavdd avdd 0 {vdd}", "vdvdd dvdd 0 {dvdd}",
        "ibias avdd ibias 20u", "xbias ibias nbias 0 lofaz_bias",
        f"vrefp vrp_s 0 {VREFP}", "rrp vrp_s vrp 2", "crp vrp 0 50p",
        f"vrefn vrn_s 0 {VREFN}", "rrn vrn_s vrn 2", "crn vrn 0 50p",
        f"xladder vrp vrn {taps} 0 lofaz_ladder",
        "* two steady levels, the step in p2 of the third sample, then a near-Nyquist sine",
        f"vin vin_m 0 PWL(0 {low} 10.6n {low} 10.7n {high} 18.6n {high} 18.7n {TRACK_CENTRE})",
        f"vsine vin_s vin_m SIN(0 {TRACK_AMPLITUDE} {TRACK_FREQUENCY} {TRACK_START})",
        "rin vin_s vin 50", "cwin vin 0 90f",
        "vclk clk_s 0 PULSE({dvdd} 0 2n 50p 50p 1.95n 4n)", "rclk clk_s clk 50",
        "xclkgen clk p1 p1b p1e p1eb p2 p2b lclk eclk p1r_n dvdd 0 lofaz_clkgen",
        "* phase-line wiring, as in the top netlist",
        *[f"cw{net} {net} 0 90f" for net in ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "lclk", "nbias")],
        "celk eclk 0 80f",
        "* the input gates' bootstrap and its line's wire, as in the top netlist",
        "xboot vin bst p1e p1r_n avdd dvdd 0 lofaz_bootstrap",
        "cwbst bst 0 90f", line_hold("bst"), *HOLD,
        *slices,
        "* starting guesses for the isolated p-wells, the bias diode, every slice node and the bootstrap",
        *[text for k in range(1, TAPS + 1) for text in slice_guesses(point, f"xslice{k}", guesses[k - 1], outer)],
        *line_guesses(line, {name: name for name in line if name == "bst" or name.startswith("xboot.")}, low),
        f".nodeset v(ibias)={nbias:.4f} v(nbias)={nbias:.4f} v(vin)={low}",
        "* the taps where the ladder instances found them, so a ladder far from ideal starts right",
        ".nodeset " + " ".join(f"v(ref{k})={guesses[k - 1]:.5f}" for k in range(1, TAPS + 1)),
        ".control", "set noaskquit", "set num_threads=1",
        "save v(avdd) v(p1e) v(vrp) v(vrn) v(vin) v(vin_s) " + " ".join(f"v(ref{k})" for k in range(1, TAPS + 1))
        + " " + " ".join(held_nodes()),
        f"tran 50p {stop:.4g}",
        "meas tran supply find v(avdd) at=1n", "let half = supply/2",
        *reads, "rusage",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata track.dat v(avdd) v(p1e) v(vin_s) " + " ".join(held_nodes()),
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_nodes():
    return [f"v(xslice{k}.{node})" for k in range(1, TAPS + 1) for node in ("xp", "xn", "gp", "gn")]


def read_track(record, threshold):
    """The source now and one period before, and every slice's plates, at each sampling instant read."""
    time = record["time"]
    instants = lin.falling_edges(time, record["v(p1e)"], threshold)
    found = []
    for fall in [2e-9 + PERIOD * m for m in (*KICK_INSTANTS, *TRACK_INSTANTS)]:
        instant = instants[(instants > fall) & (instants < fall + 1e-9)]
        if instant.size != 1:
            raise lin.RecordError(f"clk fall at {fall:.3g} s: {instant.size} sampling instants")
        found.append(instant[0])
    found = np.array(found)

    def at(node, when=found):
        return np.interp(when, time, record[node])

    plates = {node: np.column_stack([at(f"v(xslice{k}.{node})") for k in range(1, TAPS + 1)])
              for node in ("xp", "xn", "gp", "gn")}
    return {"instants": found, "source": at("v(vin_s)"), "previous": at("v(vin_s)", found - PERIOD),
            "bottom": plates["xp"] - plates["xn"], "top": plates["gp"] - plates["gn"]}


def tracking(samples, alpha, memory):
    """Gain and lag of the held sine as functions of the input level, from every slice's stored charge.

    At the sampling instant slice k stores (xp - xn) - (gp - gn)/alpha of input against its tap,
    less the memory term, which the model adds on its own. Each slice's charge is read in volts
    of source through its own line between the two steady levels, and the fifteen are averaged.
    """
    taps = adc.ideal_taps()
    sine = slice(len(KICK_INSTANTS) + TRACK_SETTLE, None)
    source, previous = samples["source"], samples["previous"]
    if source[sine].size < 2 * 7:
        raise spice.SimulationError(f"only {source[sine].size} samples of the sine")
    held = samples["bottom"] - samples["top"] / alpha + memory * (previous[:, None] - taps)
    slope = (held[1] - held[0]) / (source[1] - source[0])
    if np.any(slope < 0.5) or np.any(slope > 1.5):
        raise spice.SimulationError(f"stored charge against the input at the steady levels: slopes {np.round(slope, 3)}")
    levels = source[0] + (held[sine] - held[0]) / slope
    # A slice's error that grows with its distance from its tap moves no threshold, so the held
    # level of each sample is read from the slices whose taps are next to it.
    errors = levels - source[sine, None]
    level = source[sine] + np.array([np.interp(volts, taps, row) for volts, row in zip(source[sine], errors)])

    angle = 2 * np.pi * TRACK_FREQUENCY * (samples["instants"][sine] - TRACK_START)
    part = np.sin(angle)             # the source's level in units of the amplitude
    slope_part = np.cos(angle)
    # held = centre + offset + A (G(part) sin - L(part) cos), with G and L quadratic in the level
    powers = part[:, None] ** np.arange(3)
    basis = np.column_stack([np.ones_like(angle), powers * part[:, None], -powers * slope_part[:, None]])
    coefficients, *_ = np.linalg.lstsq(basis, level - TRACK_CENTRE, rcond=None)
    fitted = basis @ coefficients
    flat = basis[:, [0, 1, 4]]
    flat_coefficients, *_ = np.linalg.lstsq(flat, level - TRACK_CENTRE, rcond=None)
    return {"track_offset": float(coefficients[0]),
            "track_in_phase": coefficients[1:4] / TRACK_AMPLITUDE,
            "track_quadrature": coefficients[4:7] / TRACK_AMPLITUDE,
            "track_fit_rms": float(np.sqrt(np.mean((level - TRACK_CENTRE - fitted)**2))),
            "track_level_rms": float(np.sqrt(np.mean((fitted - flat @ flat_coefficients)**2))),
            "held_slope": float(slope.mean())}


def from_point(folder, deck):
    """The deck with every node's starting guess at the operating point that `op` finds for it."""
    control = deck.index(".control")
    ask = ".control\nop\nprint all\n.endc\n.end\n"
    # From the guesses `op` took 9 to 16 s at ss_hot and 148 s at ss_cold in the CI run of
    # aba53cc. With the planted long ladder segment at ss_cold (mismatch sample 2) it went to
    # NaN in gmin stepping after 567 s, and the same deck without guesses, Newton first, found a
    # plain point in 11 s, so that start is the second try. It is not the first: at ss_hot it
    # was still in its transient ramp after 3.5 minutes on that run's normal decks (by hand).
    plain = [text for text in deck[:control].splitlines() if not text.startswith(".nodeset")]
    plain = [text.replace(".option reltol=1e-3 noopiter", ".option reltol=1e-3") for text in plain]
    try:
        log = spice.run(folder, "kick_point", deck[:control] + ask)
    except spice.SimulationError:
        log = spice.run(folder, "kick_point_plain", "\n".join(plain) + "\n" + ask)
    values = [f"v({name})={float(value):.6g}" for name, value in
              re.findall(r"^([^\s#]+) = (\S+)$", log, re.MULTILINE)]
    if len(values) < 100:
        raise spice.SimulationError(f"the kick deck's operating point printed {len(values)} nodes")
    guesses = [".nodeset " + " ".join(values[i:i + 8]) for i in range(0, len(values), 8)]
    return "\n".join(plain + guesses) + "\n" + deck[control:]


def kick(corner, folder, nbias, point, line, guesses, alpha, memory):
    """Tap error less input error at the sampling instant, and the tracking of a sine."""
    # With the bootstrap the deck's own operating point at ss_cold failed in two tries of three
    # on both mismatch samples, each failure costing 100 to 150 s, while `op`, whose transient
    # ramp gets there, found it in every case. So `op` runs first, from the guesses and then
    # from none (from_point), and the transient starts from its point. Should that fail, the
    # deck is tried from the ladder runs' taps, then from the ideal taps, then with every Cp's
    # outer plate at the input as p1 has it, then with KLU.
    plain = kick_deck(corner, nbias, point, line, guesses)
    tries = []
    try:
        tries.append(("kick_started", from_point(folder, plain)))
    except spice.SimulationError:
        pass
    tries += [("kick", plain),
              ("kick_ideal", kick_deck(corner, nbias, point, line, adc.ideal_taps())),
              ("kick_input", kick_deck(corner, nbias, point, line, guesses, outer=KICK_LEVELS[0])),
              ("kick_klu", plain.replace(".option reltol=1e-3 noopiter", ".option klu reltol=1e-3"))]
    log = spice.first_that_runs(folder, tries)
    names = [f"kick_{instant}_{k}" for instant in KICK_INSTANTS for k in range(1, TAPS + 1)]
    values = spice.figures(log, names)
    errors = np.array([[values[f"kick_{instant}_{k}"] for k in range(1, TAPS + 1)] for instant in KICK_INSTANTS])
    record = lin.read_record(folder / "track.dat", ["time", "v(avdd)", "v(p1e)", "v(vin_s)", *held_nodes()])
    threshold = 0.5 * float(np.median(record["v(avdd)"]))
    found = tracking(read_track(record, threshold), alpha, memory)
    found.update({"levels": np.array(KICK_LEVELS), "errors": errors, "seconds": spice.analysis_seconds(log)})
    return found

# ------------------------------------------------------------------------------
# strobe.py                Strobe path and channel block decks
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np

from readeq import decks, quad, sampling, spice, waveform
from readeq.decks import START, UI

PERIOD = 2 * UI

# ------------------------------------------------------------------------------
# Strobe table settings
# ------------------------------------------------------------------------------

PREAMBLE = 3                # strobe periods ahead of the first measured edge
ANCHOR_PREAMBLE = 8         # the same for the anchor, past the pads' start-up
PARKED = 2                  # bits of parked strobe ahead of the first launch
ANCHOR_PARKED = 1
SETUP = UI + 150e-12        # low-bit change ahead of the measured edge at the line input
QUICK_SETUP = 250e-12       # shortest such lead for a code held one period
CLEAR = 75e-12              # falling partner past the last changed load to the next change
SETTLE = 1                  # extra strobe periods ahead of a change of the upper bits
CODE_EDGE = 50e-12
MISMATCH_LIMIT = 100e-12
PILOT_STEP = 10e-12
ANCHOR_HOLD = 4
ANCHOR_TAIL = 2
SWEEP_TAIL = 1
SWEEP_STEP = 5e-12
ANCHOR_STEP = 5e-12
CODES = 128

# Edges of one clock come a period apart, so the nearest one is unambiguous
# within half a period. A basis sweep moves the delay by a whole thermometer
# step at once (245 ps at slow), too close to 0.4 UI.
TRACK_LIMIT = 0.4 * PERIOD

# Last line node that the loads of each group of code bits reach in
# dqs_delay, and the way a falling strobe edge crosses it. Bits 0 to 2 load
# n1 to n5 and bit 3 n7 to n11; the upper bits go through the decoder, whose
# gates can glitch, so a change there waits for the whole line.
#
# A code is held until its measured edge pair has passed every load that the
# next change switches, which is the whole line before a change of the upper
# bits. A change of the low bits only switches loads behind the pair, so its
# delay is that of its own code, and this holds most codes for two strobe
# periods at every corner instead of four or five. The low bits lead the
# measured rising edge by more than half a period, so that a falling edge
# passes every switched load first and the slow corner's bit drivers have
# time to settle. With 150 ps the rising edge came out up to 1.6 ps off at
# every fourth code.
# Where the falling partner leaves n5 early enough, a change of bits 0 to 2
# follows one period after the previous code's edge instead, and leads its
# own edge by QUICK_SETUP or more with no edge in n1 to n5. The slow corner
# has too little time for that and keeps two periods a code. Its lead of
# 174 ps put clk_e up to 17.5 ps early at codes 12, 20, 28 and 36.
# The upper bits lead it by SETTLE more periods. With a lead of 1.1 ns the
# slow corner's rising edge came out 7 to 18 ps early at codes 48, 80 and
# 112, which the stacked decoder gates switch.
UPPER = 4
REACH = (
    (3, "v(xdly.n5)",   "rising"),
    (4, "v(xdly.n11)",  "rising"),
    (7, "v(strobe_d)",  "falling"),
)


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

CLOCKS = ("clk_e", "clk_o")


def clock_pins(text):
    """Subcircuit clock_pins: the kit transistors whose gates sit on clk_e or
    clk_o in the quad and both deser, with the deser pin wires.

    Equal gates on one clock become one multiplied device, and each channel
    is tied to its rail.
    """
    cells = quad.cell_statements(text)
    missing = [name for name in ("slicer_quad", "deser") if name not in cells]
    if missing:
        raise ValueError(f"no subcircuit {', '.join(missing)} for the clock pins")
    loads = []
    try:
        quad.pin_loads(cells, "slicer_quad", {clock: clock for clock in CLOCKS}, {}, CLOCKS, loads)
        # the odd deser takes the two clocks the other way round
        for clock, inverse in (CLOCKS, CLOCKS[::-1]):
            quad.pin_loads(cells, "deser", {"clk": clock, "clk_n": inverse}, {}, CLOCKS, loads)
    except (KeyError, NameError, SyntaxError, TypeError) as error:
        raise ValueError(f"clock pins not read: {error!r}") from None
    if not loads:
        raise ValueError("no gate sits on the clocks")
    return "\n".join([".subckt clock_pins clk_e clk_o vdd vss", *quad.pin_lines(loads),
                      ".ends clock_pins", ""])


def driven_ports(cells, name):
    """Ports of a cell that reach a transistor's drain or source inside it."""
    ports, _, body = cells[name]
    found = set()
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        terms = [word for word in words[1:] if "=" not in word]
        model, terms = terms[-1], terms[:-1]
        if model in cells:
            inner = driven_ports(cells, model)
            found |= {net for port, net in zip(cells[model][0], terms) if port in inner}
        elif model.startswith("sky130_fd_pr__") and "fet" in model:
            found |= {terms[0], terms[2]}
    return [port for port in ports if port in found and port not in ("vdd", "vss")]


def clocked_deser(text):
    """Subcircuit deser_clocked: the deser cut to its cells on clk and clk_n
    and the cells that feed their inputs, with the wires on those nets.

    Its ports are the deser's. Every flop on the clock pins keeps the stacked
    devices and node states behind its clock gates.
    """
    cells = quad.cell_statements(text)
    if "deser" not in cells:
        raise ValueError("no subcircuit deser to cut")
    ports, _, body = cells["deser"]
    instances, wires = {}, []
    for words in body:
        if words[0].lower().startswith("x"):
            terms = [word for word in words[1:] if "=" not in word]
            if terms[-1] not in cells:
                raise ValueError(f"deser: {words[0]} is not a cell instance")
            driven = set(driven_ports(cells, terms[-1]))
            pins = dict(zip(cells[terms[-1]][0], terms[:-1]))
            instances[words[0]] = (words, {net for port, net in pins.items() if port in driven},
                                   {net for port, net in pins.items() if port not in driven})
        elif words[0].lower().startswith("c"):
            wires.append(words)
        else:
            raise ValueError(f"deser: unexpected element {words[0]}")
    drivers = {net: name for name, (_, outputs, _) in instances.items() for net in outputs}

    # cells on the clock pins, then whatever drives their inputs inside the deser
    kept = [name for name, (_, _, inputs) in instances.items() if inputs & {"clk", "clk_n"}]
    if not kept:
        raise ValueError("deser: no cell on clk or clk_n")
    for name in kept:
        for net in sorted(instances[name][2] - {"vdd", "vss", *ports}):
            if net not in drivers:
                raise ValueError(f"deser: nothing drives {net}")
            if drivers[net] not in kept:
                kept.append(drivers[net])
    nets = set().union(*(instances[name][1] | instances[name][2] for name in kept))
    lines = [".subckt deser_clocked " + " ".join(ports)]
    lines += [" ".join(instances[name][0]) for name in instances if name in kept]
    lines += [" ".join(words) for words in wires if words[1] in nets]
    return "\n".join([*lines, ".ends deser_clocked", ""])


def path_deck(corner, folder, strobe_bits, delay_source, title):
    """DQS through the channel into the whole strobe path, loaded by the quad
    and both deser cut to their clocked cells.

    With the deser clock pins in place of both deser, the clocks came out
    3.6 to 3.9 ps late at typical, because a clock gate in a stack loads
    its pin less than a gate tied to the rails.
    """
    cut = clocked_deser(Path(corner["netlist"]).read_text())
    path, count = re.subn(r" deser$", " deser_clocked", decks.strobe_path("0", "0", "all"),
                          flags=re.MULTILINE)
    if count != 2:
        raise ValueError(f"the strobe path holds {count} deser, not 2")
    body = decks.far_end(corner, folder, None, None, None, strobe_bits=strobe_bits) + path
    return decks.preamble(corner, title) + cut + body + delay_source


def line_deck(corner, strobe_bits, delay_source, title):
    """CK straight into the delay line, with clk_gen and the clock pins of the
    quad and both deser as its load.

    The receiver ahead of the line and the loads behind the clock pins add
    the same delay at every code, and the anchor run holds them.
    """
    pins = clock_pins(Path(corner["netlist"]).read_text())
    path = decks.strobe_path("0", "0", "quad")
    line = path[path.index("\nxdly"):path.index("\nvmid")]
    body = decks.bit_source("ck", "strobe", strobe_bits, corner["vdd"]) + line
    body += "xpins  clk_e clk_o vdd 0 clock_pins\n"
    return decks.preamble(corner, title, channel=False) + pins + body + delay_source


def code_source(codes, changes, stop, vdd, upper_changes=None):
    """Seven PWL code bits, each change centred on its instant.

    The upper bits (UPPER and above) move at upper_changes where given.
    """
    source = ""
    for bit in reversed(range(7)):
        levels = [vdd if (code >> bit) & 1 else 0.0 for code in codes]
        instants = upper_changes if bit >= UPPER and upper_changes is not None else changes
        points = [(0.0, levels[0])]
        for k, change in enumerate(instants, start=1):
            points += [(change - CODE_EDGE / 2, levels[k - 1]), (change + CODE_EDGE / 2, levels[k])]
        points.append((stop, levels[-1]))
        source += decks.pwl_source(f"dly{bit}", f"dly{bit}", points)
    return source


# ------------------------------------------------------------------------------
# Schedule and its check
# ------------------------------------------------------------------------------

def reach(old, new):
    """Index into REACH for a change of code, the last entry for the last code."""
    if new is None:
        return len(REACH) - 1
    changed = (int(old) ^ int(new)).bit_length()
    if changed == 0:
        raise ValueError(f"code {old} follows itself")
    return next(index for index, (limit, _, _) in enumerate(REACH) if changed <= limit)


def measured_edges(holds, preamble=PREAMBLE):
    """Index of the measured strobe period of each code, from the periods each holds."""
    holds = np.asarray(holds, dtype=int)
    if len(holds) == 0 or np.any(holds < 1):
        raise ValueError("every code must hold at least one strobe period")
    if preamble < 1:
        raise ValueError("the first measured edge needs a preamble of one period or more")
    return preamble - 1 + np.concatenate([[0], np.cumsum(holds[:-1])])


def hold_periods(codes, occupancy):
    """Strobe periods each code must hold before the next one is set.

    occupancy: seconds from a measured rising edge at the line input to its
    falling partner at each REACH node, at code 127, which loads every node
    most. A code is held until the partner has passed the last load that
    the next change switches, and the next code is set SETUP ahead of its
    own edge, or QUICK_SETUP ahead of it after a hold of one period.
    """
    occupancy = np.asarray(occupancy, dtype=float)
    if occupancy.shape != (len(REACH),) or not np.all(np.isfinite(occupancy)) \
            or np.any(occupancy <= 0):
        raise ValueError(f"line occupancy must be {len(REACH)} positive times")
    holds = []
    for k, code in enumerate(codes):
        following = codes[k + 1] if k + 1 < len(codes) else None
        index = reach(code, following)
        hold = math.ceil((SETUP + occupancy[index] + CLEAR) / PERIOD - 1e-9)
        if index == 0 and PERIOD - occupancy[index] - CLEAR >= QUICK_SETUP:
            hold = 1
        if index == len(REACH) - 1 and following is not None:
            hold += SETTLE
        holds.append(hold)
    return np.array(holds)


def leads(codes, holds, occupancy):
    """Seconds by which each change of the upper bits leads its measured edge at
    the line input.

    Each comes CLEAR after the edges ahead of it have left the line, as early
    as they allow, which hold_periods keeps at SETUP or more, or at
    QUICK_SETUP or more after a hold of one period. The low bits lead by
    the smaller of this and SETUP.
    """
    occupancy = np.asarray(occupancy, dtype=float)
    return np.array([holds[k] * PERIOD - occupancy[reach(codes[k], codes[k + 1])] - CLEAR
                     for k in range(len(codes) - 1)])


def check_schedule(changes, entries, exits):
    """Raise unless every code change falls while the line holds no measured edge.

    entries: the measured rising edge of each code from the second on, at
    the line input; exits: the previous code's falling partner at the last
    node that the change switches.
    """
    changes, entries, exits = (np.asarray(values, dtype=float) for values in (changes, entries, exits))
    if not len(changes) == len(entries) == len(exits):
        raise ValueError("changes, entries and exits differ in length")
    early = np.flatnonzero(changes + CODE_EDGE / 2 > entries)
    late = np.flatnonzero(changes - CODE_EDGE / 2 < exits)
    if len(early):
        raise spice.SimulationError(f"change {early[0] + 1} comes after its edge entered the line")
    if len(late):
        raise spice.SimulationError(f"change {late[0] + 1} comes before the edges ahead of it left")


# ------------------------------------------------------------------------------
# One run of the strobe path
# ------------------------------------------------------------------------------

def picoseconds(step):
    """A time step as SPICE writes it, in whole picoseconds."""
    if step <= 0 or abs(step * 1e12 - round(step * 1e12)) > 1e-6:
        raise ValueError(f"time step {step} s is not a whole number of picoseconds")
    return f"{round(step * 1e12)}p"


def edges_after_start(time, values, threshold, direction):
    found = waveform.crossings(time, values, threshold, direction)
    return found[found > START]


def change_instants(entries, lead=None):
    """Instants of each change of the low and of the upper bits, from the
    entries of the measured edges they lead.

    The upper bits lead by lead, SETUP where none is given, and the low
    bits by the smaller of lead and SETUP.
    """
    entries = np.asarray(entries, dtype=float)
    lead = np.full(len(entries), SETUP) if lead is None else np.asarray(lead, dtype=float)
    if lead.shape != entries.shape or not np.all(np.isfinite(lead)) or np.any(lead <= 0):
        raise ValueError("every change needs one positive lead")
    return entries - np.minimum(lead, SETUP), entries - lead


def strobe_train(periods, parked=PARKED):
    """Bits of a strobe parked low for parked bits and then running for
    periods, with the launch of each rising edge."""
    if parked < 1 or periods < 1:
        raise ValueError("the strobe needs a parked bit and one period or more")
    bits = np.concatenate([np.zeros(parked, dtype=int), decks.strobe_pattern(2 * periods)])
    return bits, START + parked * UI + PERIOD * np.arange(periods)


def path_run(corner, folder, codes, holds, entry, name, step, feed,
             tail=ANCHOR_TAIL, primer=None, lead=None, preamble=PREAMBLE, parked=PARKED):
    """Edges of the strobe path for each code, with the strobe running throughout.

    feed is "dqs" (DQS through the channel) or "line" (CK straight into the
    delay line). The first code is held for the preamble, where the n-th
    clock edge belongs to the n-th edge at the line input.
    Each later code is set SETUP before its measured edge enters the line.
    Where lead is given, the upper bits lead the edge by lead and the low
    bits by the smaller of lead and SETUP.
    Each measured edge is then the clock edge nearest the previous code's
    delay, which a step below TRACK_LIMIT keeps unambiguous.

    A primer code is held from the operating point until just before the
    first strobe edge enters the line.
    """
    vdd = corner["vdd"]
    measured = measured_edges(holds, preamble)
    periods = int(measured[-1]) + int(holds[-1]) + tail
    bits, launches = strobe_train(periods, parked)
    stop = START + len(bits) * UI
    changes, upper = change_instants(launches[measured[1:]] + entry, lead)
    if primer is None:
        source = code_source(codes, changes, stop, vdd, upper)
    else:
        first = launches[0] + entry - SETUP
        source = code_source([primer, *codes], [first, *changes], stop, vdd, [first, *upper])
    if feed == "line":
        deck = line_deck(corner, bits, source, "delay line stepped through its codes")
    elif feed == "dqs":
        deck = path_deck(corner, folder, bits, source, "strobe path from the DQS pads")
    else:
        raise ValueError(f"feed must be 'dqs' or 'line', not {feed!r}")
    # the anchor saves what it always has, which keeps its time points
    vectors = ["v(strobe)", "v(clk_e)", "v(clk_o)"]
    if feed == "line":
        vectors += [node for _, node, _ in REACH]
    vectors = {"dqs": ["v(dqs_t)", "v(dqs_c)"], "line": []}[feed] + vectors
    data = folder / f"{name}.txt"
    # the log gives the run's time points and CPU seconds
    control = ["save " + " ".join(vectors), f"tran {picoseconds(step)} {stop:.4e}",
               f"wrdata {data} " + " ".join(vectors), "rusage everything"]
    spice.run(deck + "\n" + spice.control(control, []) + "\n.end\n", folder, name)
    wave = waveform.read_wrdata(data, vectors)
    rows = path_rows(wave, vdd, codes, measured, launches, changes, name, upper)
    try:
        errors = wave_edge_errors(wave, vdd)
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from None
    return rows, errors


def path_rows(wave, vdd, codes, measured, launches, changes, name, upper=None):
    """Rows of code, clock delays from launch and from the pad, line entry, and
    the occupancy up to each REACH node.

    changes: instants of each change of the lower bits; upper: those of the
    upper bits, the same unless given.

    A run of one code needs no line nodes, and its occupancy is left NaN.
    """
    time = wave["time"]
    inside = all(node in wave for _, node, _ in REACH)
    if not inside and len(codes) > 1:
        raise spice.SimulationError(f"{name}: no line nodes to check the code changes against")
    if "v(dqs_t)" in wave:
        pad = wave["v(dqs_t)"] - wave["v(dqs_c)"]
    else:
        pad = wave["v(strobe)"] - vdd / 2

    found = {}
    for key, values, threshold in (("pad", pad, 0.0), ("line", wave["v(strobe)"], vdd / 2)):
        for direction in ("rising", "falling"):
            found[key, direction] = edges_after_start(time, values, threshold, direction)
            if len(found[key, direction]) < measured[-1] + 1:
                raise spice.SimulationError(f"{name}: {len(found[key, direction])} {key} "
                                            f"{direction} edges, {measured[-1] + 1} needed")
    clocks = {"rising": edges_after_start(time, wave["v(clk_e)"], vdd / 2, "rising"),
              "falling": edges_after_start(time, wave["v(clk_o)"], vdd / 2, "rising")}
    try:
        tracked = {direction: sampling.track_edges(found["line", direction], clocks[direction],
                                                   measured, TRACK_LIMIT)
                   for direction in ("rising", "falling")}
        passed = np.full((len(codes), len(REACH)), np.nan)
        if inside:
            passed = np.column_stack([
                sampling.track_edges(found["line", "falling"],
                                     edges_after_start(time, wave[node], vdd / 2, direction),
                                     measured, TRACK_LIMIT)
                for _, node, direction in REACH])
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from None
    entries = found["line", "rising"][measured]
    upper = changes if upper is None else upper
    low = [k for k in range(len(codes) - 1) if codes[k] % (1 << UPPER) != codes[k + 1] % (1 << UPPER)]
    high = [k for k in range(len(codes) - 1) if codes[k] >> UPPER != codes[k + 1] >> UPPER]
    check_schedule(np.asarray(changes)[low], entries[1:][low],
                   [passed[k, reach(codes[k] % (1 << UPPER), codes[k + 1] % (1 << UPPER))] for k in low])
    check_schedule(np.asarray(upper)[high], entries[1:][high], passed[high, -1])

    # the pad crossing and launch behind each measured edge, as dqs_rx may skip a first pulse
    causes = {direction: causing_edges(found["pad", direction], found["line", direction][measured], name)
              for direction in ("rising", "falling")}
    rows = []
    for k, code in enumerate(codes):
        rising, falling = causes["rising"][k], causes["falling"][k]
        rise, fall = tracked["rising"][k], tracked["falling"][k]
        rows.append((code, rise - launches[rising], fall - launches[falling] - UI,
                     rise - found["pad", "rising"][rising], fall - found["pad", "falling"][falling],
                     entries[k] - launches[rising], *(passed[k] - entries[k])))
    return np.array(rows)


def causing_edges(pads, lines, name):
    """Index of the pad crossing that each line-input edge follows: the last one ahead of it.

    Every launch crosses the pads, so a pad crossing's index is its launch's.
    """
    index = np.searchsorted(np.asarray(pads, dtype=float), np.asarray(lines, dtype=float), side="right") - 1
    if np.any(index < 0):
        raise spice.SimulationError(f"{name}: a line edge comes ahead of every pad crossing")
    if np.any(np.asarray(lines) - np.asarray(pads)[index] >= PERIOD):
        raise spice.SimulationError(f"{name}: a line edge trails its pad crossing by a period or more")
    return index


# ------------------------------------------------------------------------------
# Edges added or dropped
# ------------------------------------------------------------------------------

def edge_errors(inputs, outputs, period, stop):
    """Output edges added or dropped against the input edges that cause them.

    The first output edge belongs to the first input edge. Each later input
    edge owns the outputs from the end of the previous window to half a
    period past the delay of the edge before it, so the windows follow a
    delay that drifts and leave no gap. Input edges whose window ends after
    stop are not counted.
    """
    inputs, outputs = np.sort(np.asarray(inputs, dtype=float)), np.sort(np.asarray(outputs, dtype=float))
    if len(inputs) == 0 or len(outputs) == 0:
        raise ValueError("no edges to count")
    delay = outputs[0] - inputs[0]
    floor = inputs[0] + delay - period / 2
    errors, counted = 0, 0
    for at in inputs:
        centre = at + delay
        if centre + period / 2 > stop:
            break
        inside = outputs[(outputs >= floor) & (outputs < centre + period / 2)]
        errors += abs(len(inside) - 1)
        if len(inside):
            delay = inside[int(np.argmin(np.abs(inside - centre)))] - at
        floor = centre + period / 2
        counted += 1
    if counted < 2:
        raise ValueError("fewer than two edges end inside the run")
    return errors


def wave_edge_errors(wave, vdd):
    """Clock edges added or dropped over a whole run, clk_e and clk_o.

    clk_e rises on each rising edge at the line input and clk_o on each
    falling one.
    """
    time = wave["time"]
    errors = []
    for direction, clock in (("rising", "v(clk_e)"), ("falling", "v(clk_o)")):
        inputs = edges_after_start(time, wave["v(strobe)"], vdd / 2, direction)
        outputs = edges_after_start(time, wave[clock], vdd / 2, "rising")
        errors.append(edge_errors(inputs, outputs, PERIOD, time[-1]))
    return np.array(errors)


# ------------------------------------------------------------------------------
# Additive strobe table
# ------------------------------------------------------------------------------

# Codes that the lane and model benches sweep. Every code below 8 is
# measured, because bits 0 to 2 load the same nodes n1 and n2 and slow each
# other: code 7 came out 4.3 to 7.0 ps later than the sum of its bits. Bit 3
# and each thermometer step add to them within 0.6 ps at every corner.
BASIS = (0, 1, 2, 3, 4, 5, 6, 7, 8, 16, 32, 48, 64, 80, 96, 112)


def additive(codes, values):
    """Values at every code from those at the basis codes.

    Each code is its bits 0 to 2 as measured, plus the change that bit 3
    and its thermometer step each make from code 0. codes may hold more
    than the basis; the rest are not read.
    """
    values = np.asarray(values, dtype=float)
    try:
        codes = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("codes are not numbers") from None
    if codes.ndim != 1 or values.ndim != 2 or len(values) != len(codes):
        raise ValueError("codes and values need one row each")
    if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes >= CODES)):
        raise ValueError(f"codes must be whole numbers from 0 to {CODES - 1}")
    if len(set(codes.astype(int))) != len(codes):
        raise ValueError("a code is given twice")
    row = {int(code): k for k, code in enumerate(codes)}
    missing = [code for code in BASIS if code not in row]
    if missing:
        raise ValueError(f"basis codes {missing} are missing")
    if not np.all(np.isfinite(values[[row[code] for code in BASIS]])):
        raise ValueError("a basis value is not finite")

    every = np.arange(CODES)
    zero = values[row[0]]
    low = values[[row[code & 7] for code in every]]
    bit3 = np.outer(every >> 3 & 1, values[row[8]] - zero)
    upper = values[[row[code & ~15] for code in every]] - zero
    return low + bit3 + upper


def additive_error(line):
    """Largest miss of the additive line against the measured one, both edges, in ps.

    line: (CODES, 2) delays from the line input's rising edge to clk_e and
    from its falling edge to clk_o.
    """
    line = np.asarray(line, dtype=float)
    if line.shape != (CODES, 2) or not np.all(np.isfinite(line)):
        raise ValueError(f"line delays must be ({CODES}, 2) finite values")
    return 1e12 * float(np.max(np.abs(additive(np.arange(CODES), line) - line)))


# ------------------------------------------------------------------------------
# Strobe table
# ------------------------------------------------------------------------------

def assemble(anchor, sweep):
    """Table columns from the code-0 anchor and the swept change with code.

    anchor: one row of the DQS-fed path with every load at code 0; sweep:
    the swept rows of every code, in code order and starting at code 0.
    """
    anchor, sweep = np.asarray(anchor, dtype=float), np.asarray(sweep, dtype=float)
    if sweep.ndim != 2 or sweep.shape[0] != CODES or sweep.shape[1] < 3:
        raise ValueError(f"sweep must have {CODES} rows of at least three columns")
    if not np.array_equal(sweep[:, 0], np.arange(CODES)):
        raise ValueError("sweep rows are not codes 0 to 127 in order")
    if anchor.ndim != 1 or len(anchor) < 5 or anchor[0] != 0:
        raise ValueError("the anchor must be a code-0 row of five columns or more")
    if not np.all(np.isfinite(sweep[:, :3])) or not np.all(np.isfinite(anchor[:5])):
        raise ValueError("table inputs hold a value that is not finite")
    table = np.zeros((CODES, 5))
    table[:, 0] = sweep[:, 0]
    for column in (1, 2):
        table[:, column] = anchor[column] + sweep[:, column] - sweep[0, column]
        table[:, column + 2] = table[:, column] - (anchor[column] - anchor[column + 2])
    return table


def feed_mismatch(anchor, first):
    """Line input to clk_e at code 0, the DQS-fed anchor against the line-fed sweep.

    The two differ by the load that the clock pins leave out, which the
    table takes from the anchor. A difference near a UI is an edge paired
    with the wrong clock edge, and fails.
    """
    anchor, first = np.asarray(anchor, dtype=float), np.asarray(first, dtype=float)
    if anchor[0] != 0 or first[0] != 0:
        raise ValueError("the feeds must be compared at code 0")
    mismatch = abs((first[1] - first[5]) - (anchor[1] - anchor[5]))
    if not math.isfinite(mismatch):
        raise ValueError("a feed has no line entry or clock edge")
    if mismatch > MISMATCH_LIMIT:
        raise spice.SimulationError(f"the sweep and the anchor are {mismatch * 1e12:.1f} ps apart "
                                    "at code 0")
    return float(mismatch)


def sweep(corner, folder, step=SWEEP_STEP, codes=None):
    """The strobe table of one corner with the delay line's own figures.

    DQS through the channel into the whole strobe path gives the delays at
    code 0. The change with the code comes from one transient that steps CK
    straight into the line through every code, or through the codes given,
    which must hold BASIS and from which the rest are summed. A pilot at
    code 127 sets how long each code is held. The runs go one after another.

    Returns a dict: "table" (CODES, 5) as table() gives it, "mismatch" of
    the two feeds at code 0 (s), "line" (CODES, 2) from the line input's
    rising edge to clk_e and from its falling edge to clk_o (s), and
    "edges", the clock edges added or dropped over the sweep for clk_e and
    clk_o.
    """
    pilot = path_run(corner, folder, [CODES - 1], [ANCHOR_HOLD], 0.0, "strobe_pilot", PILOT_STEP,
                     "line", tail=SWEEP_TAIL)[0][0]
    entry, occupancy = pilot[5], pilot[6:]

    # The differential crossings at the pads settle over about five periods
    # after the strobe leaves its parked state, and the sixth pair at fast
    # still lay 1.0 ps off the eighth, so the anchor measures the eighth
    # pair at the line input. dqs_rx passes nothing for the first pulse, so
    # that pair is the ninth launched, and the run ends about 0.4 ns after
    # its clk_o edge at slow.
    anchor = path_run(corner, folder, [0], [ANCHOR_HOLD], 0.0, "strobe_dqs", ANCHOR_STEP, "dqs",
                      preamble=ANCHOR_PREAMBLE, parked=ANCHOR_PARKED)[0][0]

    # The sweep starts at code 127, so that every lower-bit load has been
    # connected once before it is measured. A load never connected keeps
    # the operating point's voltage on its gate, and the first connection
    # then took up to 2 ps off the next rising edge.
    codes = np.arange(CODES) if codes is None else np.asarray(codes, dtype=int)
    # A jump from code 8 to 96 moved the delay by about a period, and the
    # tracked clock edge came out one period off at typical.
    if np.any(np.abs(np.diff(codes >> UPPER)) > 1):
        raise ValueError("a sweep moves the thermometer one step at a time")
    holds = hold_periods(codes, occupancy)
    rows, edges = path_run(corner, folder, list(map(int, codes)), holds, entry, "strobe_sweep", step,
                           "line", tail=SWEEP_TAIL, primer=CODES - 1,
                           lead=leads(codes, holds, occupancy))
    measured = rows
    if len(codes) < CODES:
        rows = np.column_stack([np.arange(CODES), additive(rows[:, 0], rows[:, 1:5])])
    mismatch = feed_mismatch(anchor, measured[measured[:, 0] == 0][0])

    # with CK straight into the line, the pad columns start at the line input
    return {"table": assemble(anchor, rows), "mismatch": mismatch,
            "line": rows[:, 3:5].copy(), "edges": np.asarray(edges, dtype=int)}


def table(corner, folder, step=SWEEP_STEP):
    """Columns: code, then clk_e and clk_o from their launch and from the DQS pad crossing.

    Only the basis codes are swept, and the dqs_delay bench holds the sum
    of the others to the full sweep. A sweep that adds or drops a clock
    edge fails.
    """
    record = check_record(sweep(corner, folder, step, BASIS), "strobe sweep")
    if np.any(record["edges"] != 0):
        raise spice.SimulationError(f"strobe sweep: {int(record['edges'].sum())} clock edges added "
                                    "or dropped")
    return record["table"], record["mismatch"]


# ------------------------------------------------------------------------------
# Sweep record check
# ------------------------------------------------------------------------------

def check_record(record, name):
    """Raise unless record holds a whole sweep."""
    if not isinstance(record, dict):
        raise spice.SimulationError(f"{name}: not a strobe sweep")
    shapes = {"table": (CODES, 5), "line": (CODES, 2), "edges": (2,)}
    for key, shape in shapes.items():
        values = record.get(key)
        if not isinstance(values, np.ndarray) or values.shape != shape \
                or not np.all(np.isfinite(values)):
            raise spice.SimulationError(f"{name}: {key} is missing or not {shape} finite values")
    if not np.array_equal(record["table"][:, 0], np.arange(CODES)):
        raise spice.SimulationError(f"{name}: table rows are not codes 0 to {CODES - 1}")
    mismatch = record.get("mismatch")
    if not isinstance(mismatch, float) or not math.isfinite(mismatch):
        raise spice.SimulationError(f"{name}: no feed mismatch")
    return record


# ------------------------------------------------------------------------------
# Delay line figures
# ------------------------------------------------------------------------------

def delay_figures(line):
    """Range, steps, duty-cycle distortion and additive miss of the line, in ps.

    line: (CODES, 2) delays from the line input's rising edge to clk_e and
    from its falling edge to clk_o. The range is the smaller of the two
    halves' code 127 less code 0, and the steps cover both halves.
    """
    line = np.asarray(line, dtype=float)
    if line.shape != (CODES, 2) or not np.all(np.isfinite(line)):
        raise ValueError(f"line delays must be ({CODES}, 2) finite values")
    steps = np.diff(line, axis=0)
    span = 1e12 * float(np.min(line[-1] - line[0]))
    return {"range_ps": span,
            "max_step_ps": 1e12 * float(steps.max()),
            "min_step_ps": 1e12 * float(steps.min()),
            "step_typ_ps": span / (CODES - 1),
            "dcd_ps": 1e12 * float(np.max(np.abs(line[:, 1] - line[:, 0]))),
            "additive_error_ps": additive_error(line)}


def main():
    corner = spice.corner()
    folder = Path(corner["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    record = check_record(sweep(corner, folder / "strobe"), "strobe sweep")
    np.savetxt(folder / "dqs_delay_table.txt",
               np.column_stack([np.arange(CODES), 1e12 * record["line"]]), fmt="%.4f",
               header="code, line input to clk_e rising and to clk_o rising (ps)")
    np.savetxt(folder / "strobe_table.txt", record["table"],
               header="code, clk_e and clk_o from launch, from the pad crossing (s)")
    for name, value in delay_figures(record["line"]).items():
        print(f"{name} = {value:.4f}")
    print(f"edge_errors = {int(record['edges'].sum())}")
    print(f"bench_cpu_min = {spice.cpu_minutes():.2f}")
    print(*spice.count_lines(), sep="\n")
    return 0


# ------------------------------------------------------------------------------
# Pulse responses at the slicer input
# ------------------------------------------------------------------------------

PULSE_BITS = 104
PULSE_AT = {"victim": 8, "aggressor1": 40, "aggressor2": 72}
PULSE_SPAN = 30 * UI
PULSE_GRID = 5e-12
PULSE_STEP = 5e-12


def pad_load():
    """The DQ pad with its own load: ESD, ODT on, the reference's calibration
    shunt off, the route and the quad's inputs.

    The quad's clocks are held where the parked strobe path leaves them
    (clk_e low, clk_o high), so each half's input pair keeps the state it has
    in a lane with CK parked.
    """
    return """
xpad   pad din vdd 0                                        dq_pad
xodt   pad 0 vdd_odt 0                                      odt
xvref  vref_e vref_o 0 0 0 0 0 pad vdd 0                    vref_gen
cw_din din 0 20f
xquad  din vref_e vref_o 0 vdd
+      inj_p3 inj_p2 inj_p1 inj_p0 inj_n3 inj_n2 inj_n1 inj_n0
+      q_e q_o s3 s2 s1 s0 vdd 0                            slicer_quad
"""


def pulse_waves(time, pad, low_at=None):
    """Single-bit responses on the pulse grid, each from its launch, above the low level."""
    time, pad = np.asarray(time, dtype=float), np.asarray(pad, dtype=float)
    if len(time) < 2 or len(time) != len(pad) or np.any(np.diff(time) <= 0):
        raise ValueError("pad waveform has no usable time axis")
    grid = np.arange(0, PULSE_SPAN, PULSE_GRID)
    last = START + max(PULSE_AT.values()) * UI + grid[-1]
    if time[-1] < last:
        raise ValueError(f"pad waveform ends at {time[-1]:.4e} s, {last:.4e} s needed")
    low_at = START + (PULSE_AT["victim"] - 1) * UI if low_at is None else low_at
    low = float(waveform.interpolate(time, pad, low_at))
    responses = {name: waveform.interpolate(time, pad, START + position * UI + grid) - low
                 for name, position in PULSE_AT.items()}
    return grid, responses, low


def pulses(corner, folder, step=PULSE_STEP):
    """Single-bit responses at the pad over a low background, on the pad deck."""
    trains = {}
    for name, position in PULSE_AT.items():
        bits = np.zeros(PULSE_BITS, dtype=int)
        bits[position] = 1
        trains[name] = bits
    body = decks.far_end(corner, folder, trains["victim"], trains["aggressor1"], trains["aggressor2"])
    stop = START + PULSE_BITS * UI
    vectors = ["v(pad)"]
    data = folder / "pulse.txt"
    control = ["save " + " ".join(vectors), f"tran {picoseconds(step)} {stop:.4e}",
               f"wrdata {data} " + " ".join(vectors)]
    deck = (decks.preamble(corner, "pulse responses at the pad") + body + pad_load() + "\n"
            + spice.control(control, []) + "\n.end\n")
    spice.run(deck, folder, "pulse")
    wave = waveform.read_wrdata(data, vectors)
    return pulse_waves(wave["time"], wave["v(pad)"])


if __name__ == "__main__":
    sys.exit(main())

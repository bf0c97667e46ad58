# ------------------------------------------------------------------------------
# quad.py                  Quad block deck: thresholds and aperture
# ------------------------------------------------------------------------------

import os
import re
import time as clock_time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from readeq import decks, spice, waveform
from readeq.decks import UI

PERIOD = 2 * UI
# Each table is searched at six codes of each reference, spread to the DAC's
# ends as far as the pad reaches (see interpolated), and closer together
# where the table bends most. They were placed on tables searched at every
# code at typical and slow. Code 32 of each reference is held out and
# searched to check the curve, and the mission's also gives the aperture.
MISSION_CODES = (0, 12, 40, 48, 56, 63)
# training codes of the even half (on vref_hi) and the odd half (on vref_lo)
TRAINING_CODES = ((0, 10, 22, 38, 44, 48), (4, 12, 19, 44, 52, 63))
HOLDOUT = {"mission": 32, "training": (32, 32)}
INNER_CODES = (16, 48)
MIDSCALE = 32
# A table stopped by the pad's reach is searched at up to REACH_TRIES codes
# short of the stop, none further than halfway to it while more than
# REACH_GAP codes remain, so the curve's last span is short where it is steep.
REACH_TRIES = 2
REACH_GAP = 4
END_INVERSION = 5e-3
CODES = 64
SLICERS = 4

# Select codes of vref_gen: 00 main tap, 01 high tap, 10 low tap
SELECT = {"vref": (0, 0), "vref_hi": (0, 1), "vref_lo": (1, 0)}
MISSION = ("vref", "vref")
TRAINING = ("vref_hi", "vref_lo")

# Ladder taps of vref_gen, in units of 41
TAPS = {"vref": 29 / 41, "vref_hi": 36 / 41, "vref_lo": 22 / 41}


class BracketError(spice.SimulationError):
    """A search that could not bracket its threshold; slicer names the search's slicer."""

    def __init__(self, message, slicer=None):
        super().__init__(message)
        self.slicer = slicer


class BeyondReach(BracketError):
    """A threshold beyond the levels the pad can reach, on side "above" or "below"."""

    def __init__(self, message, slicer=None, side=None):
        super().__init__(message, slicer)
        self.side = side


# ------------------------------------------------------------------------------
# Block deck
# ------------------------------------------------------------------------------
# The lane's data path is taken from dq_lane itself, less the strobe path, so
# the quad keeps its DACs, references, deserialisers and wire loads. clk_gen
# is fed through two inverters sized as the delay line's output buffer.

STROBE_PATH = ("xrx", "xdly", "cw_strobe")
OUTPUTS = ("qe3", "qe2", "qe1", "qe0", "qo3", "qo2", "qo1", "qo0",
           "obs3", "obs2", "obs1", "obs0", "rclk200", "rclk100", "rclk200_o")
CLOCK_DELAY = 0.2e-9
CLOCK_EDGE = 40e-12


def statements_of(text):
    """SPICE statements of a text, continuation lines joined, comments dropped."""
    statements = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise ValueError("continuation line before any statement")
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line.strip())
    return statements


def lane_statements(text):
    """Ports and statements of dq_lane, continuation lines joined, comments dropped."""
    statements = statements_of(text)
    heads = [k for k, line in enumerate(statements) if line.lower().startswith(".subckt dq_lane")]
    ends = [k for k, line in enumerate(statements) if line.lower().startswith(".ends")]
    if len(heads) != 1 or not ends or ends[-1] < heads[0]:
        raise ValueError("no single dq_lane subcircuit in the lane text")
    ports = statements[heads[0]].split()[2:]
    return ports, statements[heads[0] + 1:ends[-1]]


def block_subcircuit(text, drop=STROBE_PATH, deser_ports=None):
    """dq_lane without the strobe path, as subcircuit quad_block, and its ports.

    With deser_ports, each deser instance becomes a deser_pins instance on
    the same input nets.
    """
    ports, body = lane_statements(text)
    if deser_ports is not None:
        body = [pins_instance(line, deser_ports) if line.split()[-1] == "deser" else line
                for line in body]
    names = [line.split()[0].lower() for line in body]
    missing = [name for name in drop if name not in names]
    if missing:
        raise ValueError(f"dq_lane has no element {', '.join(missing)}")
    kept = [line for line, name in zip(body, names) if name not in drop]
    used = {node for line in kept for node in line.split()[1:]}
    block_ports = [port for port in ports if port in used]
    if "strobe_d" not in used:
        raise ValueError("dq_lane has no strobe_d node left to drive")
    block_ports.append("strobe_d")
    lines = [".subckt quad_block " + " ".join(block_ports), *kept, ".ends quad_block", ""]
    return "\n".join(lines), block_ports


# ------------------------------------------------------------------------------
# Deserialiser pin load
# ------------------------------------------------------------------------------
# Behind its input gates the deserialiser holds more than half the devices of
# the block deck and loads neither the slicers nor their clocks, so the deck
# keeps only the kit transistors whose gates sit on a deser input, each of its
# own size with its channel tied to its rail, and the wire on those pins.

DESER_INPUTS = ("d", "s[1]", "s[0]", "clk", "clk_n")


def cell_statements(text):
    """Each subcircuit of a cell file as (ports, defaults, statements)."""
    cells, current = {}, None
    for line in statements_of(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = cells[words[1]] = (ports, defaults, [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current[2].append(words)
    return cells


def evaluate(expression, values):
    text = expression.strip("{}")
    if not re.fullmatch(r"[\w.+*/() -]+", text):
        raise ValueError(f"cannot evaluate {expression!r}")
    return float(eval(text, {"__builtins__": {}}, {k: float(v) for k, v in values.items()}))


def pin_loads(cells, name, nets, values, inputs, found):
    """Transistors of cell name, mapped onto nets, whose gate or channel is on one of the inputs."""
    ports, defaults, body = cells[name]
    for words in body:
        element = words[0].lower()
        if element.startswith("c"):
            node = nets.get(words[1], None)
            if node in inputs and words[2] in ("vss", "0"):
                found.append(("c", node, words[3]))
            continue
        if not element.startswith("x"):
            raise ValueError(f"{name}: unexpected element {words[0]}")
        terms = [word for word in words[1:] if "=" not in word]
        model, terms = terms[-1], terms[:-1]
        given = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        scope = {**defaults, **values}
        if model in cells:
            inner = dict(zip(cells[model][0], [nets.get(term) for term in terms]))
            passed = {key: evaluate(value, scope) for key, value in given.items()}
            pin_loads(cells, model, inner, passed, inputs, found)
        elif model.startswith("sky130_fd_pr__"):
            gate = nets.get(terms[1])
            size = (evaluate(given["w"], scope), evaluate(given["l"], scope))
            if gate in inputs:
                found.append((model, gate, *size))
                continue
            # a channel on an input, as the StrongARM's reference charge device
            for pin in dict.fromkeys(nets.get(term) for term in (terms[0], terms[2])):
                if pin in inputs:
                    found.append(("channel", model, pin, *size))
        else:
            raise ValueError(f"{name}: unknown model {model}")
    return found


def deser_pins(text):
    """Subcircuit deser_pins: the deserialiser's input gates and pin wires."""
    cells = cell_statements(text)
    ports = cells["deser"][0]
    nets = {port: port for port in ports}
    loads = pin_loads(cells, "deser", nets, {}, DESER_INPUTS, [])
    lines = [".subckt deser_pins " + " ".join([*DESER_INPUTS, "vdd", "vss"]), *pin_lines(loads),
             ".ends deser_pins", ""]
    return "\n".join(lines), ports


def pin_lines(loads):
    """SPICE lines of pin loads, equal gates on one pin as one multiplied device,
    each channel tied to its rail, and each channel on a pin kept on it."""
    counts = {}
    for load in loads:
        counts[load] = counts.get(load, 0) + 1
    lines = []
    for k, (load, count) in enumerate(counts.items()):
        many = f" m={count}" if count > 1 else ""
        if load[0] == "c":
            lines.append(f"cpin{k} {load[1]} vss {load[2]}{many}")
            continue
        if load[0] == "channel":
            # The gate goes to the rail that turns the channel on. A gate held
            # below that rail in the cell (the StrongARM's at vref) turns off
            # earlier in the clock's swing, so the load is a little heavier here.
            _, model, pin, width, length = load
            rail, on = ("vdd", "vss") if "pfet" in model else ("vss", "vdd")
            drain, gate, source = pin, on, pin
        else:
            model, gate, width, length = load
            rail = "vdd" if "pfet" in model else "vss"
            drain, source = rail, rail
        lines.append(f"xpin{k} {drain} {gate} {source} {rail} {model} w={width:g} l={length:g} "
                     f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} "
                     f"ps={2 * (width + 0.29):.4g} nf=1" + (f"{many} mult={count}" if count > 1 else ""))
    return lines


def pins_instance(line, deser_ports):
    words = line.split()
    nets = dict(zip(deser_ports, words[1:-1]))
    if len(words) != len(deser_ports) + 2:
        raise ValueError(f"deser instance {words[0]} has {len(words) - 2} nets")
    return " ".join([words[0], *(nets[port] for port in (*DESER_INPUTS, "vdd", "vss")), "deser_pins"])


def swept_code_sources():
    """Every DAC's code bits from the level of node code, which a DC sweep steps
    through k + 0.5 for code k."""
    lines = [f"b{node} {node} 0 V = {{vdd}} * (floor(v(code) / {2 ** bit}) - 2 * floor(v(code) / {2 ** (bit + 1)}))"
             for slicer in range(SLICERS) for bit in reversed(range(6)) for node in [f"c{slicer}_{bit}"]]
    return "\n".join([*lines, "vcode code 0 DC 32.5", ""])


def quad_deck(corner, level, deser="pins", codes="fixed"):
    lane_text = (spice.ROOT / "spice" / "dq_lane.spice").read_text()
    pins, deser_ports = "", None
    if deser == "pins":
        pins, deser_ports = deser_pins((spice.ROOT / "spice" / "deser.spice").read_text())
    elif deser != "full":
        raise ValueError(f"deser must be 'pins' or 'full', not {deser!r}")
    subcircuit, ports = block_subcircuit(lane_text, deser_ports=deser_ports)
    subcircuit = pins + subcircuit
    if codes == "fixed":
        codes_text, _ = decks.slicer_code_sources()
    elif codes == "swept":
        codes_text = swept_code_sources()
    else:
        raise ValueError(f"codes must be 'fixed' or 'swept', not {codes!r}")
    connections = {port: port for port in ports}
    connections.update({"vss": "0", "odt_en_n": "vdd"})
    unknown = [port for port in ports if port not in connections]
    if unknown:
        raise ValueError(f"quad_block port {', '.join(unknown)} left open")
    instance = ["xlane"] + [connections[port] for port in ports] + ["quad_block"]
    wrapped = [" ".join(instance[k:k + 10]) for k in range(0, len(instance), 10)]
    selects = "".join(f"vsel_{half}{bit} sel_{half}{bit} 0 DC 0\n" for half in "eo" for bit in (1, 0))
    high = PERIOD / 2 - CLOCK_EDGE
    lines = [
        "* quad block deck",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        "",
        subcircuit,
        "* bench clock buffer, sized as the delay line's output stage",
        ".subckt quad_driver a y vdd vss wn=1 wp=3.5",
        "xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} "
        "pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1",
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} "
        "pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1",
        ".ends quad_driver",
        "",
        "vdd_ip   vdd     0 {vdd}",
        "vdd_term vdd_odt 0 {vdd}",
        "",
        f"vclock clock 0 PULSE(0 {{vdd}} {CLOCK_DELAY:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
        f"{high:.4e} {PERIOD:.4e})",
        "xdrive1 clock  clock_b  vdd 0 quad_driver wn=1 wp=3.5",
        "xdrive2 clock_b strobe_d vdd 0 quad_driver wn=2 wp=7",
        "",
        f"vdin pad_src 0 PWL(0 {level:.6f} 1e-6 {level:.6f})",
        f"rdin pad_src pad {decks.SOURCE_OHM}",
        "vcal_en cal_en 0 DC 0",
        selects + codes_text,
        "\n+ ".join(wrapped),
        *(f"cload_{node} {node} 0 5f" for node in OUTPUTS if node in ports),
        ".end",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Session on the block deck
# ------------------------------------------------------------------------------

SLICER_NODES = ("v(xlane.s0)", "v(xlane.s1)", "v(xlane.s2)", "v(xlane.s3)")
CLOCK_NODES = ("v(xlane.clk_e)", "v(xlane.clk_o)")
REFERENCE_NODES = ("v(xlane.vref_e)", "v(xlane.vref_o)")
VECTORS = ("v(pad)", *CLOCK_NODES, *REFERENCE_NODES, *SLICER_NODES)
STEP = "5p"
# The session's own .tran card runs to this bound, and every transient stops
# on a breakpoint well before it, so the card sets only the time step.
LONGEST = 2e-6


def pwl_alter(pad):
    corners = " ".join(f"{at:.6e} {level:.6f}" for at, level in pad)
    return f"alter @vdin[pwl] = [ {corners} ]"


class Bench:
    """One pipe-mode session on the block deck; sources are altered between transients."""

    def __init__(self, corner, folder, name, level, deser="pins"):
        self.vdd = corner["vdd"]
        self.folder = folder
        self.name = name
        self.runs = 0
        self.parts = 0
        self.finished = 0
        self.current = 0
        self.began = clock_time.monotonic()
        self.session = spice.Session(quad_deck(corner, level, deser), folder, name,
                                     f"{STEP} {LONGEST:.4e}")
        self.session.command("save " + " ".join(VECTORS))
        self.cpu = float("nan")
        self.measured_edges = None
        self.dc = {}
        self.aim_error = {}
        self.pad_lag = None

    def edges(self, count):
        """Edges to place slots on, as the last run or a short clock run found them.

        The clock's delay through clk_gen differs by corner by more than a
        slot can absorb, so the first slots are never placed on nominal edges.
        """
        if self.measured_edges is None:
            self.finished += self.current
            self.current = 0
            self.runs += 1
            self.session.command("delete all", f"stop when time > {CLOCK_DELAY + 2.5 * PERIOD:.6e}")
            wave = self.data("run")
            found = []
            for half, clock in enumerate(CLOCK_NODES):
                rises = waveform.crossings(wave["time"], wave[clock], self.vdd / 2, "rising")
                rises = rises[rises > SEEN_BEFORE][SKIPPED[half]:]
                if len(rises) == 0:
                    raise spice.SimulationError(f"{self.name}: no edge of {clock} in the clock run")
                found.append(rises[:1])
            self.measured_edges = tuple(found)
        even, odd = self.measured_edges
        steps = PERIOD * np.arange(count)
        return even[0] + steps, odd[0] + steps

    def references(self, select):
        """Each half's reference to aim at: its DC level once known, else the ladder tap."""
        if select in self.dc:
            return self.dc[select]
        return tuple(TAPS[reference] * self.vdd for reference in select)

    def learn(self, wave, select, aimed, seen):
        """Keep the DC references and the pad's miss of its aim."""
        self.dc[select] = tuple(float(wave[node][0]) for node in REFERENCE_NODES)
        error = list(self.aim_error.get(select, (0.0, 0.0)))
        for half in (0, 1):
            if seen[half] is not None:
                error[half] = float(np.mean(seen[half] - (aimed[half] - self.dc[select][half])))
        self.aim_error[select] = tuple(error)
        return self.dc[select]

    def start(self, codes, select, pad, pause, stop):
        """Start a transient at fixed codes and selects and run it to pause."""
        self.runs += 1
        self.parts = 0
        self.finished += self.current
        self.current = 0
        alters = decks.slicer_code_alters(codes, self.vdd)
        for half, reference in zip("eo", select):
            for bit, level in zip((1, 0), SELECT[reference]):
                alters.append(f"alter vsel_{half}{bit} dc={level * self.vdd}")
        self.session.command("delete all", *alters, pwl_alter(pad),
                             f"stop when time > {min(pause, stop):.6e}")
        return self.data("run")

    def resume(self, pad, pause):
        """Run the paused transient on to pause, the pad following its new corners."""
        self.session.command("delete all", pwl_alter(pad), f"stop when time > {pause:.6e}")
        return self.data("resume")

    def data(self, command):
        self.parts += 1
        data = self.folder / f"{self.name}_{self.runs}_{self.parts}.txt"
        self.session.command(command, f"wrdata {data} " + " ".join(VECTORS))
        wave = waveform.read_wrdata(data, VECTORS)
        if not os.environ.get("READEQ_KEEP"):
            data.unlink()
        self.current = len(wave["time"])
        return wave

    def close(self):
        if self.session.process.poll() is None:
            self.cpu = spice.cpu_seconds(self.session.process.pid)
        self.session.close()
        wall = clock_time.monotonic() - self.began
        print(f"quad {self.name}: {self.runs} transients, {self.finished + self.current} points, "
              f"ngspice {self.cpu:.1f} CPU s, {wall:.1f} s wall", flush=True)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


# ------------------------------------------------------------------------------
# Slots: one pad level for each sampling edge
# ------------------------------------------------------------------------------
# Slots follow the edges of both halves in time order. The level for a slot
# is set MOVE after the edge before it, which leaves the pad about eight of its
# 45 ps time constants to settle and keeps the move clear of a slicer that is
# still resolving a small input.

MOVE = 0.4 * UI
RAMP = 25e-12
SEEN_BEFORE = 20e-12
NOMINAL_EDGE = 0.21e-9


# The odd slicers start the run in their evaluation phase, so their first reset
# coincides with the first even edge and kicks the pad unlike any later reset.
# That edge measured the even slicers about 1 mV low, and it is not used.
SKIPPED = (1, 0)


def nominal_edges(cycles):
    """Slot edges of clk_e and clk_o expected from the bench clock, for the first run."""
    first = CLOCK_DELAY + CLOCK_EDGE / 2 + NOMINAL_EDGE
    steps = PERIOD * np.arange(cycles)
    return first + PERIOD * SKIPPED[0] + steps, first + PERIOD / 2 + PERIOD * SKIPPED[1] + steps


def slot_corners(edges, slots):
    """PWL corners for slots in time order, each (before, after, step time or None).

    Each slot's level is set MOVE after the edge before it, and a slot with
    a step moves from before to after at its step time.
    """
    corners = [(0.0, float(slots[0][0]))]
    for k, (edge, (before, after, step)) in enumerate(zip(edges, slots)):
        if k > 0:
            move = edges[k - 1] + MOVE
            if move <= corners[-1][0] or move + RAMP >= edge:
                raise ValueError("slot edges closer than the level move")
            corners += [(move, corners[-1][1]), (move + RAMP, float(before))]
        if step is not None:
            if step <= corners[-1][0] or step + APERTURE_RAMP >= edge + MOVE:
                raise ValueError("aperture step outside its slot")
            corners += [(step, float(before)), (step + APERTURE_RAMP, float(after))]
    return corners


def edge_decisions(time, clock, output, vdd, edges):
    """A slicer's decision at each rising clock edge, read mid-reset as sampled_decisions does.

    The SR latch holds the decision from shortly after the edge until the
    next evaluation, so the middle of the reset phase is clear of both.
    """
    falls = waveform.crossings(time, clock, vdd / 2, "falling")
    reads = []
    for edge in edges:
        later = falls[falls > edge]
        if len(later) == 0 or later[0] + UI / 2 > time[-1]:
            raise spice.SimulationError(f"no reset phase after the edge at {edge:.4e} s")
        reads.append(later[0] + UI / 2)
    return waveform.interpolate(time, output, np.array(reads)) > vdd / 2


def slot_results(wave, vdd, count, halves=(0, 1), first=0):
    """Edges of both halves, and levels seen about the reference and decisions of the
    slicers in the given halves (None elsewhere).

    Levels are read SEEN_BEFORE each edge, where the pad has settled and the
    kickback of that edge has not begun.
    """
    time = wave["time"]
    edges, seen, ones = [], [None, None], [None] * SLICERS
    for half, (clock, reference) in enumerate(zip(CLOCK_NODES, REFERENCE_NODES)):
        rises = waveform.crossings(time, wave[clock], vdd / 2, "rising")
        start = SKIPPED[half] + first
        edges.append(rises[rises > SEEN_BEFORE][start:start + count])
        if half not in halves:
            continue
        if len(edges[half]) < count:
            raise spice.SimulationError(f"{len(edges[half])} edges of {clock}, {count} slots")
        at = edges[half] - SEEN_BEFORE
        seen[half] = (waveform.interpolate(time, wave["v(pad)"], at)
                      - waveform.interpolate(time, wave[reference], at))
        for k in (2 * half, 2 * half + 1):
            ones[k] = edge_decisions(time, wave[clock], wave[SLICER_NODES[k]], vdd, edges[half])
    return edges, seen, ones


# ------------------------------------------------------------------------------
# Threshold search: brackets narrowed by many levels a run
# ------------------------------------------------------------------------------

RESOLUTION = 1e-3
INVERSION = RESOLUTION
# A search with no reach of its own (the aperture's) stops at LIMIT units of
# 1 mV, and one with a reach widens WIDENINGS times and then goes to its ends.
LIMIT = 0.4
WIDENINGS = 3
MOST_SLOTS = 8
AIM_STEP = 0.8e-3
FIRST_STEP = 3e-3
PASSES = 10
LSB = 8e-3
SPAN_FIRST = 16e-3
SPAN_ONE = 12e-3
SPAN_TWO = 8e-3
SPAN_GROWTH = 1e-3


class Search:
    """The bracket of one slicer's threshold, from every level it has decided."""

    def __init__(self, name, guess, span, resolution=RESOLUTION, unit=1e-3, unit_name="mV",
                 inversion=INVERSION, slicer=None, reach=None):
        self.name = name
        self.slicer = slicer
        self.inversion = inversion
        self.reach = None if reach is None else (float(reach[0]), float(reach[1]))
        if self.reach is not None and not self.reach[0] < self.reach[1]:
            raise ValueError(f"{name}: reach {reach} is empty")
        self.guess = float(guess) if self.reach is None else float(np.clip(guess, *self.reach))
        self.span = float(span)
        # ends of the reach that a planned level has gone to
        self.ends = set()
        self.resolution = resolution
        # steps, limits and messages scale with the unit (1 mV, or 1 ps for times)
        self.unit = unit
        self.unit_name = unit_name
        self.levels = []
        self.ones = []
        self.widenings = 0

    def add(self, levels, ones):
        self.levels += [float(level) for level in levels]
        self.ones += [bool(one) for one in ones]

    def bracket(self):
        """Highest level decided 0 and lowest decided 1, or -inf and inf where none.

        A 0 above a 1 by up to INVERSION is taken as the slicer's own
        resolution and the bracket spans both; more raises. At the slow
        corner a settled slicer decided 0 at 119.22 mV and 1 at 118.64 mV.
        """
        low, high = self.sides()
        if low > high:
            if low - high > self.inversion / 1e-3 * self.unit:
                raise BracketError(f"{self.name}: decided 0 at {low / self.unit:.2f} {self.unit_name} "
                                   f"and 1 at {high / self.unit:.2f} {self.unit_name}", self.slicer)
            low, high = high, low
        return low, high

    def sides(self):
        levels = np.array(self.levels)
        ones = np.array(self.ones, dtype=bool)
        low = levels[~ones].max() if (~ones).any() else -np.inf
        high = levels[ones].min() if ones.any() else np.inf
        return low, high

    def crossed(self):
        """Whether a 0 lies above a 1. No later level can narrow such a bracket, so the
        crossing stands as the slicer's own resolution."""
        low, high = self.sides()
        return bool(low > high)

    def done(self):
        low, high = self.bracket()
        return high - low <= self.resolution or self.crossed()

    def needed(self):
        """Levels a run needs to finish this bracket, or to find its other side.

        Levels are spaced at AIM_STEP rather than RESOLUTION, because the pad
        lands a few tenths of a millivolt off its aim.
        """
        scale = self.resolution / RESOLUTION
        if not self.levels:
            return int(np.clip(np.ceil(self.span / (FIRST_STEP * scale)) + 1, 3, MOST_SLOTS))
        low, high = self.bracket()
        if not np.isfinite(high - low):
            return MOST_SLOTS // 2
        return int(np.clip(np.ceil((high - low) / (AIM_STEP * scale)) - 1, 0, MOST_SLOTS))

    def plan(self, count):
        """count levels for the next run."""
        if count < 1:
            return np.empty(0)
        if not self.levels:
            levels = self.guess + self.span * (np.linspace(-0.5, 0.5, count) if count > 1 else np.zeros(1))
        else:
            low, high = self.bracket()
            if np.isfinite(low) and np.isfinite(high):
                levels = low + (high - low) * np.arange(1, count + 1) / (count + 1)
            else:
                levels = self.widened(count, low, high)
        if self.reach is None:
            if np.any(np.abs(levels) > LIMIT / 1e-3 * self.unit):
                raise BracketError(f"{self.name}: search left +-{LIMIT / 1e-3:.0f} {self.unit_name}",
                                   self.slicer)
            return levels
        bottom, top = self.reach
        if np.any(levels <= bottom):
            self.ends.add("below")
        if np.any(levels >= top):
            self.ends.add("above")
        return np.unique(np.clip(levels, bottom, top))

    def widened(self, count, low, high):
        """Levels past the one side found so far: twice as far each time, then out to the reach.

        A side whose end of the reach was already planned and still decided
        the same way holds the threshold beyond the reach.
        """
        side = "above" if np.isfinite(low) else "below"
        known = low if side == "above" else high
        if side in self.ends:
            end = self.reach[1] if side == "above" else self.reach[0]
            raise BeyondReach(f"{self.name}: {side} the search's reach of {end / self.unit:+.1f} "
                              f"{self.unit_name}", self.slicer, side)
        self.widenings += 1
        if self.widenings > WIDENINGS and self.reach is None:
            raise BracketError(f"{self.name}: no bracket after {WIDENINGS} widenings "
                               f"(tried {min(self.levels) / self.unit:.1f} to "
                               f"{max(self.levels) / self.unit:.1f} {self.unit_name})", self.slicer)
        direction = 1.0 if side == "above" else -1.0
        distance = self.span * 2 ** self.widenings
        if self.widenings > WIDENINGS:
            end = self.reach[1] if side == "above" else self.reach[0]
            distance = abs(end - known)
        return known + direction * distance * np.arange(1, count + 1) / count

    def threshold(self):
        low, high = self.bracket()
        if not (high - low <= self.resolution or self.crossed()):
            raise BracketError(f"{self.name}: bracket {low / self.unit:.2f} to {high / self.unit:.2f} "
                               f"{self.unit_name} is wider than {self.resolution / self.unit:g} "
                               f"{self.unit_name}", self.slicer)
        return 0.5 * (low + high)


def shared(first, second):
    """Whether two brackets of a half overlap or touch, so one set of levels serves both."""
    if not first.levels or not second.levels:
        return abs(first.guess - second.guess) <= 0.5 * min(first.span, second.span)
    low_a, high_a = first.bracket()
    low_b, high_b = second.bracket()
    if not np.all(np.isfinite([low_a, high_a, low_b, high_b])):
        return False
    return max(low_a, low_b) <= min(high_a, high_b)


def half_levels(searches):
    """Levels for one half's slots; every slot is decided by both slicers of the half."""
    active = [search for search in searches if not search.done()]
    if not active:
        return np.empty(0)
    if len(active) == 2 and shared(*active):
        low = min(search.bracket()[0] if search.levels else search.guess - search.span / 2
                  for search in active)
        high = max(search.bracket()[1] if search.levels else search.guess + search.span / 2
                   for search in active)
        # one search over both brackets
        first = active[0]
        union = Search(first.name, 0.5 * (low + high), high - low, first.resolution, first.unit,
                       first.unit_name, slicer=first.slicer, reach=first.reach)
        if all(search.levels for search in active):
            union.add([low, high], [False, True])
        count = max(search.needed() for search in active)
        levels = union.plan(count)
        # one level on the end that two touching brackets share narrows neither
        ends = [end for search in active if search.levels for end in search.bracket()]
        if count == 1 and any(level == end for level in levels for end in ends):
            levels = union.plan(2)
        for search in active:
            search.ends |= union.ends
        return np.sort(levels)
    counts = [search.needed() for search in active]
    if sum(counts) > MOST_SLOTS:
        counts = [MOST_SLOTS // len(active)] * len(active)
    return np.sort(np.concatenate([search.plan(count) for search, count in zip(active, counts)]))


def fill(levels, searches, count):
    """Pad a half's levels to count slots with its slicers' present estimates."""
    spare = [0.5 * sum(search.bracket()) if search.levels and np.isfinite(sum(search.bracket()))
             else search.guess for search in searches]
    extra = [spare[k % len(spare)] for k in range(count - len(levels))]
    return np.concatenate([levels, extra]) if extra else np.asarray(levels, dtype=float)


def search_thresholds(trial, guesses, spans, halves=(0, 1), label="quad", inversion=INVERSION, reaches=None,
                      lost=None):
    """Thresholds of the slicers of the given halves, NaN for the others.

    trial(even_levels, odd_levels) runs one slot a level in each half and
    returns the levels seen by each half and the four slicers' decisions
    (None for a half left out). inversion is one value or one for each slicer,
    and reaches None or the reach of each slicer's search. With lost given,
    a half whose search fails (a BracketError, such as BeyondReach) is left
    NaN with its error appended to lost, and the other half goes on.
    """
    inversions = np.broadcast_to(np.asarray(inversion, dtype=float), (SLICERS,))
    reaches = [None] * SLICERS if reaches is None else reaches
    searches = [Search(f"{label} slicer {k}", guesses[k], spans[k], inversion=inversions[k], slicer=k,
                       reach=reaches[k])
                for k in range(SLICERS)]
    pairs = [searches[:2], searches[2:]]
    halves = list(halves)
    for _ in range(PASSES):
        plans = [np.empty(0), np.empty(0)]
        for half in list(halves):
            try:
                plans[half] = half_levels(pairs[half])
            except BracketError as error:
                if lost is None:
                    raise
                lost.append(error)
                halves.remove(half)
        count = max(len(plan) for plan in plans)
        if count == 0:
            break
        wanted = [fill(plans[half], pairs[half], count) if half in halves else None for half in (0, 1)]
        seen, ones = trial(*wanted)
        for k, search in enumerate(searches):
            if k // 2 in halves:
                if len(ones[k]) != count or len(seen[k // 2]) != count:
                    raise spice.SimulationError(f"{label}: {count} slots, {len(ones[k])} decisions")
                search.add(seen[k // 2], ones[k])
    found = [np.nan] * SLICERS
    for half in halves:
        try:
            found[2 * half:2 * half + 2] = [search.threshold() for search in pairs[half]]
        except BracketError as error:
            if lost is None:
                raise
            lost.append(error)
    return found


# ------------------------------------------------------------------------------
# Transient with pauses
# ------------------------------------------------------------------------------
# Decisions count only after WARM cycles from the operating point that each
# transient starts from, and the transient is paused after each group of
# slots rather than restarted, so the DACs stay settled while the next levels
# are chosen. The DAC's mirror gates no longer move with the clock or the
# code, and its charge settles within 0.37 mV from the fourth decision after
# a full-scale code step (dac bench at typical), so eight cycles are enough:
# against 24 they moved every searched threshold by at most 0.66 mV at
# typical and 0.72 mV at slow, but for 2.0 mV at the odd training half's
# code 7, the last that the pad reaches (design note 84).

WARM = 8
# The settling cycles from COARSE_FROM on hold a coarse search that places
# the first levels. A warm-up too short for COARSE_LEAST slots skips it.
COARSE_FROM = WARM // 3
COARSE_LEAST = 3
# Its levels cost no cycles of their own, so they spread over three times the
# guess's span, which saves a widening of the settled search.
COARSE_WIDTH = 3
RUN_CYCLES = 120
GAP = 1
DRIFT = 1.5e-3


class Transient:
    """One clocked transient at fixed codes, paused after each group of slots."""

    def __init__(self, bench, slicer_codes, select):
        self.bench = bench
        self.codes = list(slicer_codes)
        self.select = select
        self.slots = [[], []]
        self.edges = bench.edges(RUN_CYCLES)
        self.started = False

    def add(self, specs, halves, gap=GAP, settle=False, at=0):
        """Slots in each half from the next free cycle: specs[half] is a list of
        (before, after, step target or None) about the half's reference.

        Idle cycles hold the last level, or with settle take the new first
        level from the second idle cycle on, for a move between references.
        Returns the first cycle, the levels seen and the decisions.
        """
        bench = self.bench
        count = len(specs[0])
        if len(specs[1]) != count or count == 0:
            raise ValueError("both halves need the same number of slots")
        references = bench.references(self.select)
        error = bench.aim_error.get(self.select, (0.0, 0.0))
        lag = PAD_LAG if bench.pad_lag is None else bench.pad_lag
        used = len(self.slots[0])
        first = max(used + (gap if used else 0), at)
        if first + count > RUN_CYCLES:
            raise BracketError(f"{bench.name}: search needs more than {RUN_CYCLES} cycles")
        for half in (0, 1):
            base = references[half] - error[half]
            new = [(base + before, base + after, None if target is None else target - lag)
                   for before, after, target in specs[half]]
            for cycle in range(used, first):
                if self.slots[half] and not (settle and cycle > used):
                    level = self.slots[half][-1][1]
                else:
                    level = new[0][0]
                self.slots[half].append((level, level, None))
            self.slots[half] += new
        total = len(self.slots[0])
        times = np.concatenate([self.edges[0][:total], self.edges[1][:total]])
        order = np.argsort(times, kind="stable")
        slots = self.slots[0] + self.slots[1]
        timed = [(before, after, None if step is None else times[k] + step - APERTURE_RAMP / 2)
                 for k, (before, after, step) in enumerate(slots)]
        pad = slot_corners(times[order], [timed[k] for k in order])
        pause = max(float(self.edges[half][total - 1]) for half in halves) + PERIOD / 2 + UI / 2 + 50e-12
        if self.started:
            wave = bench.resume(pad, pause)
        else:
            wave = bench.start(self.codes, self.select, pad, pause, self.edges[0][RUN_CYCLES - 1])
            self.started = True
        self.wave = wave
        found, seen, ones = slot_results(wave, bench.vdd, count, halves, first)
        # the first slot edges of later transients, as this one's edges place them
        bench.measured_edges = tuple(np.array([found[half][0] - PERIOD * first]) for half in (0, 1))
        aimed = [np.array([slot[0] for slot in self.slots[half][first:first + count]]) for half in (0, 1)]
        if all(target is None for half in halves for _, _, target in specs[half]):
            bench.learn(wave, self.select, aimed, seen)
        return first, found, seen, ones


def spread(searches, count):
    """count levels across the guesses of a pair, ends included, inside the pair's reach."""
    low = min(search.guess - search.span / 2 for search in searches)
    high = max(search.guess + search.span / 2 for search in searches)
    reaches = [search.reach for search in searches if search.reach is not None]
    if reaches:
        bottom, top = max(reach[0] for reach in reaches), min(reach[1] for reach in reaches)
        low, high = np.clip(low, bottom, top), np.clip(high, bottom, top)
    return np.linspace(low, high, count)


def fine_guess(search):
    """Guess and span for the settled search from a bracket found while the DACs settled."""
    low, high = search.bracket()
    if np.isfinite(low) and np.isfinite(high):
        return 0.5 * (low + high), high - low + 2 * DRIFT
    if np.isfinite(low):
        return low + search.span / 2, search.span + 2 * DRIFT
    return high - search.span / 2, search.span + 2 * DRIFT


def measure(bench, slicer_codes, select, guesses, spans, halves=(0, 1), inversion=INVERSION, lost=None,
            reach=None):
    """Thresholds at these codes on the block deck, each bracketed to RESOLUTION, NaN for
    the slicers of a half left out; and the transient, still paused.

    While the DACs settle, a coarse search places the first levels. With
    both halves on one reference they share each group of slots. On the
    training references, which sit over 600 mV apart, the pad settles across
    the move too slowly for the next edge, so the halves take turns and the
    pad moves between them only twice.

    reach holds the lowest and highest pad level (V) that the searches may
    ask for. With lost given, a half whose search fails, its threshold
    beyond that reach among other causes, is left NaN with its BracketError
    appended to lost, and the other half is still searched in the same
    transient.
    """
    label = f"{bench.name} codes {'/'.join(map(str, slicer_codes))}"
    transient = Transient(bench, slicer_codes, select)
    together = select[0] == select[1]
    groups = [tuple(halves)] if together else [(half,) for half in halves]
    reaches = None
    if reach is not None:
        references = bench.references(select)
        reaches = [(reach[0] - references[k // 2], reach[1] - references[k // 2]) for k in range(SLICERS)]
    # The thresholds still drift here, so a coarse bracket that crosses only widens the settled
    # search's first span. At mission code 3 and typical one crossed by 3.2 mV.
    coarse = [Search(f"{label} slicer {k} settling", guesses[k], COARSE_WIDTH * spans[k], inversion=np.inf,
                     slicer=k, reach=None if reaches is None else reaches[k])
              for k in range(SLICERS)]
    cycles = WARM - COARSE_FROM
    each = cycles if together else (cycles - 2) // max(1, len(groups))
    state = {"switch": False, "at": COARSE_FROM}

    def group_specs(group, levels):
        specs = [None, None]
        for half in group:
            specs[half] = [(level, level, None) for level in levels[half]]
        for half in (0, 1):
            if specs[half] is None:
                other = group[0]
                shift = bench.references(select)[other] - bench.references(select)[half]
                specs[half] = [(before + shift, after + shift, None) for before, after, _ in specs[other]]
        return specs

    def run(group, levels):
        first, _, seen, ones = transient.add(group_specs(group, levels), group, settle=state["switch"],
                                             gap=2 if state["switch"] else GAP, at=state["at"])
        state["switch"] = False
        state["at"] = 0
        return seen, ones

    # the settled search takes the halves in the coarse search's reverse order, so the pad moves twice
    order = groups
    fine = list(zip(guesses, spans))
    if each >= COARSE_LEAST:
        for index, group in enumerate(groups):
            if index:
                state["switch"] = True
            levels = {half: spread(coarse[2 * half:2 * half + 2], each) for half in group}
            seen, ones = run(group, levels)
            for half in group:
                for k in (2 * half, 2 * half + 1):
                    coarse[k].add(seen[half], ones[k])
        order = groups[::-1]
        fine = [fine_guess(search) for search in coarse]

    found = [np.nan] * SLICERS
    for index, group in enumerate(order):
        if index:
            state["switch"] = True
        state["at"] = max(state["at"], WARM)

        def trial(even, odd, group=group):
            levels = {0: even, 1: odd}
            return run(tuple(half for half in group if levels[half] is not None), levels)

        result = search_thresholds(trial, [guess for guess, _ in fine], [span for _, span in fine],
                                   group, label, inversion, reaches, lost)
        for k in range(SLICERS):
            if k // 2 in group:
                found[k] = result[k]
    return found, transient


# ------------------------------------------------------------------------------
# Aperture: a step across each slicer's threshold, moved in time
# ------------------------------------------------------------------------------
# The even half sees a rising step and the odd half a falling one, so the pad
# only moves by the step between slots. The instant is taken where the pad
# itself crossed the slicer's threshold, because the pad follows the source
# through its own RC.

APERTURE_STEP = 20e-3
APERTURE_RESOLUTION = 4e-12
# Decisions may cross in time by the resolution itself, in the units Search
# takes (mV for thresholds, ps here). A slicer with little overdrive at code
# 15 and slow crossed by 2.9 ps.
APERTURE_INVERSION = 4e-3
APERTURE_GUESS = 20e-12
APERTURE_SPAN = 120e-12
APERTURE_RAMP = 20e-12
# A step must lie inside its slot, which the next slot's level move closes
# MOVE after the edge. An aperture search planned no later than this, after
# one at code 15 and slow widened from 56 to 270 ps, past its slot, when
# the slicer's instant was 57 ps.
APERTURE_REACH = (-MOVE, MOVE - APERTURE_RAMP)
PAD_LAG = 40e-12
LAG_CLEAR = 50e-12
PS = 1e-12


def pair_threshold(thresholds, half):
    return 0.5 * (thresholds[2 * half] + thresholds[2 * half + 1])


def aperture_search(transient, thresholds):
    """Seconds from each half's clock crossing to the instant its slicers sample,
    found on a transient whose DACs have settled at these thresholds."""
    bench = transient.bench
    codes = transient.codes
    searches = [Search(f"{bench.name} aperture slicer {k}", APERTURE_GUESS, APERTURE_SPAN,
                       APERTURE_RESOLUTION, PS, "ps", inversion=APERTURE_INVERSION, reach=APERTURE_REACH)
                for k in range(SLICERS)]
    sign = (1.0, -1.0)
    for _ in range(PASSES):
        plans, owners = [], []
        for half in (0, 1):
            pair = searches[2 * half:2 * half + 2]
            if codes[2 * half] == codes[2 * half + 1]:
                times = half_levels(pair)
                plans.append(list(times))
                owners.append([None] * len(times))
            else:
                # one slicer a slot, the other far from its own threshold
                slots = [(time, 2 * half + k) for k in (0, 1) if not pair[k].done()
                         for time in pair[k].plan(pair[k].needed())]
                plans.append([time for time, _ in slots])
                owners.append([owner for _, owner in slots])
        count = max(len(plan) for plan in plans)
        if count == 0:
            break
        specs = []
        for half in (0, 1):
            plans[half] += [APERTURE_GUESS] * (count - len(plans[half]))
            owners[half] += [None] * (count - len(owners[half]))
            centres = [pair_threshold(thresholds, half) if who is None else thresholds[who]
                       for who in owners[half]]
            specs.append([(centre - sign[half] * APERTURE_STEP, centre + sign[half] * APERTURE_STEP, target)
                          for centre, target in zip(centres, plans[half])])
        lag = PAD_LAG if bench.pad_lag is None else bench.pad_lag
        first, found, _, ones = transient.add(specs, (0, 1))
        wave = transient.wave
        time = wave["time"]

        # the pad's lag behind the source, timed on slots clear of the edges' kickback
        lags = []
        for half in (0, 1):
            difference = wave["v(pad)"] - wave[REFERENCE_NODES[half]]
            direction = "rising" if half == 0 else "falling"
            for slot in range(count):
                if abs(plans[half][slot]) < LAG_CLEAR:
                    continue
                middle = transient.edges[half][first + slot] + plans[half][slot] - lag
                crossings = waveform.crossings(time, difference, specs[half][slot][0] + sign[half]
                                               * APERTURE_STEP, direction)
                if len(crossings):
                    lags.append(crossings[np.argmin(np.abs(crossings - middle))] - middle)
        if lags:
            bench.pad_lag = float(np.median(lags))
        if bench.pad_lag is None:
            raise spice.SimulationError(f"{bench.name}: no slot clear of the edges to time the pad")

        for half in (0, 1):
            for k in (2 * half, 2 * half + 1):
                moments, missed = [], []
                for slot in range(count):
                    if owners[half][slot] not in (None, k):
                        continue
                    middle = transient.edges[half][first + slot] + plans[half][slot] - lag
                    # where the pad itself crossed, as the source's edge places it without kickback
                    moments.append(middle + bench.pad_lag - found[half][slot])
                    # a step seen by the slicer came before its sample
                    seen = ones[k][slot] if half == 0 else not ones[k][slot]
                    missed.append(not seen)
                searches[k].add(moments, missed)
    instants = np.array([search.threshold() for search in searches])
    for k, value in enumerate(instants):
        print(f"quad {bench.name}: slicer {k} samples {value / PS:.1f} ps after its clock", flush=True)
    print(f"quad {bench.name}: pad crosses {bench.pad_lag / PS:.1f} ps after the source's mid-edge", flush=True)
    return np.array([instants[:2].mean(), instants[2:].mean()])


# ------------------------------------------------------------------------------
# DAC currents and pad reach at DC
# ------------------------------------------------------------------------------
# Each DAC is read while its own half is in reset, so its outputs sit at the
# integrating nodes' reset level as they do between decisions. One DC sweep of
# the code runs with the bench clock held low, for the even half, and one
# with it held high, for the odd half. The current out of each integrating
# node is read in the DAC's feed device, which carries it in reset.

OUTPUT_CURRENT = "@m.xlane.xdac{slicer}.xfeed{side}.msky130_fd_pr__nfet_01v8[id]"
CODE_SWEEP = f"dc vcode 0.5 {CODES - 0.5} 1"


def reset_half(clocks, vdd):
    """The half whose clock stays low over a sweep; the other's must stay high."""
    low = [bool(np.all(np.asarray(level) < vdd / 2)) for level in clocks]
    high = [bool(np.all(np.asarray(level) > vdd / 2)) for level in clocks]
    if sorted(zip(low, high)) != [(False, True), (True, False)]:
        raise spice.SimulationError("the sweep does not hold exactly one half in reset")
    return low.index(True)


def check_currents(currents):
    """Raise unless each DAC's current is finite and rises with the code."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (SLICERS, CODES) or not np.all(np.isfinite(currents)):
        raise spice.SimulationError(f"DAC currents must be finite at every code of {SLICERS} DACs")
    for slicer in range(SLICERS):
        steps = np.diff(currents[slicer])
        if np.any(steps <= 0):
            code = int(np.flatnonzero(steps <= 0)[0])
            raise spice.SimulationError(f"DAC {slicer} current does not rise from code {code} to {code + 1}")
    return currents


def dac_currents(corner, folder):
    """Each slicer's DAC current I(inj_n) - I(inj_p) at every code, in A, shape (4, 64)."""
    vdd = corner["vdd"]
    began = clock_time.monotonic()
    names = [[OUTPUT_CURRENT.format(slicer=k, side=side) for side in "np"] for k in range(SLICERS)]
    vectors = ["v(code)", *CLOCK_NODES, *(name for pair in names for name in pair)]
    currents = np.full((SLICERS, CODES), np.nan)
    deck = quad_deck(corner, TAPS["vref"] * vdd, codes="swept")
    with spice.Session(deck, folder, "dac_currents", f"{STEP} {LONGEST:.4e}") as session:
        session.command("save " + " ".join(vectors))
        for clock in (0.0, vdd):
            data = Path(folder) / f"dac_currents_{'high' if clock else 'low'}.txt"
            session.command(f"alter vclock dc={clock}", CODE_SWEEP, f"wrdata {data} " + " ".join(vectors))
            sweep = waveform.read_wrdata(data, vectors)
            if not os.environ.get("READEQ_KEEP"):
                data.unlink()
            if not np.allclose(sweep["v(code)"], np.arange(CODES) + 0.5, atol=1e-6):
                raise spice.SimulationError(f"{data.name}: the sweep does not step through every code")
            half = reset_half([sweep[node] for node in CLOCK_NODES], vdd)
            for k in (2 * half, 2 * half + 1):
                currents[k] = sweep[names[k][0]] - sweep[names[k][1]]
        cpu = spice.cpu_seconds(session.process.pid)
    check_currents(currents)
    print(f"quad dac_currents: {1e6 * currents[0, 0]:.2f} to {1e6 * currents[0, -1]:.2f} uA on DAC 0, "
          f"ngspice {cpu:.1f} CPU s, {clock_time.monotonic() - began:.1f} s wall", flush=True)
    return currents


def pad_levels(corner, folder):
    """The pad's lowest and highest DC level in the lane: the far-end driver, low and high,
    against the ODT."""
    deck = decks.odt_deck(corner, folder, "pad levels of the far-end driver against the ODT")
    found = spice.printed_figures(spice.run(deck, folder, "pad_levels"))
    if "low_v" not in found or "high_v" not in found:
        raise spice.SimulationError("the ODT deck printed no pad levels")
    low, high = found["low_v"], found["high_v"]
    if not 0 < low < high <= corner["vdd"] + 1e-6:
        raise spice.SimulationError(f"pad levels {low:.4f} and {high:.4f} V do not fit the supply")
    return low, high


# ------------------------------------------------------------------------------
# Tables and applied codes
# ------------------------------------------------------------------------------

def first_guess(table, slicer, code, axis=None):
    """Guess and span for a slicer's threshold: from the two nearest measured codes, the
    one measured code and LSB a code, or LSB a code from code 32.

    axis holds what the table is taken as a line in (the DAC's current at
    every code), or None for the code itself.
    """
    x = np.arange(CODES, dtype=float) if axis is None else np.asarray(axis, dtype=float)
    per_code = (x[-1] - x[0]) / (CODES - 1)
    measured = np.flatnonzero(np.isfinite(table[slicer]))
    if len(measured) >= 2:
        nearest = measured[np.argsort(np.abs(measured - code), kind="stable")[:2]]
        slope = (table[slicer, nearest[1]] - table[slicer, nearest[0]]) / (x[nearest[1]] - x[nearest[0]])
        return table[slicer, nearest[0]] + slope * (x[code] - x[nearest[0]]), SPAN_TWO
    if len(measured) == 1:
        return (table[slicer, measured[0]] + LSB * (x[code] - x[measured[0]]) / per_code,
                SPAN_ONE + abs(code - measured[0]) * SPAN_GROWTH)
    return LSB * (x[code] - x[MIDSCALE]) / per_code, SPAN_FIRST + abs(code - MIDSCALE) * SPAN_GROWTH


def trend_guess(table, slicer, code, axis=None):
    """Guess and span beyond three measured codes: the quadratic through the nearest three,
    moved on by its own bend, because the table steepens towards the DAC's ends."""
    measured = np.flatnonzero(np.isfinite(table[slicer]))
    if len(measured) < 3:
        return first_guess(table, slicer, code, axis)
    x = np.arange(CODES, dtype=float) if axis is None else np.asarray(axis, dtype=float)
    nearest = np.sort(measured[np.argsort(np.abs(measured - code), kind="stable")[:3]])
    values = table[slicer, nearest]
    curve = np.polyval(np.polyfit(x[nearest], values, 2), x[code])
    line, _ = first_guess(table, slicer, code, axis)
    bend = curve - line
    return curve + bend, max(SPAN_TWO, 2 * abs(bend))


def code_order(codes):
    """Codes from midscale outwards, so that each guess comes from measured neighbours."""
    codes = sorted(set(int(code) for code in codes))
    if any(not 0 <= code < CODES for code in codes):
        raise ValueError(f"codes must lie in 0 to {CODES - 1}: {codes}")
    return [code for code in codes if code >= MIDSCALE], [code for code in reversed(codes) if code < MIDSCALE]


def outward_order(codes):
    """Codes from midscale outwards on both sides, the upper first of two as far out."""
    up, down = code_order(codes)
    return sorted(up + down, key=lambda code: (abs(code - MIDSCALE), code < MIDSCALE))


def next_codes(queues, together):
    """Each half's code for the next transient, from the heads of their queues.

    Halves that share their slots search one code together, the one nearest
    midscale, and a half whose head differs waits for a later transient.
    """
    heads = {half: queue[0] for half, queue in enumerate(queues) if queue}
    if not together or not heads:
        return heads
    first = min(heads.values(), key=lambda code: (abs(code - MIDSCALE), code))
    return {half: code for half, code in heads.items() if code == first}


def reach_code(table, slicer, code, edge, axis=None):
    """The code short of code, past the slicer's measured codes, that the measured trend
    puts last inside the pad's reach edge (V about the reference); None if there is none."""
    measured = np.flatnonzero(np.isfinite(table[slicer]))
    outward = 1 if code >= MIDSCALE else -1
    inside = measured[(code - measured) * outward > 0]
    if inside.size == 0:
        return None
    found = None
    for candidate in range(int(inside[np.argmax(inside * outward)]) + outward, code, outward):
        guess, _ = trend_guess(table, slicer, candidate, axis)
        if (edge - guess) * outward <= 0:
            break
        found = candidate
    return found


def table_job(corner, folder, name, select, codes, reach, aperture_code=None, currents=None):
    """Thresholds at each half's codes in turn, in one session, and the aperture at aperture_code.

    codes holds each half's codes in the order searched. Where the halves
    take turns each transient searches the next code of both, and where
    they share their slots (one reference) both search one code. A half
    whose threshold lies beyond the pad's reach is left unmeasured there and
    at its codes past it, and is then searched at up to REACH_TRIES codes
    between, where the measured trend puts the last code inside the reach
    (no further than halfway to the stop while more than REACH_GAP codes
    remain, or after a miss).
    Outside INNER_CODES a search that fails otherwise, as one whose
    decisions cross by more than END_INVERSION at a far common mode, leaves
    its code the same way and is searched again a code further in. Guesses
    follow each DAC's current where currents are given.
    """
    together = select[0] == select[1]
    axes = [None] * SLICERS if currents is None else list(currents)
    queues = [list(codes[0]), list(codes[1])]
    start = select[0] if queues[0] else select[1]
    table = np.full((SLICERS, CODES), np.nan)
    # by half and side of midscale: the code where the table stopped, whether the reach stopped it,
    # and whether the next code halves the distance to it
    stops, tries, retried = {}, {}, set()
    offsets = None

    with Bench(corner, folder, name, TAPS[start] * corner["vdd"]) as bench:
        while queues[0] or queues[1]:
            step = next_codes(queues, together)
            halves = tuple(sorted(step))
            slicer_codes = [step.get(k // 2, step[halves[0]]) for k in range(SLICERS)]
            guesses, spans = zip(*(trend_guess(table, k, slicer_codes[k], axes[k]) for k in range(SLICERS)))
            lost = []
            found, transient = measure(bench, slicer_codes, select, guesses, spans, halves,
                                       [code_inversion(code) for code in slicer_codes], lost, reach)
            gone = set()
            for error in lost:
                half = error.slicer // 2
                code = step[half]
                if not isinstance(error, BeyondReach) and INNER_CODES[0] <= code <= INNER_CODES[1]:
                    raise error
                outward = 1 if code >= MIDSCALE else -1
                queues[half] = [other for other in queues[half] if (other - code) * outward < 0]
                # a code the trend put inside the reach that was not halves the next step
                halve = (half, code) in retried
                stops[half, outward] = (code, isinstance(error, BeyondReach), halve)
                gone.add(half)
                print(f"quad {name}: code {code} and beyond left unmeasured on half {half} ({error})",
                      flush=True)
            for half in halves:
                if half not in gone:
                    queues[half].remove(step[half])
                    table[2 * half:2 * half + 2, step[half]] = found[2 * half:2 * half + 2]
            # the paused transient goes on to the aperture, as applied() does
            if aperture_code is not None and not gone and set(step.values()) == {aperture_code} \
                    and halves == (0, 1):
                offsets = aperture_search(transient, found)

            for (half, outward), (stop, beyond, halve) in stops.items():
                code = next_stop_code(table, half, outward, stop, beyond, queues[half],
                                      bench.references(select)[half], reach, axes[2 * half], halve)
                if code is not None and tries.get((half, outward), REACH_TRIES) > 0:
                    queues[half].append(code)
                    retried.add((half, code))
                    tries[half, outward] = tries.get((half, outward), REACH_TRIES) - 1
    if aperture_code is not None and offsets is None:
        raise spice.SimulationError(f"{name}: code {aperture_code} gave no aperture")
    return table, bench.dc[select], bench.cpu, offsets


def next_stop_code(table, half, outward, stop, beyond, queue, reference, reach, axis=None, halve=False):
    """The code to search next short of a stopped one: the last inside the reach (see
    reach_code), no further than halfway to the stop with halve or while more than
    REACH_GAP codes remain, or the next in from a failed search. None while a code
    further out than the measured ones still waits in queue, or where none lies
    between."""
    measured = np.flatnonzero(np.isfinite(table[2 * half]))
    side = measured[measured >= MIDSCALE] if outward > 0 else measured[measured < MIDSCALE]
    last = int(side[np.argmax(side * outward)]) if side.size else MIDSCALE
    if any((code - last) * outward > 0 for code in queue):
        return None
    if beyond:
        edge = (reach[1] if outward > 0 else reach[0]) - reference
        code = reach_code(table, 2 * half, stop, edge, axis)
        if code is not None and (halve or abs(stop - last) > REACH_GAP):
            halfway = last + outward * (abs(stop - last) // 2)
            code = halfway if (code - halfway) * outward > 0 else code
        return code if code is not None and (code - last) * outward > 0 else None
    code = stop - outward
    return code if (code - last) * outward > 0 else None


def code_inversion(code):
    """How far a slicer's decisions may cross at this code, as the tables allow."""
    return INVERSION if INNER_CODES[0] <= code <= INNER_CODES[1] else END_INVERSION


def rising(table, name):
    for slicer in range(SLICERS):
        row = table[slicer][np.isfinite(table[slicer])]
        if np.any(np.diff(row) <= 0):
            raise spice.SimulationError(f"{name} thresholds of slicer {slicer} do not rise with the code: "
                                        + ", ".join(f"{value * 1e3:.1f}" for value in row) + " mV")


# ------------------------------------------------------------------------------
# Curve through the searched codes
# ------------------------------------------------------------------------------

def pchip(x, y, at):
    """Monotone piecewise cubic through the points (x, y), x rising (Fritsch and Carlson),
    evaluated at points inside x's span."""
    x, y, at = (np.asarray(values, dtype=float) for values in (x, y, at))
    if x.ndim != 1 or x.shape != y.shape or x.size < 2 or np.any(np.diff(x) <= 0):
        raise ValueError("pchip needs at least two points with x rising")
    if np.any(at < x[0]) or np.any(at > x[-1]):
        raise ValueError("pchip does not extrapolate")
    width = np.diff(x)
    slope = np.diff(y) / width
    tangent = np.full(x.size, slope[0])
    if x.size > 2:
        # weighted harmonic mean of the secants, zero where they change sign
        before, after = 2 * width[1:] + width[:-1], width[1:] + 2 * width[:-1]
        same = slope[:-1] * slope[1:] > 0
        left, right = np.where(same, slope[:-1], 1.0), np.where(same, slope[1:], 1.0)
        tangent[1:-1] = np.where(same, (before + after) / (before / left + after / right), 0.0)
        tangent[0] = end_tangent(width[0], width[1], slope[0], slope[1])
        tangent[-1] = end_tangent(width[-1], width[-2], slope[-1], slope[-2])
    k = np.clip(np.searchsorted(x, at, side="right") - 1, 0, x.size - 2)
    t = (at - x[k]) / width[k]
    return (y[k] * (1 + 2 * t) * (1 - t) ** 2 + width[k] * tangent[k] * t * (1 - t) ** 2
            + y[k + 1] * t * t * (3 - 2 * t) + width[k] * tangent[k + 1] * t * t * (t - 1))


def end_tangent(width, next_width, slope, next_slope):
    """Tangent at an end point: three-point estimate, kept to the end secant's sign and size."""
    tangent = ((2 * width + next_width) * slope - width * next_slope) / (width + next_width)
    if np.sign(tangent) != np.sign(slope):
        return 0.0
    if np.sign(slope) != np.sign(next_slope) and abs(tangent) > 3 * abs(slope):
        return 3 * slope
    return tangent


def interpolated(searched, currents, name):
    """Each slicer's threshold at every code between its lowest and highest searched code,
    a monotone cubic in its DAC's DC current through the searched codes."""
    searched = np.asarray(searched, dtype=float)
    currents = check_currents(currents)
    if searched.shape != (SLICERS, CODES):
        raise spice.SimulationError(f"{name} thresholds must be an array ({SLICERS}, {CODES})")
    table = np.full((SLICERS, CODES), np.nan)
    for slicer in range(SLICERS):
        codes = np.flatnonzero(np.isfinite(searched[slicer]))
        if codes.size < 2:
            raise spice.SimulationError(f"{name} thresholds of slicer {slicer} hold fewer than two codes")
        values = searched[slicer, codes]
        if np.any(np.diff(values) <= 0):
            raise spice.SimulationError(f"{name} thresholds of slicer {slicer} do not rise with the code: "
                                        + ", ".join(f"{value * 1e3:.1f}" for value in values) + " mV")
        span = np.arange(codes[0], codes[-1] + 1)
        table[slicer, span] = pchip(currents[slicer, codes], values, currents[slicer, span])
    return table


def holdout_error(measured, table, codes):
    """Measured less curve (V) at each slicer's held-out code, codes giving one for each slicer."""
    errors = []
    for slicer, code in enumerate(codes):
        if not np.isfinite(measured[slicer, code]) or not np.isfinite(table[slicer, code]):
            raise spice.SimulationError(f"slicer {slicer} has no measured and curve threshold at "
                                        f"held-out code {code}")
        errors.append(measured[slicer, code] - table[slicer, code])
    return np.array(errors)


def largest(errors):
    """The error of largest magnitude, and its magnitude."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("no finite errors to compare")
    worst = errors[np.argmax(np.abs(errors))]
    return float(worst), float(abs(worst))


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def table_jobs(mission, training):
    """Name, select and each half's codes from midscale outwards, for each table job.

    One session a reference lets each guess follow the measured trend on
    both sides of midscale, and lets the training halves pair any two codes.
    """
    order = outward_order(mission)
    return [("mission", MISSION, (order, order)),
            ("training", TRAINING, (outward_order(training[0]), outward_order(training[1])))]


def print_table(name, table, searched):
    for half in (0, 1):
        slicer = 2 * half
        codes = np.flatnonzero(np.isfinite(table[slicer]))
        marks = ", ".join(f"{code} {1e3 * searched[slicer, code]:+.2f}"
                          for code in np.flatnonzero(np.isfinite(searched[slicer])))
        print(f"quad {name} half {half}: searched at {marks} mV", flush=True)
        values = " ".join(f"{1e3 * value:+.1f}" for value in table[slicer, codes])
        print(f"quad {name} half {half}: codes {codes[0]} to {codes[-1]}: {values} mV", flush=True)


def thresholds(corner, folder, mission_codes=MISSION_CODES, training_codes=TRAINING_CODES,
               holdout=HOLDOUT):
    """Each slicer's threshold against its code at the mission and training references, and
    the aperture in the mission table's transient at the mission's held-out code.

    Each table is searched at its few codes (and at the codes its reach
    adds) and filled between them by interpolated(). The held-out codes are
    searched too and compared with the curve, which does not use them.
    """
    began = clock_time.monotonic()
    if len(training_codes) != 2:
        raise ValueError("the training codes need one set for each half")
    checks = (holdout["mission"], *holdout["training"])
    if any(code in codes for code, codes in zip(checks, (mission_codes, *training_codes))):
        raise ValueError(f"a held-out code {checks} is also a searched code")
    if any(not INNER_CODES[0] <= code <= INNER_CODES[1] for code in checks):
        raise ValueError(f"held-out codes {checks} must lie within {INNER_CODES}")

    currents = dac_currents(corner, folder)
    reach = pad_levels(corner, folder)
    print(f"quad thresholds: the pad reaches {reach[0]:.4f} to {reach[1]:.4f} V", flush=True)
    jobs = table_jobs((*mission_codes, holdout["mission"]),
                      [(*codes, check) for codes, check in zip(training_codes, holdout["training"])])
    with ThreadPoolExecutor(len(jobs)) as pool:
        runs = {name: pool.submit(table_job, corner, folder, name, select, codes, reach,
                                  holdout["mission"] if name == "mission" else None, currents)
                for name, select, codes in jobs}
        done = {name: run.result() for name, run in runs.items()}

    measured = {"mission": np.full((SLICERS, CODES), np.nan), "training": np.full((SLICERS, CODES), np.nan)}
    for name, (table, _, _, _) in done.items():
        target = measured[name]
        found = np.isfinite(table)
        target[found] = table[found]
    held = {"mission": [holdout["mission"]] * SLICERS,
            "training": [code for code in holdout["training"] for _ in (0, 1)]}
    tables, errors = {}, {}
    for name in ("mission", "training"):
        rising(measured[name], name)
        searched = measured[name].copy()
        for slicer, code in enumerate(held[name]):
            searched[slicer, code] = np.nan
        tables[name] = interpolated(searched, currents, name)
        errors[name] = holdout_error(measured[name], tables[name], held[name])
        print_table(name, tables[name], searched)
        print(f"quad {name}: held-out codes {'/'.join(map(str, held[name]))} measured less curve "
              + ", ".join(f"{1e3 * error:+.2f}" for error in errors[name]) + " mV", flush=True)

    cpu = sum(result[2] for result in done.values())
    print(f"quad thresholds: ngspice {cpu:.1f} CPU s, {clock_time.monotonic() - began:.1f} s wall",
          flush=True)
    mission_dc, training_dc = done["mission"][1], done["training"][1]
    return {
        "mission": tables["mission"],
        "training": tables["training"],
        "vref": mission_dc[0],
        "vref_hi": training_dc[0],
        "vref_lo": training_dc[1],
        "aperture": done["mission"][3],
        "holdout_mv": {name: largest(1e3 * errors[name])[1] for name in errors},
    }


def applied(corner, folder, slicer_codes):
    """Mission thresholds at exactly these codes, and the aperture found at them."""
    slicer_codes = [int(code) for code in slicer_codes]
    if len(slicer_codes) != SLICERS or any(not 0 <= code < CODES for code in slicer_codes):
        raise ValueError(f"four codes in 0 to {CODES - 1} are needed, not {slicer_codes}")
    began = clock_time.monotonic()
    name = "applied_" + "_".join(map(str, slicer_codes))
    reach = pad_levels(corner, folder)
    with Bench(corner, folder, name, TAPS["vref"] * corner["vdd"]) as bench:
        guesses, spans = zip(*(first_guess(np.full((SLICERS, CODES), np.nan), k, code)
                               for k, code in enumerate(slicer_codes)))
        found, transient = measure(bench, slicer_codes, MISSION, guesses, spans,
                                   inversion=[code_inversion(code) for code in slicer_codes], reach=reach)
        offsets = aperture_search(transient, found)
    print(f"quad applied {slicer_codes}: ngspice {bench.cpu:.1f} CPU s, "
          f"{clock_time.monotonic() - began:.1f} s wall", flush=True)
    return {"thresholds": [float(value) for value in found], "aperture": offsets}

# ------------------------------------------------------------------------------
# offset.py                Mismatch offset and trim of one slicer
# ------------------------------------------------------------------------------

import os
import re
import sys
import time
from collections import namedtuple
from pathlib import Path

from readeq import spice, strobe, waveform

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

UI = 625e-12
PERIOD = 2 * UI
CK_OHM = 50
SOURCE_OHM = 25
OPEN_OHM = 1e12
CODE_EDGE = 50e-12

# At 15 and 20 ps the decisions near a flip scattered over 0.5 to 1.5 mV and
# the din searches moved by up to 2 mV; 10 ps stayed within 0.35 mV of 5 ps.
TIME_STEP = "10p"

# Main tap of vref_gen, where the far end is parked while the reference is read
REFERENCE_TAP = 29 / 41

# Each decision is read just before the next clock edge, as the deser
# retimes it. A transient stops STOP_LATE after the nominal CK crossing of
# that edge, which covers clk_gen's delay: clk_e rose 300.3 ps after CK in
# mismatch sample 2 at typical, once the clock pins carried the StrongARM's
# reference charge device, and 300 ps lost its last edge. The pause still
# falls 150 ps before the next step's code edge starts.
READ_AHEAD = 60e-12
STOP_LATE = 450e-12
EDGE_SLACK = 0.1

# ------------------------------------------------------------------------------
# Search settings
# ------------------------------------------------------------------------------

MIDSCALE = 32
TOP_CODE = 63
NOMINAL_LSB = 8e-3
DNL_CODES = range(28, 37)
RESOLUTION = 1e-3
# a bracket of 32 mV halved five times must end at 1 mV despite rounding
ROUNDING = 1e-9

# A trial level is read at the second decision from the operating point,
# because the first one differed from it at one to three levels of every
# sample.
SEARCH_DECISIONS = 2

# din bracket half-widths tried in turn (V)
# The residual's first bracket runs from 4 mV below vref to 12 mV above it,
# and the midscale one lies 8 mV either side of the flip that the trimmed
# code and its residual predict. Every bracket ends on whole mV from vref,
# so a flip inside it is found at the same level as by a wider bracket.
RESIDUAL_SPANS = (0.008, 0.064, 0.256)
RESIDUAL_CENTRE = NOMINAL_LSB / 2
OFFSET_SPANS = (0.008, 0.064, 0.256)

# ------------------------------------------------------------------------------
# Timing of the calibration logic
# ------------------------------------------------------------------------------
# Reset values of the logic's registers (8 settle words, 8 counted words), in
# CK cycles as rq_dq_train runs them. A step lasts 17 words of 8 cycles: the
# settle words, the counted words and the decide cycle. A word reaches the
# logic about 56 ns after the deser loads it, so the first counted bit is
# loaded 30 to 34 ns after the code step, by the strobe phase, and not after
# the 64 cycles of the settle words. Each counted word carries one
# observation bit from each of its two rclk200 words, one decision in four.
CAL_WORDS = 8
OBSERVATIONS = 2 * CAL_WORDS
STEPS = 8
WORD_CYCLES = 8
STEP_CYCLES = 17 * WORD_CYCLES
FIRST_OBSERVED = 24
OBSERVE_EVERY = WORD_CYCLES // 2

Schedule = namedtuple("Schedule", "steps step_cycles first_observed observe_every observations")

LOGIC_SCHEDULE = Schedule(STEPS, STEP_CYCLES, FIRST_OBSERVED, OBSERVE_EVERY, OBSERVATIONS)

# Bench schedule
# The bench keeps the logic's trials, majority rule and code kept, but a step
# lasts 32 cycles in place of 136, and only its 31st decision is counted in
# place of 16 decisions one in four from the 25th. On the logic's schedule
# every decision of a step was the same in all 20 mismatch samples at
# typical, and this schedule gave the same trimmed codes and residuals as the
# logic's in the A/B of those 20 samples. Shorter steps do not, because within
# about half a millivolt of its flip a slicer decides by the codes and
# decisions of the last tens of nanoseconds. With 8-cycle steps sample 14
# trimmed one code higher, and with 16-cycle steps its last step alternated.
# A step whose decisions still change at its last settle decision sends the
# trim back to the logic's schedule.
TRIM_SCHEDULE = Schedule(STEPS, 32, 30, 1, 1)


class SearchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

def threshold_search(above, centre, spans, resolution=RESOLUTION):
    """The din level (V) at which above(level) turns from False to True.

    Each span is tried about centre until its ends bracket the flip, and the
    bracket is then halved down to resolution. A flip outside every span
    raises.
    """
    for span in spans:
        low, high = centre - span, centre + span
        if not above(low) and above(high):
            break
    else:
        raise SearchError(f"no threshold within {1e3 * spans[-1]:.0f} mV of {centre:.4f} V")
    while high - low > resolution * (1 + ROUNDING):
        middle = (low + high) / 2
        if above(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def trim_search(ones_at, observations=OBSERVATIONS):
    """The offset code as the logic's calibration finds it.

    ones_at(code) counts the ones among the observation bits at that code,
    and a majority needs more than half of them. Returns (code, pinned,
    [(trial, ones), ...]).
    """
    low, high = 0, TOP_CODE
    above_low = pinned = False
    trials = []
    for step in range(STEPS):
        if step == 0:
            trial = 0
        elif step == 1:
            trial = TOP_CODE
        else:
            trial = (low + high) >> 1
        ones = ones_at(trial)
        if not 0 <= ones <= observations:
            raise SearchError(f"{ones} ones counted of {observations} bits")
        trials.append((trial, ones))

        # a majority of ones means the code is below the flip
        majority = 2 * ones > observations
        if step == 0:
            above_low = not majority
        elif step == 1:
            pinned = above_low or majority
        elif majority:
            low = trial
        else:
            high = trial

    if pinned:
        return (0 if above_low else TOP_CODE), True, trials
    return high, False, trials


def dnl(currents):
    """Largest DNL (LSB) over consecutive codes from the DAC's differential current.

    The LSB is the mean step over the run of codes.
    """
    values = [float(value) for value in currents]
    if len(values) < 3:
        raise SearchError("the DNL needs three codes or more")
    lsb = (values[-1] - values[0]) / (len(values) - 1)
    if not lsb > 0:
        raise SearchError(f"the DAC current does not rise over the codes (LSB {lsb:.4g} A)")
    return max(abs((after - before) / lsb - 1) for before, after in zip(values, values[1:]))


def midscale_centre(vref, residual, code):
    """din level (V) where the flip at code 32 is expected, on whole mV from vref.

    residual is the flip at the trimmed code less vref, and each code
    moves the flip by NOMINAL_LSB.
    """
    if int(code) != code or not 0 <= code <= TOP_CODE:
        raise ValueError(f"code {code} outside 0 to {TOP_CODE}")
    if not abs(residual) < 1:
        raise ValueError(f"residual {residual} V is no flip")
    return vref + RESOLUTION * round((residual + (MIDSCALE - code) * NOMINAL_LSB) / RESOLUTION)


def code_bits(code):
    """The six bits of a code, most significant first."""
    if int(code) != code or not 0 <= code <= TOP_CODE:
        raise ValueError(f"code {code} outside 0 to {TOP_CODE}")
    return [(int(code) >> bit) & 1 for bit in range(5, -1, -1)]


# ------------------------------------------------------------------------------
# Calibration schedule
# ------------------------------------------------------------------------------

def ck_rise(edge):
    """Nominal mid-rail rising crossing of CK for sampling edge edge (s)."""
    return PERIOD / 4 + edge * PERIOD


def observed_edges(step, schedule=LOGIC_SCHEDULE):
    """Sampling edges whose decisions are counted in a step of a schedule."""
    steps, cycles, first, every, count = schedule
    if min(steps, cycles, every, count) < 1 or first < 0:
        raise ValueError(f"schedule {tuple(schedule)} has an empty or negative field")
    # the next step's code moves half a cycle before its first edge, after
    # the transient has paused behind the last counted decision
    if first + every * (count - 1) > cycles - 2:
        raise ValueError(f"schedule {tuple(schedule)} counts an edge in its last cycle")
    if not 0 <= step < steps:
        raise ValueError(f"step {step} outside 0 to {steps - 1}")
    return [step * cycles + first + every * k for k in range(count)]


def step_edges(step, schedule=LOGIC_SCHEDULE):
    """Every sampling edge of a step, from its first to its last counted one."""
    return list(range(step * schedule.step_cycles, observed_edges(step, schedule)[-1] + 1))


def code_step_time(step, schedule=LOGIC_SCHEDULE):
    """Instant (s) of the code step that opens a step of the search.

    The code moves on the CK falling crossing half a cycle before the step's
    first sampling edge. Step 0 starts from the operating point at its code.
    """
    if not 0 < step < schedule.steps:
        raise ValueError(f"step {step} has no code step within the transient")
    return ck_rise(step * schedule.step_cycles) - PERIOD / 2


def settled_after(bits):
    """Index of the first decision from which every decision equals the last."""
    bits = list(bits)
    if not bits:
        raise SearchError("no decision to settle")
    if any(bit not in (0, 1) for bit in bits):
        raise SearchError(f"decisions {bits} are not bits")
    first = len(bits) - 1
    while first > 0 and bits[first - 1] == bits[-1]:
        first -= 1
    return first


def step_points(changes, stop):
    """PWL corners (time, level) of a source that steps through levels.

    changes are (instant, level) in time order, the first at 0 s. Each
    change of level is a straight edge of CODE_EDGE centred on its instant.
    """
    if not changes or changes[0][0] != 0:
        raise ValueError("the first level must hold from 0 s")
    points = [(0.0, changes[0][1])]
    for (last, before), (instant, after) in zip(changes, changes[1:]):
        if instant - last <= CODE_EDGE:
            raise ValueError(f"change at {instant:.4e} s is not after the last one")
        if after != before:
            points += [(instant - CODE_EDGE / 2, before), (instant + CODE_EDGE / 2, after)]
    if stop <= changes[-1][0] + CODE_EDGE:
        raise ValueError(f"stop {stop:.4e} s is not after the last change")
    points.append((stop, changes[-1][1]))
    return points


def code_points(changes, bit, vdd, stop):
    """PWL corners (time, level) of one code bit, 5 for the MSB and 0 for the LSB.

    changes are (instant, code) in time order, the first at 0 s.
    """
    if not 0 <= bit <= 5:
        raise ValueError(f"bit {bit} outside 0 to 5")
    return step_points([(instant, vdd * code_bits(code)[5 - bit]) for instant, code in changes], stop)


def edge_reads(rises, edges):
    """Read times of the decisions at the given sampling edges.

    rises are every rising crossing of the slicer clock in a transient;
    edge k is rises[k], read READ_AHEAD before rises[k + 1]. The edges up to
    the last one read must be evenly spaced by a clock period.
    """
    edges = list(edges)
    if not edges:
        raise SearchError("no decision to read")
    needed = max(edges) + 2
    if len(rises) < needed:
        raise SearchError(f"{len(rises)} clock edges where {needed} were expected")
    for k in range(1, needed):
        gap = rises[k] - rises[k - 1]
        if abs(gap - PERIOD) > EDGE_SLACK * PERIOD:
            raise SearchError(f"clock edges {k - 1} and {k} lie {1e12 * gap:.0f} ps apart")
    return [rises[k + 1] - READ_AHEAD for k in edges]


# ------------------------------------------------------------------------------
# Output of ngspice
# ------------------------------------------------------------------------------

VALUE = re.compile(r"^\s*([^\s=]+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_values(text, names):
    """The value printed as `name = number` for each name, in order.

    A name printed twice or not at all raises, so that a stale or missing
    value is never read.
    """
    wanted = [name.lower() for name in names]
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() in wanted:
            name = match[1].lower()
            if name in found:
                raise SearchError(f"{name} printed twice")
            found[name] = float(match[2])
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SearchError("not printed: " + ", ".join(missing))
    return [found[name] for name in wanted]


def decisions(levels, vdd):
    """Each latch level as a bit; a level between the quarter rails raises."""
    bits = []
    for level in levels:
        if level > 0.75 * vdd:
            bits.append(1)
        elif level < 0.25 * vdd:
            bits.append(0)
        else:
            raise SearchError(f"latch output at {level:.3f} V is no decision")
    return bits


INVENTORY_LINE = re.compile(r"^\s*([A-Za-z][\w.]*)\s*:\s*(\S+)\s*$")


def inventory_transistors(text):
    """MOSFETs in the printout of ngspice's `inventory` (kit transistors).

    Every sky130 FET is a BSIM4 instance. A printout without its heading,
    with a count that is no whole number, or with no MOSFET raises.
    """
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines) if line.strip() == "Circuit Inventory"]
    if len(heads) != 1:
        raise SearchError(f"{len(heads)} inventory headings where one was expected")
    count = 0
    seen = False
    for line in lines[heads[0] + 1:]:
        match = INVENTORY_LINE.match(line)
        if not match:
            continue
        if not match[2].isdigit():
            raise SearchError(f"inventory line unread: {line.strip()}")
        if match[1].upper().startswith("BSIM"):
            count += int(match[2])
            seen = True
    if not seen:
        raise SearchError("the inventory lists no MOSFET")
    return count


# ------------------------------------------------------------------------------
# Clock load
# ------------------------------------------------------------------------------

def device_fields(words):
    """(gate, model, w, l, m) of a FET statement as pin_loads' lines or a cell write it."""
    terms = [word for word in words[1:] if "=" not in word]
    given = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    try:
        return (terms[1], terms[4], float(given["w"]), float(given["l"]), int(given.get("m", 1)))
    except (IndexError, KeyError, ValueError):
        raise ValueError(f"FET statement unread: {' '.join(words)}") from None


def clock_pins(netlist):
    """Subcircuit offset_clock_pins (clk_e vdd vss): every gate on the even
    slicer clock in the lane except the slicer on the bench.

    The gates of the quad and both deser come from the dqs_delay bench's
    clock pins, and those of one slicer_quad_strongarm are taken off them.
    """
    pins = [line.split() for line in strobe.clock_pins(netlist).splitlines()
            if line and not line.startswith(".")]
    kept = []
    for words in pins:
        if words[0].lower().startswith("c"):
            if words[1] == "clk_e":
                kept.append(words)
        elif device_fields(words)[0] == "clk_e":
            kept.append(words)

    inside = False
    own = []
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "slicer_quad_strongarm"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            fields = device_fields([word for word in words if not word.startswith("$")])
            if fields[0] == "clk":
                own.append(fields)
    if not own:
        raise ValueError("no clock gate found in slicer_quad_strongarm")

    for _, model, width, length, count in own:
        for words in kept:
            if words[0].lower().startswith("c"):
                continue
            _, pin_model, pin_width, pin_length, pin_count = device_fields(words)
            if (pin_model, pin_width, pin_length) == (model, width, length) and pin_count >= count:
                left = pin_count - count
                words[:] = [f"m={left}" if word.lower().startswith("m=") else
                            f"mult={left}" if word.lower().startswith("mult=") else word
                            for word in words]
                break
        else:
            raise ValueError(f"no clock pin {model} w={width} l={length} to take the slicer's gate from")

    body = [" ".join(words) for words in kept
            if words[0].lower().startswith("c") or device_fields(words)[4] > 0]
    return "\n".join([".subckt offset_clock_pins clk_e vdd vss", *body,
                      ".ends offset_clock_pins", ""])


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

CODE_NODES = [f"code{bit}" for bit in range(5, -1, -1)]


def deck(corner, pins):
    vdd = corner["vdd"]
    codes = "\n".join(f"vcode{bit}   code{bit}      0  PWL(0 {vdd * value} {LONGEST:.4e} {vdd * value})"
                      for bit, value in zip(range(5, -1, -1), code_bits(MIDSCALE)))
    return f"""* finch-readeq slicer offset bench
.include {corner['header']}
.include {corner['netlist']}

{pins}
* supply
vdd_ip   vdd        0  {vdd}

* CK, its buffer and clk_gen
* CK is a sine, low at 0 s, so that no source corner cuts the pinned time
* step. Two kit inverters square it ahead of clk_gen, and the even clock
* carries the lane's wire and the clock gates of the other even slicer and
* both deser. ngspice draws the kit's mismatch in instance order, and these
* four FETs lead the deck, so the bias, DAC and slicer below draw the same
* values as in the earlier operating-point bench.
vck      ck_src     0  SIN({vdd / 2} {vdd / 2} {1 / PERIOD:.6e} 0 0 -90)
rck      ck_src     ck_in  {CK_OHM}
xckp1    ck_mid     ck_in   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={{2*0.29}} as={{2*0.29}} pd={{2*(2+0.29)}} ps={{2*(2+0.29)}}
xckn1    ck_mid     ck_in   0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={{1*0.29}} as={{1*0.29}} pd={{2*(1+0.29)}} ps={{2*(1+0.29)}}
xckp2    strobe_d   ck_mid  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad={{8*0.29}} as={{8*0.29}} pd={{2*(8+0.29)}} ps={{2*(8+0.29)}}
xckn2    strobe_d   ck_mid  0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={{4*0.29}} as={{4*0.29}} pd={{2*(4+0.29)}} ps={{2*(4+0.29)}}
cwdelay  strobe_d   0  8f

* DAC, slicer and its latch
xbias    ibias3 ibias2 ibias1 ibias0 vdd 0 dac_bias
xdac     {' '.join(CODE_NODES)} inj_p inj_n ibias0 vdd 0 dac6
xarm     clk_e din vref_e outp outn inj_p inj_n vdd 0 slicer_quad_strongarm
xsr      outp outn s sb vdd 0 slicer_quad_latch
cwop     outp       0  0.5f
cwon     outn       0  0.5f
cwsb     sb         0  2f
cmux     sb         0  12f
cobs     s          0  8f

* slicer clock
xclk     strobe_d   clk_e  clk_o  vdd 0  clk_gen
cwclke   clk_e      0  10f
cwclko   clk_o      0  10f
xpins    clk_e      vdd 0  offset_clock_pins

* pad, ODT off, reference and calibration shunt
xpad     pad din vdd 0 dq_pad
cwdin    din        0  28f
vodt     odt_en_n   0  {vdd}
xodt     pad odt_en_n vdd 0 odt
vcal     cal_en     0  0
vsel     sel0       0  0
xvref    vref_e vref_o sel0 sel0 sel0 sel0 cal_en pad vdd 0 vref_gen

* far end
vfar     far        0  PWL(0 {REFERENCE_TAP * vdd:.6f} {LONGEST:.4e} {REFERENCE_TAP * vdd:.6f})
rfar     far        pad  {SOURCE_OHM}

* code bits
{codes}
.end
"""


# ------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------

VECTORS = ("v(clk_e)", "v(s)")
# the DAC's currents out of the integrating nodes, through its feed devices
OUTPUTS = ("@m.xdac.xfeedn.msky130_fd_pr__nfet_01v8[id]",
           "@m.xdac.xfeedp.msky130_fd_pr__nfet_01v8[id]")
# The session's own .tran card runs to this bound, and every transient stops
# on a breakpoint well before it, so the card sets only the time step.
LONGEST = 2e-6


class Bench:
    """A pipe-mode session on the deck."""

    def __init__(self, corner, folder):
        self.vdd = corner["vdd"]
        self.folder = folder
        pins = clock_pins(Path(corner["netlist"]).read_text())
        self.session = spice.Session(deck(corner, pins), folder, "offset", f"{TIME_STEP} {LONGEST:.4e}")
        self.session.command("save " + " ".join([*VECTORS, "v(vref_e)", *OUTPUTS]))
        self.runs = 0
        self.points = 0
        self.decisions = 0
        self.cycles = 0
        self.operating_points = 0
        self.op_cpu = 0.0
        self.cpu = float("nan")
        self.transistors = inventory_transistors(self.session.command("inventory"))
        self.vref = self.reference()

    # sources
    def set_code(self, code):
        self.set_codes([(0.0, code)])

    def set_codes(self, changes):
        self.session.command(*(
            f"alter @vcode{bit}[pwl] = [ "
            + " ".join(f"{at:.6e} {level:.4f}" for at, level in code_points(changes, bit, self.vdd, LONGEST))
            + " ]" for bit in range(5, -1, -1)))

    def set_far(self, changes):
        """Drive the far end through SOURCE_OHM with (instant, level) changes."""
        self.session.command(
            "alter @vfar[pwl] = [ "
            + " ".join(f"{at:.6e} {level:.7f}" for at, level in step_points(changes, LONGEST)) + " ]",
            f"alter rfar {SOURCE_OHM}")

    def open_far_end(self):
        self.session.command(f"alter rfar {OPEN_OHM:.1e}")

    def set_shunt(self, closed):
        self.session.command(f"alter vcal dc={self.vdd if closed else 0}")

    # analyses
    def operating_point(self, *prints):
        began = spice.cpu_seconds(self.session.process.pid)
        text = self.session.command("delete all", "op", "print " + " ".join(prints))
        self.op_cpu += spice.cpu_seconds(self.session.process.pid) - began
        self.operating_points += 1
        return read_values(text, prints)

    def reference(self):
        """vref_e (V) at the operating point, the far end parked at the main tap."""
        self.set_far([(0.0, REFERENCE_TAP * self.vdd)])
        return self.operating_point("v(vref_e)")[0]

    def wave(self, command, stop):
        """Run or resume the transient to stop, and read its vectors so far."""
        data = self.folder / f"offset_{self.runs}.txt"
        self.session.command("delete all", f"stop when time > {stop:.6e}", command,
                             f"wrdata {data} " + " ".join(VECTORS))
        wave = waveform.read_wrdata(data, VECTORS)
        if not os.environ.get("READEQ_KEEP"):
            data.unlink()
        return wave

    def read(self, wave, edges):
        rises = waveform.crossings(wave["time"], wave["v(clk_e)"], self.vdd / 2, "rising")
        levels = waveform.interpolate(wave["time"], wave["v(s)"], edge_reads(rises, edges))
        return decisions(levels, self.vdd)

    def decide(self, count):
        """The latch's decisions on count clock edges from the operating point."""
        self.runs += 1
        wave = self.wave("run", ck_rise(count) + STOP_LATE)
        self.points += len(wave["time"])
        self.cycles += count
        self.decisions += count
        return self.read(wave, range(count))

    def threshold(self, code, spans, centre):
        """din level (V) at which the slicer flips at a code, din driven.

        Each trial level is a transient of its own from the operating point,
        read at its last decision.
        """
        self.set_shunt(False)
        self.set_code(code)

        def above(level):
            self.set_far([(0.0, level)])
            return self.decide(SEARCH_DECISIONS)[-1] == 1

        return threshold_search(above, centre, spans)

    def trim(self, schedule=None):
        """The logic's search in one transient, the pad held by the shunt.

        The transient starts from the operating point at code 0. At each
        step's last counted decision it pauses, the ones are counted, and
        the next code step is placed on the schedule. Returns (code, pinned,
        trials, settles), settles holding for each step the decisions after
        its code step until they stopped changing.
        """
        schedule = schedule or TRIM_SCHEDULE
        self.runs += 1
        self.set_shunt(True)
        self.open_far_end()
        changes = []
        settles = []
        state = {}

        def ones_at(code):
            step = len(changes)
            changes.append((code_step_time(step, schedule) if step else 0.0, code))
            self.set_codes(changes)
            edges = step_edges(step, schedule)
            wave = self.wave("resume" if step else "run", ck_rise(edges[-1] + 1) + STOP_LATE)
            state["points"] = len(wave["time"])
            state["cycles"] = edges[-1] + 1
            bits = self.read(wave, edges)
            settles.append(settled_after(bits))
            self.decisions += schedule.observations
            return sum(bits[schedule.first_observed::schedule.observe_every])

        code, pinned, trials = trim_search(ones_at, schedule.observations)
        self.points += state["points"]
        self.cycles += state["cycles"]
        self.set_shunt(False)
        return code, pinned, trials, settles

    def dac_current(self, code):
        """I(inj_n) - I(inj_p) (A) at the operating point."""
        self.set_code(code)
        into_n, into_p = self.operating_point(*OUTPUTS)
        return into_n - into_p

    def close(self):
        if self.session.process.poll() is None:
            self.cpu = spice.cpu_seconds(self.session.process.pid)
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def measure(bench):
    schedule = TRIM_SCHEDULE
    code, pinned, trials, settles = bench.trim(schedule)
    if max(settles) >= schedule.first_observed and schedule != LOGIC_SCHEDULE:
        print(f"trim settled after {max(settles)} decisions, rerun on the logic's schedule")
        schedule = LOGIC_SCHEDULE
        code, pinned, trials, settles = bench.trim(schedule)
    residual = bench.threshold(code, RESIDUAL_SPANS, bench.vref + RESIDUAL_CENTRE) - bench.vref
    centre = midscale_centre(bench.vref, residual, code)
    offset = bench.threshold(MIDSCALE, OFFSET_SPANS, centre) - bench.vref
    currents = [bench.dac_current(one) for one in DNL_CODES]
    for step, ((trial, ones), settle) in enumerate(zip(trials, settles)):
        print(f"trim step {step}: code {trial}, {ones} of {schedule.observations} observation bits high, "
              f"settled after {settle} decisions")
    return {
        "offset_mv": 1e3 * offset,
        "trim_code": code,
        "trim_pinned": int(pinned),
        "residual_mv": 1e3 * abs(residual),
        "residual_signed_mv": 1e3 * residual,
        "dnl_max_lsb": dnl(currents),
        "dac_lsb_na": 1e9 * (currents[-1] - currents[0]) / (len(currents) - 1),
        "trim_step_cycles": schedule.step_cycles,
        "trim_settle_decisions": max(settles),
    }


def main():
    corner = spice.corner()
    began = time.monotonic()
    try:
        with Bench(corner, corner["dir"]) as bench:
            figures = measure(bench)
    except (SearchError, spice.SimulationError, waveform.WaveformError, ValueError) as error:
        print(f"slicer_offset failed: {error}", file=sys.stderr)
        return 1
    figures |= {"transients": bench.runs, "decisions": bench.decisions, "cycles": bench.cycles,
                "points": bench.points, "kit_transistors": bench.transistors,
                "kit_points": bench.points * bench.transistors, "operating_points": bench.operating_points,
                "op_cpu_s": bench.op_cpu, "ngspice_cpu_s": bench.cpu}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(*spice.count_lines(), sep="\n")
    print(f"slicer_offset: {time.monotonic() - began:.1f} s wall", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

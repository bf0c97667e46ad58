# ------------------------------------------------------------------------------
# slicer.py                Slicer quad and DAC benches
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from readeq import quad, spice

BENCH = spice.ROOT / "bench"
SHARED = "slicer.spice"

# resolve codes whose thresholds the loop deck sets 20 mV either side of
LOOP_CODES = (44, 20, 39, 15)
FIRST_SLOT = 13
THRESHOLD_MARK = "* thresholds of codes 44, 20, 39 and 15 at 13 to 16, set by the bench\nlet thr     = vector(17)*0\n"

# The threshold deck's figures that the bench reports, and the loop deck's
THRESHOLD_FIGURES = ("lsb_mv", "lsb_hi_mv", "lsb_lo_mv", "dnl_max_lsb", "shift_44_mv",
                     "shift_20_mv", "shift_39_mv", "shift_15_mv", "offset_32_mv")
CASES = [f"{code}_{edge}" for code in LOOP_CODES for edge in ("up", "down")]
SETUP_SLOTS = ("even_rise", "even_fall", "odd_rise", "odd_fall")
LOOP_FIGURES = ("resolve_ps", *(f"resolve_{case}_ps" for case in CASES),
                *(f"margin_{case}_ps" for case in CASES),
                *(f"setup_{slot}_{bound}_ps" for slot in SETUP_SLOTS for bound in ("pass", "fail")),
                "clock_to_mux_ps", "clock_to_retime_ps", "mux_ps", "mux_data_ps", "mux_select_ps",
                "power_uw", "quad_supply_uw", "dac_supply_uw")

# widest gap, either way, between the latest data edge missed and the earliest caught
SETUP_RESOLUTION_PS = 1.0

# Both decks load the quad with deser_bench, the deser cell less the parts
# that load none of the nets they time (the word and observation registers,
# the divide-by-4 and -8 and the rclk drivers). Its word clock flop takes its
# data from the port PROBE, so that the loop deck can time the setup of a
# flop of the retime flops' kind on its own late clock.
DESER = "deser"
BENCH_DESER = "deser_bench"
DESER_CUT = ("Xdiv4", "Xdiv8", "Xquartb", "Xeighthb", "Xloadb", "Xrclk200", "Xrclk100",
             "Xword3", "Xword2", "Xword1", "Xword0", "Xobs1", "Xobs0", "Cwquart", "Cwload", "Cwword")
PROBE_FLOP = "Xwordck"
PROBE = "probe"

# Every flop of both deser starts holding a low bit in both of its latches.
# With the clocks still, the operating point leaves one latch of each flop in
# either state, taken from wherever the last run ended, and that moved
# thresholds by up to 0.6 mV at the slow and fast corners with the order of
# the searches.
FLOP = "deser_flop"
FLOP_NODES = ("m1", "s1")
BENCH_INSTANCES = ("xdes_e", "xdes_o")

# DAC deck, its charges turned into threshold with the threshold deck's step
PARK_HALVES = {14: ("even",), 32: ("odd",), 52: ("even", "odd")}
PARK_DECISIONS = (1, 8, 64)
STEP_DECISIONS = tuple(range(1, 9))
SETTLED_FROM = 4
DAC_CHARGE = "dac_charge_per_code_fc"
DAC_PASSED = ("step_gate_mv",
              *(f"{name}_{code}_{unit}" for code in (0, 32, 63)
                for name, unit in (("reset", "mv"), ("kick", "mv"), ("resolve", "ps"), ("dac_threshold", "mv"))),
              *(f"bend_{code}_codes" for code in (0, 8, 56, 63)),
              "sat_margin_mv", "dac_common_ua", "dac_step_ua", "dac_points")
PARK_CHARGES = tuple(f"park_{half}_{code}_{decision}_fc" for code, halves in PARK_HALVES.items()
                     for half in halves for decision in PARK_DECISIONS)
STEP_CHARGES = tuple(f"step_{way}_{decision}_fc" for way in ("up", "down") for decision in STEP_DECISIONS)
DAC_PRINTED = (DAC_CHARGE, *DAC_PASSED, *PARK_CHARGES, *STEP_CHARGES)


def bench_deser(netlist, cut=DESER_CUT):
    """The deser subcircuit of a netlist as BENCH_DESER: the instances in cut
    dropped and the data of PROBE_FLOP on a new port PROBE before the supplies."""
    lines = netlist.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", DESER]]
    if len(starts) != 1:
        raise spice.SimulationError(f"the netlist defines {DESER} {len(starts)} times")
    start = starts[0]
    ends = [index for index in range(start, len(lines))
            if lines[index].lower().split()[:1] == [".ends"]]
    if not ends:
        raise spice.SimulationError(f"{DESER} has no .ends")
    body = lines[start:ends[0] + 1]

    dropped = {name.lower() for name in cut}
    kept, found, dropping = [], set(), False
    for line in body:
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        words = line.split()
        first = words[0].lower() if words else ""
        found.add(first)
        dropping = first in dropped
        if dropping:
            continue
        if first == PROBE_FLOP.lower():
            line = " ".join([words[0], PROBE, *words[2:]])
        kept.append(line)
    missing = [name for name in (*cut, PROBE_FLOP) if name.lower() not in found]
    if missing:
        raise spice.SimulationError(f"{DESER} has no " + ", ".join(missing))

    ports = kept[0].split()[2:]
    if ports[-2:] != ["vdd", "vss"]:
        raise spice.SimulationError(f"{DESER} does not end its ports with vdd vss")
    kept[0] = " ".join([".subckt", BENCH_DESER, *ports[:-2], PROBE, *ports[-2:]])
    kept[-1] = f".ends {BENCH_DESER}"
    return "\n".join(kept) + "\n"


def flop_states(netlist, deser):
    """An .ic line that sets FLOP_NODES high in every FLOP of deser in both BENCH_INSTANCES."""
    heads = [line.split() for line in netlist.splitlines() if line.lower().split()[:2] == [".subckt", FLOP]]
    if len(heads) != 1:
        raise spice.SimulationError(f"the netlist defines {FLOP} {len(heads)} times")
    start = netlist.lower().index(f".subckt {FLOP}")
    body = netlist[start:netlist.lower().index(".ends", start)]
    nodes = {word for line in body.splitlines()[1:] for word in line.split()[1:5]}
    missing = [node for node in FLOP_NODES if node not in nodes]
    if missing:
        raise spice.SimulationError(f"{FLOP} has no node " + ", ".join(missing))
    flops = [line.split()[0].lower() for line in deser.splitlines()
             if line[:1] in ("X", "x") and [word for word in line.split() if "=" not in word][-1] == FLOP]
    if not flops:
        raise spice.SimulationError(f"{BENCH_DESER} holds no {FLOP}")
    states = [f"v({instance}.{flop}.{node})={{vdd}}"
              for instance in BENCH_INSTANCES for flop in flops for node in FLOP_NODES]
    return "\n+ ".join([".ic " + " ".join(states[:4])] + [" ".join(states[k:k + 4]) for k in range(4, len(states), 4)]) + "\n"


def deck(corner, name, body_lines=(), cells=""):
    """A bench deck with the corner's header and cells, the shared circuit and its own part."""
    text = (BENCH / name).read_text()
    title, _, body = text.partition("\n")
    include = f".include {SHARED}\n"
    if body.count(include) != 1:
        raise spice.SimulationError(f"{name} does not include {SHARED} exactly once")
    body = body.replace(include, f".include {BENCH / SHARED}\n")
    if body_lines:
        if body.count(THRESHOLD_MARK) != 1:
            raise spice.SimulationError(f"{name} has no single threshold mark")
        body = body.replace(THRESHOLD_MARK, THRESHOLD_MARK + "".join(line + "\n" for line in body_lines))
    return "\n".join([title, f".include {corner['header']}", f".include {corner['netlist']}", cells + body])


def threshold_lines(figures):
    """The loop deck's lines that set the thresholds of the resolve codes, in volts."""
    lines = []
    for slot, code in enumerate(LOOP_CODES, FIRST_SLOT):
        name = f"threshold_{code}_mv"
        if name not in figures:
            raise spice.SimulationError(f"the threshold deck printed no {name}")
        volts = figures[name] / 1000
        if not 0.5 < volts < 2.0:
            raise spice.SimulationError(f"{name} = {figures[name]} is outside the supply")
        lines.append(f"let thr[{slot}] = {volts:.9g}")
    return lines


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise spice.SimulationError("no values to take the worst of")
    return max(values, key=abs)


def full_scale_step(dac):
    """mV a code from the DAC deck's own thresholds at codes 0 and 63.

    The charges are those of codes 14 to 52, and the table steepens towards
    the DAC's ends, so the full-scale step overstates their moves a little.
    """
    names = ("dac_threshold_0_mv", "dac_threshold_63_mv")
    missing = [name for name in names if name not in dac]
    if missing:
        raise spice.SimulationError("the DAC deck printed no " + ", ".join(missing))
    step = (dac[names[1]] - dac[names[0]]) / 63
    if not step > 0:
        raise spice.SimulationError(f"the DAC deck's threshold falls from code 0 to 63 ({step:.3g} mV a code)")
    return step


def dac_figures(dac):
    """The DAC deck's figures, its charges in mV of threshold at its own full-scale step."""
    missing = [name for name in DAC_PRINTED if name not in dac]
    if missing:
        raise spice.SimulationError("the DAC deck printed no " + ", ".join(missing))
    per_code = dac[DAC_CHARGE]
    if not per_code > 0:
        raise spice.SimulationError(f"no charge a code to convert ({per_code} fC)")
    step = full_scale_step(dac)

    def mv(name):
        return dac[name] / per_code * step

    figures = {name: dac[name] for name in DAC_PASSED}
    figures["dac_step_mv"] = step
    for code, halves in PARK_HALVES.items():
        for decision in PARK_DECISIONS:
            figures[f"park_{code}_{decision}_mv"] = worst(mv(f"park_{half}_{code}_{decision}_fc") for half in halves)
    figures["park_shift_mv"] = abs(worst(figures[f"park_{code}_{decision}_mv"]
                                         for code in PARK_HALVES for decision in PARK_DECISIONS))
    for way in ("up", "down"):
        for decision in STEP_DECISIONS:
            figures[f"step_{way}_{decision}_mv"] = mv(f"step_{way}_{decision}_fc")
    figures["step_settled_mv"] = abs(worst(figures[f"step_{way}_{decision}_mv"] for way in ("up", "down")
                                           for decision in STEP_DECISIONS if decision >= SETTLED_FROM))
    return figures


def case_slot(case):
    """The retime flop and data edge of a loop case: slicers 0 and 1 are even, up is rising."""
    code, edge = case.split("_")
    half = "even" if LOOP_CODES.index(int(code)) < 2 else "odd"
    return f"{half}_{'rise' if edge == 'up' else 'fall'}"


def retime_setup(loop):
    """Each slot's setup, midway between the latest data edge missed and the earliest caught."""
    setups = {}
    for slot in SETUP_SLOTS:
        names = [f"setup_{slot}_{bound}_ps" for bound in ("pass", "fail")]
        missing = [name for name in names if name not in loop]
        if missing:
            raise spice.SimulationError("the loop deck printed no " + ", ".join(missing))
        caught, missed = (loop[name] for name in names)
        if missed - caught > SETUP_RESOLUTION_PS:
            raise spice.SimulationError(f"retime flop {slot} missed data {missed} ps ahead of its "
                                        f"clock and caught it {caught} ps ahead")
        if caught - missed > SETUP_RESOLUTION_PS:
            raise spice.SimulationError(f"retime flop {slot} setup left between {missed} and {caught} ps")
        setups[slot] = (caught + missed) / 2
    return setups


def loop_slack(loop):
    """Slack of every loop case against the measured setup of its flop and edge, the
    smallest slack and the largest setup."""
    setups = retime_setup(loop)
    slack = {}
    for case in CASES:
        name = f"margin_{case}_ps"
        if name not in loop:
            raise spice.SimulationError(f"the loop deck printed no {name}")
        slack[f"loop_slack_{case}_ps"] = loop[name] - setups[case_slot(case)]
    return {"loop_slack_ps": min(slack.values()), **slack,
            "retime_setup_ps": max(setups.values()),
            **{f"retime_setup_{slot}_ps": value for slot, value in setups.items()}}


def report(threshold, loop):
    """The slicer bench's figures, each from the deck that measures it; a missing one fails."""
    figures = {}
    decks = ((THRESHOLD_FIGURES, threshold, "threshold"), (LOOP_FIGURES, loop, "loop"))
    for names, source, what in decks:
        missing = [name for name in names if name not in source]
        if missing:
            raise spice.SimulationError(f"the {what} deck printed no " + ", ".join(missing))
        for _, other, other_what in decks:
            twice = [name for name in names if other is not source and name in other]
            if twice:
                raise spice.SimulationError(f"the {what} and {other_what} decks both printed " + ", ".join(twice))
        figures.update({name: source[name] for name in names})
    figures.update(loop_slack(loop))
    return figures


def printout(figures, cpu_minutes):
    """The report's lines, with the bench's own CPU time as the last figure."""
    if cpu_minutes is None or not cpu_minutes > 0:
        raise spice.SimulationError(f"no CPU time measured for the bench ({cpu_minutes})")
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    return [*lines, f"bench_cpu_min = {cpu_minutes:.2f}"]


def run_deck(text, folder, name):
    """Run one deck and log its CPU time; returns its printed figures."""
    before = spice.cpu_minutes()
    log = spice.run(text, folder, name)
    print(f"{name}: {60 * (spice.cpu_minutes() - before):.1f} CPU s", flush=True)
    return spice.printed_figures(log)


def pin_deser(netlist):
    """BENCH_DESER as the deser's input gates and pin wires alone, with its ports."""
    pins, ports = quad.deser_pins(netlist)
    if ports[-2:] != ["vdd", "vss"]:
        raise spice.SimulationError(f"{DESER} does not end its ports with vdd vss")
    wrapper = [" ".join([".subckt", BENCH_DESER, *ports[:-2], PROBE, *ports[-2:]]),
               " ".join(["xpins", *quad.DESER_INPUTS, "vdd", "vss", "deser_pins"]),
               f".ends {BENCH_DESER}", ""]
    return pins + "\n".join(wrapper)


def slicer_bench(corner, netlist):
    folder = corner["dir"]
    deser = bench_deser(netlist)
    deser += flop_states(netlist, deser)
    threshold = run_deck(deck(corner, "slicer_threshold.sp", cells=deser), folder, "slicer_threshold")
    lines = threshold_lines(threshold)
    loop = run_deck(deck(corner, "slicer_loop.sp", lines, deser), folder, "slicer_loop")
    return report(threshold, loop)


def dac_bench(corner, netlist):
    # The DAC's charge loads no deser net, so the deser are their input gates.
    dac = run_deck(deck(corner, "slicer_dac.sp", cells=pin_deser(netlist)), corner["dir"], "slicer_dac")
    return dac_figures(dac)


BENCHES = {"slicer": slicer_bench, "dac": dac_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description="slicer quad and DAC benches")
    parser.add_argument("bench", nargs="?", default="slicer", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        corner = spice.corner()
        netlist = Path(corner["netlist"]).read_text()
        output = printout(BENCHES[args.bench](corner, netlist), spice.cpu_minutes())
    except spice.SimulationError as error:
        print(f"error: {error}")
        return 1
    print("\n".join(output))
    print(*spice.count_lines(), sep="\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

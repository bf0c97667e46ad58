# ------------------------------------------------------------------------------
# slicer.py                Slicer quad bench, thresholds, DFE loop, DAC
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from readeq import spice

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
LOOP_FIGURES = ("resolve_ps", *(f"resolve_{case}_ps" for case in CASES),
                "loop_slack_ps", *(f"loop_slack_{case}_ps" for case in CASES),
                "clock_to_mux_ps", "clock_to_retime_ps", "mux_ps", "mux_data_ps", "mux_select_ps",
                "power_uw", "quad_supply_uw", "dac_supply_uw")

# The loop deck's deser keep every device on the nets it times (the quad's
# outputs, both clocks, the late clocks and the retime flops). The word and
# observation registers, the divide-by-8 and the rclk drivers load none of
# those nets and cost about half the deck's CPU time, so they are cut from the cell.
DESER = "deser"
LOOP_DESER = "deser_loop"
DESER_CUT = ("Xdiv8", "Xeighthb", "Xloadb", "Xrclk200", "Xrclk100",
             "Xword3", "Xword2", "Xword1", "Xword0", "Xobs1", "Xobs0", "Cwload", "Cwword")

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


def loop_deser(netlist):
    """The deser subcircuit of a netlist without the DESER_CUT instances, as LOOP_DESER."""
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

    cut = {name.lower() for name in DESER_CUT}
    kept, found, dropping = [], set(), False
    for line in body:
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        first = line.split()[0].lower() if line.split() else ""
        dropping = first in cut
        if dropping:
            found.add(first)
        else:
            kept.append(line)
    missing = [name for name in DESER_CUT if name.lower() not in found]
    if missing:
        raise spice.SimulationError(f"{DESER} has no " + ", ".join(missing))

    ports = kept[0].split()[2:]
    kept[0] = " ".join([".subckt", LOOP_DESER, *ports])
    kept[-1] = f".ends {LOOP_DESER}"
    return "\n".join(kept) + "\n"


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


def dac_figures(dac, lsb_mv):
    """The DAC deck's figures, its charges in mV of threshold at lsb_mv a code."""
    missing = [name for name in DAC_PRINTED if name not in dac]
    if missing:
        raise spice.SimulationError("the DAC deck printed no " + ", ".join(missing))
    per_code = dac[DAC_CHARGE]
    if not per_code > 0 or not lsb_mv > 0:
        raise spice.SimulationError(f"no step to convert charge ({per_code} fC, {lsb_mv} mV a code)")

    def mv(name):
        return dac[name] / per_code * lsb_mv

    figures = {name: dac[name] for name in DAC_PASSED}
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


def report(threshold, loop, dac):
    """The bench's figures, each from the deck that measures it; a missing one fails."""
    figures = {}
    decks = ((THRESHOLD_FIGURES, threshold, "threshold"), (LOOP_FIGURES, loop, "loop"), (DAC_PRINTED, dac, "DAC"))
    for names, source, what in decks:
        missing = [name for name in names if name not in source]
        if missing:
            raise spice.SimulationError(f"the {what} deck printed no " + ", ".join(missing))
        for _, other, other_what in decks:
            twice = [name for name in names if other is not source and name in other]
            if twice:
                raise spice.SimulationError(f"the {what} and {other_what} decks both printed " + ", ".join(twice))
    figures.update({name: threshold[name] for name in THRESHOLD_FIGURES})
    figures.update({name: loop[name] for name in LOOP_FIGURES})
    figures.update(dac_figures(dac, threshold["lsb_mv"]))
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


def main(argv=None):
    argparse.ArgumentParser(description="slicer quad bench").parse_args(argv)
    try:
        corner = spice.corner()
        folder = corner["dir"]
        threshold = run_deck(deck(corner, "slicer_threshold.sp"), folder, "slicer_threshold")
        lines = threshold_lines(threshold)
        cut = loop_deser(Path(corner["netlist"]).read_text())
        loop = run_deck(deck(corner, "slicer_loop.sp", lines, cut), folder, "slicer_loop")
        # Decks run one at a time. A run started beside another keeps its slot
        # until it is read, so corners that each wait for a second slot stall.
        dac = run_deck(deck(corner, "slicer_dac.sp"), folder, "slicer_dac")
        output = printout(report(threshold, loop, dac), spice.cpu_minutes())
    except spice.SimulationError as error:
        print(f"error: {error}")
        return 1
    print("\n".join(output))
    print(*spice.count_lines(), sep="\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

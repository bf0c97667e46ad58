# ------------------------------------------------------------------------------
# offset.py                Mismatch offset and trim of one slicer
# ------------------------------------------------------------------------------

import os
import re
import sys
import time

from readeq import spice, waveform

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

UI = 625e-12
PERIOD = 2 * UI
FIRST_EDGE = 300e-12
CLOCK_EDGE = 50e-12
CLOCK_OHM = 100
SOURCE_OHM = 25
TIME_STEP = "10p"

# Main tap of vref_gen and its output impedance at typical: 29 of 41 ladder
# units, 1409 ohm at the tap with 3.6 pF, 440 ohm of select switch and
# 7.3 pF at vref_e. The cell itself more than doubles the cost of a point.
REFERENCE_TAP = 29 / 41
LADDER_OHM = 1409
TAP_FARAD = "3.6p"
SELECT_OHM = 440
VREF_FARAD = "7.3p"

# Each decision is read just before the next clock edge, as the deser
# retimes it, and a transient stops just after the last one.
READ_AHEAD = 60e-12
STOP_LATE = 150e-12

# ------------------------------------------------------------------------------
# Search settings
# ------------------------------------------------------------------------------

MIDSCALE = 32
TOP_CODE = 63
DNL_CODES = range(28, 37)
SEARCH_DECISIONS = 2
OFFSET_SPANS = (0.064, 0.256)           # din bracket half-widths tried in turn (V)
RESIDUAL_SPANS = (0.016, 0.064, 0.256)
RESOLUTION = 1e-3
# a bracket of 32 mV halved five times must end at 1 mV despite rounding
ROUNDING = 1e-9

# Reset values of the logic's calibration registers. A step counts the
# observation bit twice in each of CAL_WORDS words.
CAL_WORDS = 8
OBSERVATIONS = 2 * CAL_WORDS
STEPS = 8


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


def trim_search(ones_at, measure_words=CAL_WORDS):
    """The offset code as the logic's calibration finds it.

    ones_at(code) counts the ones among the 2 x measure_words observation
    bits at that code. Returns (code, pinned, [(trial, ones), ...]).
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
        if not 0 <= ones <= 2 * measure_words:
            raise SearchError(f"{ones} ones counted of {2 * measure_words} bits")
        trials.append((trial, ones))

        # a majority of ones means the code is below the flip
        if step == 0:
            above_low = ones <= measure_words
        elif step == 1:
            pinned = above_low or ones > measure_words
        elif ones > measure_words:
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


def code_bits(code):
    """The six bits of a code, most significant first."""
    if int(code) != code or not 0 <= code <= TOP_CODE:
        raise ValueError(f"code {code} outside 0 to {TOP_CODE}")
    return [(int(code) >> bit) & 1 for bit in range(5, -1, -1)]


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


def read_times(rises, count):
    """Times to read count decisions, one before each following clock edge.

    rises are the clock's rising crossings of a run; only those of its
    first count cycles are decisions.
    """
    taken = [rise for rise in rises if rise < FIRST_EDGE + count * PERIOD]
    if len(taken) != count:
        raise SearchError(f"{len(taken)} clock edges where {count} were expected")
    return [rise + PERIOD - READ_AHEAD for rise in taken]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(corner):
    vdd = corner["vdd"]
    codes = "\n".join(f"vcode{bit}   code{bit}      0  {vdd if value else 0}"
                      for bit, value in zip(range(5, -1, -1), code_bits(MIDSCALE)))
    return f"""* finch-readeq slicer offset bench
.include {corner['header']}
.include {corner['netlist']}

* supply
vdd_ip   vdd        0  {vdd}

* clock through two kit inverters
vclock   clock_src  0  PULSE(0 {vdd} {FIRST_EDGE:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {UI - CLOCK_EDGE:.4e} {PERIOD:.4e})
rclock   clock_src  clock_in  {CLOCK_OHM}
xclkp1   clock_mid  clock_in  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={{2*0.29}} as={{2*0.29}} pd={{2*(2+0.29)}} ps={{2*(2+0.29)}}
xclkn1   clock_mid  clock_in  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={{1*0.29}} as={{1*0.29}} pd={{2*(1+0.29)}} ps={{2*(1+0.29)}}
xclkp2   clk        clock_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad={{8*0.29}} as={{8*0.29}} pd={{2*(8+0.29)}} ps={{2*(8+0.29)}}
xclkn2   clk        clock_mid 0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={{4*0.29}} as={{4*0.29}} pd={{2*(4+0.29)}} ps={{2*(4+0.29)}}
cwclk    clk        0  10f

* DAC, slicer and its latch
xbias    ibias3 ibias2 ibias1 ibias0 vdd 0 dac_bias
xdac     code5 code4 code3 code2 code1 code0 inj_p inj_n ibias0 vdd 0 dac6
xarm     clk din vref_e outp outn inj_p inj_n vdd 0 slicer_quad_strongarm
xsr      outp outn s sb vdd 0 slicer_quad_latch
cwop     outp       0  0.5f
cwon     outn       0  0.5f
cwsb     sb         0  2f
cmux     sb         0  12f
cobs     s          0  8f

* far end and pad
vfar     far        0  {REFERENCE_TAP * vdd:.6f}
rfar     far        pad  {SOURCE_OHM}
xpad     pad din vdd 0 dq_pad
cwdin    din        0  28f

* main tap and select switch of vref_gen
vladder  ladder     0  {REFERENCE_TAP * vdd:.6f}
rladder  ladder     tap  {LADDER_OHM}
ctap     tap        0  {TAP_FARAD}
rselect  tap        vref_e  {SELECT_OHM}
cvref    vref_e     0  {VREF_FARAD}

* code bits
{codes}
.end
"""


# ------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------

VECTORS = ("v(clk)", "v(s)")
OUTPUTS = ("@m.xdac.xfeedn.msky130_fd_pr__nfet_01v8[id]",
           "@m.xdac.xfeedp.msky130_fd_pr__nfet_01v8[id]")
# The session's own .tran card runs to this bound, and every transient stops
# on a breakpoint well before it, so the card sets only the time step.
LONGEST = 1e-6


class Bench:
    """A pipe-mode session on the deck; every transient starts from the operating point."""

    def __init__(self, corner, folder):
        self.vdd = corner["vdd"]
        self.folder = folder
        self.session = spice.Session(deck(corner), folder, "offset", f"{TIME_STEP} {LONGEST:.4e}")
        self.session.command("save " + " ".join(VECTORS))
        self.runs = 0
        self.points = 0
        self.decisions = 0
        self.cpu = float("nan")
        self.vref = self.reference()

    def set_code(self, code):
        self.session.command(*(f"alter vcode{bit} dc={self.vdd * value}"
                               for bit, value in zip(range(5, -1, -1), code_bits(code))))

    def set_din(self, level):
        self.session.command(f"alter vfar dc={level:.7f}")

    def reference(self):
        """vref_e (V) at the operating point."""
        text = self.session.command("delete all", "op", "print v(vref_e)")
        return read_values(text, ["v(vref_e)"])[0]

    def decide(self, count):
        """The latch's decisions on count clock edges from the operating point."""
        self.runs += 1
        data = self.folder / f"offset_{self.runs}.txt"
        stop = FIRST_EDGE + count * PERIOD + STOP_LATE
        self.session.command("delete all", f"stop when time > {stop:.6e}", "run",
                             f"wrdata {data} " + " ".join(VECTORS))
        wave = waveform.read_wrdata(data, VECTORS)
        if not os.environ.get("READEQ_KEEP"):
            data.unlink()
        self.points += len(wave["time"])
        rises = waveform.crossings(wave["time"], wave["v(clk)"], self.vdd / 2, "rising")
        levels = waveform.interpolate(wave["time"], wave["v(s)"], read_times(rises, count))
        self.decisions += count
        return decisions(levels, self.vdd)

    def threshold(self, code, spans):
        """din level (V) at which the slicer flips at a code."""
        self.set_code(code)

        def above(level):
            self.set_din(level)
            return self.decide(SEARCH_DECISIONS)[-1] == 1

        return threshold_search(above, self.vref, spans)

    def trim(self):
        """The logic's search, each trial counting its observation bits at din = vref.

        The operating point at the trial code stands in for the logic's
        settle words, and 16 consecutive decisions for its one in four
        (design note 52 gives the A/B).
        """
        self.set_din(self.vref)

        def ones_at(code):
            self.set_code(code)
            return sum(self.decide(OBSERVATIONS))

        return trim_search(ones_at)

    def dac_current(self, code):
        """I(inj_n) - I(inj_p) (A) at the operating point."""
        self.set_code(code)
        text = self.session.command("delete all", "op", "print " + " ".join(OUTPUTS))
        into_n, into_p = read_values(text, OUTPUTS)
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
    offset = bench.threshold(MIDSCALE, OFFSET_SPANS) - bench.vref
    code, pinned, trials = bench.trim()
    residual = bench.threshold(code, RESIDUAL_SPANS) - bench.vref
    currents = [bench.dac_current(one) for one in DNL_CODES]
    for step, (trial, ones) in enumerate(trials):
        print(f"trim step {step}: code {trial}, {ones} of {OBSERVATIONS} observation bits high")
    return {
        "offset_mv": 1e3 * offset,
        "trim_code": code,
        "trim_pinned": int(pinned),
        "residual_mv": 1e3 * abs(residual),
        "residual_signed_mv": 1e3 * residual,
        "dnl_max_lsb": dnl(currents),
        "dac_lsb_na": 1e9 * (currents[-1] - currents[0]) / (len(currents) - 1),
    }


def main():
    corner = spice.corner()
    began = time.monotonic()
    try:
        with Bench(corner, corner["dir"]) as bench:
            figures = measure(bench)
    except (SearchError, spice.SimulationError, waveform.WaveformError) as error:
        print(f"slicer_offset failed: {error}", file=sys.stderr)
        return 1
    figures |= {"transients": bench.runs, "decisions": bench.decisions,
                "points": bench.points, "ngspice_cpu_s": bench.cpu}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(*spice.count_lines(), sep="\n")
    print(f"slicer_offset: {time.monotonic() - began:.1f} s wall", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

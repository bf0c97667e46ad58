# ------------------------------------------------------------------------------
# training_cases.py       cocotb cases of the training logic
# ------------------------------------------------------------------------------

import json
import os
import pickle
import sys
from pathlib import Path

import numpy as np

import cocotb
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))
import reference  # noqa: E402
from readeq import model  # noqa: E402

PATTERNS = ("idle", "prbs7", "marker", "idle")
STATES = ("IDLE", "CAL_WAKE", "CAL", "BURST_WAKE", "COARSE", "LOCK", "LMS", "FINE", "ALIGN", "DONE", "FAIL")
UI = 625e-12
WORD_PS = 5000
LIMIT_US = 1500.0

OUTPUTS = ("code", "dly", "sel_e", "sel_o", "cal_en", "ck_sel", "odt_en_n", "div_rst",
           "pattern", "word", "word_valid", "train_done", "train_error", "prdata", "pready", "pslverr")

# register addresses
CONTROL, STATUS, CYCLES = 0x000, 0x004, 0x008
CAL_FLAGS, LEVEL_FLAGS, SUM_FLAGS, DQ_FLAGS = 0x010, 0x014, 0x018, 0x01C
SWEEP, RATIO = 0x040, 0x04C
DQ_BASE = 0x100


# ------------------------------------------------------------------------------
# Job
# ------------------------------------------------------------------------------

def load_job():
    """The job pickled by readeq.logic: blocks, DQ parameters and case settings."""
    with open(os.environ["LOGIC_JOB"], "rb") as handle:
        return pickle.load(handle)


def unknown_bits(handle):
    return sum(1 for character in str(handle.value).lower() if character in "xz")


# ------------------------------------------------------------------------------
# APB
# ------------------------------------------------------------------------------

async def apb_write(dut, address, data):
    await RisingEdge(dut.clk)
    dut.psel.value = 1
    dut.pwrite.value = 1
    dut.paddr.value = address
    dut.pwdata.value = data
    dut.penable.value = 0
    await RisingEdge(dut.clk)
    dut.penable.value = 1
    await RisingEdge(dut.clk)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0


async def apb_read(dut, address):
    await RisingEdge(dut.clk)
    dut.psel.value = 1
    dut.pwrite.value = 0
    dut.paddr.value = address
    dut.penable.value = 0
    await RisingEdge(dut.clk)
    dut.penable.value = 1
    await ReadOnly()
    text = str(dut.prdata.value).lower()
    if any(character in "xz" for character in text):
        dut._log.warning(f"register {address:#05x} reads {text}")
        apb_read.unknown += sum(character in "xz" for character in text)
    value = int(text.replace("x", "0").replace("z", "0"), 2)
    await RisingEdge(dut.clk)
    dut.psel.value = 0
    dut.penable.value = 0
    return value


apb_read.unknown = 0


def signed8(value):
    return value - 256 if value & 0x80 else value


# ------------------------------------------------------------------------------
# Slices: eight model DQs behind one strobe timing
# ------------------------------------------------------------------------------

# reasons of rq_bench for a new batch
EXHAUSTED, CHANGED, HELD, TRACE = 1, 2, 3, 4
TRACE_US = 0.5

# controls that move a DQ's samples rather than only its thresholds
SAMPLING = ("dly", "cal_en", "ck_sel", "odt_en_n", "div_rst", "pattern")
DEPTH = 64
FIRST_BATCH = 8


def decoded(raw):
    """The link model's controls of each DQ from rq_bench's control vector."""
    code = raw & (1 << 192) - 1
    dly = raw >> 192 & (1 << 56) - 1
    rest = raw >> 248
    common = dict(sel_e=rest & 3, sel_o=rest >> 2 & 3, cal_en=rest >> 4 & 1, ck_sel=rest >> 5 & 1,
                  odt_en_n=rest >> 6 & 1, div_rst=rest >> 7 & 1, pattern=PATTERNS[rest >> 8 & 3])
    return [dict(common, codes=[(code >> (24 * d + 6 * k)) & 63 for k in range(4)], dly=(dly >> (7 * d)) & 127)
            for d in range(8)]


class Stream:
    """One DQ's model and the words it has made that the bench has not used yet."""

    def __init__(self, dq):
        self.dq = dq
        self.snapshot = None
        self.controls = None
        self.used = 0
        self.last = 0
        self.q = np.zeros(0, dtype=np.uint8)
        self.obs = np.zeros(0, dtype=np.uint8)
        self.samples = np.zeros((0, 8))

    def use(self, count):
        if count:
            # the word's last decision, odd q3, is the low bit of its packed q
            self.last = int(self.q[count - 1]) & 1
        self.used += count
        self.q, self.obs, self.samples = self.q[count:], self.obs[count:], self.samples[count:]

    def follow(self, controls):
        """Bring the words not yet used in line with new controls, at the start of a pair."""
        if not self.q.size:
            self.controls = controls
            return False
        if self.used and all(controls[key] == self.controls[key] for key in SAMPLING):
            self.controls = controls
            self.pack(*self.dq.retuned(controls, self.samples, self.last))
            return False
        self.take_back()
        return True

    def take_back(self):
        """Return the model to the end of the last pair of words begun."""
        if not self.q.size:
            return
        whole, last = self.used, self.last
        if self.used % 2:
            whole, last = self.used + 1, int(self.q[0]) & 1
        if whole < self.used + self.q.size:
            self.dq.resume(self.snapshot, self.controls, whole, last)
        self.q, self.obs, self.samples = self.q[:0], self.obs[:0], self.samples[:0]

    def make(self, controls, count):
        self.snapshot, self.controls, self.used = self.dq.snapshot(), controls, 0
        q, obs, self.samples = self.dq.paired_words(controls, count // 2)
        self.pack(q, obs)

    def pack(self, q, obs):
        self.q = np.packbits(q, axis=1)[:, 0]
        self.obs = np.packbits(obs, axis=1, bitorder="little")[:, 0]


class Slices:
    """Batches of model words for rq_bench, which clocks them into the DQs.

    The model is asked for words in pairs, each at the controls of its
    first word, and paired_words() makes many pairs at once with exactly
    the words, noise and state of pair-by-pair calls.

    The bench asks for a batch when the last one is used up, when a control
    has changed at the start of a pair, when a point of the trace is due,
    and for each word clock while the dividers are held. A DQ whose
    threshold codes changed decides the words it made ahead again from
    their samples, one whose sampling changed takes them back, and the
    others keep theirs for the next batches.
    """

    def __init__(self, dut, dqs, parked=None):
        self.dut = dut
        self.streams = [Stream(dq) for dq in dqs]
        self.parked = 0
        self.park_rule = parked
        self.trace = []
        self.last_trace = -1.0
        self.size = FIRST_BATCH
        self.requests = {EXHAUSTED: 0, CHANGED: 0, HELD: 0, TRACE: 0}
        self.remade = 0
        self.first_fall = None

    def state(self):
        return STATES[int(self.dut.top.sequencer.state.value)]

    def active(self):
        return [stream for d, stream in enumerate(self.streams) if not self.parked >> d & 1]

    async def run(self):
        dut = self.dut
        dut.strobe_on.value = 1
        self.first_fall = cocotb.utils.get_sim_time("ps") + WORD_PS
        if self.park_rule:
            cocotb.start_soon(self.park())
        while True:
            await dut.asked.value_change
            asked = int(dut.asked.value)
            reason = int(dut.reason.value)
            self.requests[reason] += 1
            raw = int(dut.controls.value)
            controls = decoded(raw)
            taken = int(dut.taken.value)
            for stream in self.active():
                stream.use(taken)

            if reason == HELD:
                for stream, control in zip(self.streams, controls):
                    if stream in self.active():
                        stream.take_back()
                        stream.dq.words(control, 1)
                dut.count.value = 0
            else:
                now = cocotb.utils.get_sim_time("us")
                if now - self.last_trace >= TRACE_US:
                    self.last_trace = now
                    self.trace.append((now, [(c["codes"], c["dly"]) for c in controls]))
                    # the bench asks again from a nanosecond before the next point is due
                    dut.trace_due.value = max(0, int((now + TRACE_US) * 1e3) - 1)
                self.fill(controls, reason)
                dut.seen.value = raw
            dut.answered.value = asked

    def fill(self, controls, reason):
        """Load the bench with as many words as every DQ has ready, making more where none are left."""
        active = self.active()
        for stream, control in zip(self.streams, controls):
            if stream in active and stream.controls != control:
                self.remade += stream.follow(control)
        if reason == EXHAUSTED:
            self.size = min(2 * self.size, DEPTH)
        elif reason == CHANGED:
            self.size = FIRST_BATCH
        for stream, control in zip(self.streams, controls):
            if stream in active and not stream.q.size:
                stream.make(control, self.size)
        count = min((stream.q.size for stream in active), default=0)

        q_bytes = np.zeros((count, 8), dtype=np.uint8)
        obs_nibbles = np.zeros((count, 8), dtype=np.uint8)
        for d, stream in enumerate(self.streams):
            if stream in active:
                q_bytes[:, d] = stream.q[:count]
                obs_nibbles[:, d] = stream.obs[:count]
        obs_bytes = obs_nibbles[:, 0::2] | obs_nibbles[:, 1::2] << 4
        self.dut.q_batch.value = int.from_bytes(q_bytes.tobytes(), "little")
        self.dut.obs_batch.value = int.from_bytes(obs_bytes.tobytes(), "little")
        self.dut.count.value = count

    async def park(self):
        """Park one DQ's strobe once the sequencer has been in a state for a while.

        The rule is judged at the falling edges of the word clock on which
        words are taken, from the first such edge in the state, and the
        strobe stops from the next rising edge.
        """
        rule, dut = self.park_rule, self.dut
        after = rule.get("after_us", 0.0)
        since = None
        while True:
            if self.state() != rule["state"]:
                await dut.top.sequencer.state.value_change
            now = cocotb.utils.get_sim_time("ps")
            wait = (self.first_fall - now) % WORD_PS or WORD_PS
            if since is not None and after > 0:
                # skip to two edges before the rule can hold
                due = round((since + after) * 1e6) - 2 * WORD_PS
                wait += max(0, (due - now - wait) // WORD_PS * WORD_PS)
            await Timer(wait, unit="ps")
            if self.state() != rule["state"] or not int(dut.enabled.value):
                continue
            now = cocotb.utils.get_sim_time("us")
            if since is None:
                since = now
            if now - since >= after:
                break
        self.parked |= 1 << rule["dq"]
        dut.parked.value = self.parked


# ------------------------------------------------------------------------------
# Bring-up
# ------------------------------------------------------------------------------

async def reset(dut):
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    # reset is asserted after time zero so that every flop sees its edge
    dut.rst_n.value = 1
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await Timer(55, unit="ns")
    dut.rst_n.value = 1
    await Timer(20, unit="ns")


def step_ratio(blocks, half):
    mission = np.asarray(blocks["thresholds"]["mission"])
    training = np.asarray(blocks["thresholds"]["training"])
    slicers = (0, 1) if half == 0 else (2, 3)
    ratios = [(training[k, 40] - training[k, 24]) / (mission[k, 40] - mission[k, 24]) for k in slicers]
    return int(round(np.mean(ratios) * 256))


async def read_results(dut):
    status = await apb_read(dut, STATUS)
    result = dict(
        status=status,
        busy=status & 1, done=status >> 1 & 1, error=status >> 2 & 1, timed_out=status >> 3 & 1,
        align_ok=status >> 4 & 1, timeout_state=STATES[status >> 12 & 15], state=STATES[status >> 16 & 15],
        iterations=status >> 20 & 15, active=status >> 24 & 255,
        cycles=await apb_read(dut, CYCLES),
        cal_flags=await apb_read(dut, CAL_FLAGS),
        level_flags=await apb_read(dut, LEVEL_FLAGS),
        sum_flags=await apb_read(dut, SUM_FLAGS),
        dq_flags=await apb_read(dut, DQ_FLAGS),
        dqs=[],
    )
    for d in range(8):
        codes = await apb_read(dut, DQ_BASE + 16 * d)
        offsets = await apb_read(dut, DQ_BASE + 16 * d + 4)
        taps = await apb_read(dut, DQ_BASE + 16 * d + 8)
        errors = await apb_read(dut, DQ_BASE + 16 * d + 12)
        result["dqs"].append(dict(
            codes=[codes >> (8 * k) & 63 for k in range(4)],
            offsets=[offsets >> (8 * k) & 63 for k in range(4)],
            h1=signed8(taps & 255), centre=signed8(taps >> 8 & 255), dly=taps >> 16 & 127,
            bit_slip=taps >> 24 & 15, word_slip=taps >> 28 & 3, errors=errors))
    result["training_us"] = result["cycles"] * 0.01
    return result


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def expected_offsets(blocks, parameters):
    return [reference.offset_code(blocks, k, parameters["offset_mv"][k], parameters["step_scale"][k])
            for k in range(4)]


def check(job, blocks, result, aligned_words):
    case = job["case"]
    kind = case.get("check", "train")
    misses = []

    def expect(condition, text):
        if not condition:
            misses.append(text)

    if kind == "train":
        return misses

    if kind == "parked":
        expect(result["timed_out"], "no time-out with the strobe parked")
        expect(result["timeout_state"] in (case["park_state"], "CAL_WAKE", "BURST_WAKE"),
               f"time-out in {result['timeout_state']}, parked in {case['park_state']}")
        expect(not (result["active"] >> case["park_dq"] & 1), "parked DQ still shows strobe activity")
        return misses

    expect(result["done"] and not result["timed_out"],
           f"training did not finish (state {result['state']}, time-out in {result['timeout_state']})")

    if kind == "no_window":
        expect(result["dq_flags"] & 0xFF == 0xFF, f"no-window flags {result['dq_flags'] & 0xFF:#04x}, not 0xff")
        return misses

    if kind == "offset_beyond_trim":
        bit = 4 * case["dq"] + case["slicer"]
        expect(result["cal_flags"] >> bit & 1, "pinned offset not flagged")
        expect(result["cal_flags"] & ~(1 << bit) == 0, f"other calibration flags {result['cal_flags']:#010x}")
        return misses

    if kind == "level_flag":
        bit = 4 * case["dq"] + case["slicer"]
        expect(result["level_flags"] >> bit & 1, "level at the DAC rail not flagged")
        return misses

    if kind == "sum_flag":
        bit = 4 * case["dq"] + case["slicer"]
        expect(result["sum_flags"] >> bit & 1, "code sum below zero not flagged")
        dq = result["dqs"][case["dq"]]
        expect(dq["codes"][case["slicer"]] == 0, f"clamped code {dq['codes'][case['slicer']]}, not 0")
        return misses

    # normal training and the start-code cases
    expect(result["align_ok"], "words not aligned across the DQs")
    expect(result["cal_flags"] == 0 and result["level_flags"] == 0 and result["sum_flags"] == 0
           and result["dq_flags"] & 0xFF == 0,
           f"flags set: cal {result['cal_flags']:#x} level {result['level_flags']:#x} "
           f"sum {result['sum_flags']:#x} window {result['dq_flags'] & 0xFF:#x}")
    expect(result["training_us"] <= 2000, f"training took {result['training_us']:.1f} us")
    if aligned_words:
        rows = {tuple(row) for row in aligned_words}
        expect(all(len(set(row)) == 1 for row in rows), "aligned words differ between DQs")
    tolerance = 0.05 if kind == "centre" else 0.1
    for d, parameters in enumerate(job["dqs"]):
        dq = result["dqs"][d]
        wanted = expected_offsets(blocks, parameters)
        for k in range(4):
            expect(abs(dq["offsets"][k] - wanted[k]) <= 1,
                   f"DQ{d} slicer {k} offset code {dq['offsets'][k]}, expected {wanted[k]}")
        try:
            centre, h1_volts = reference.model_centre(blocks, parameters["skew_ps"])
        except model.ModelError as error:
            misses.append(f"DQ{d}: the model finds no eye ({error})")
            continue
        step = np.mean([reference.mission_step(blocks, k, parameters["step_scale"][k]) for k in range(4)])
        # either of two eyes one UI apart is a good centre, because the marker aligns the words
        table = np.asarray(blocks["table"])
        offset_ui = (table[dq["dly"], 1] - table[int(centre), 1]) / UI
        offset_ui -= round(offset_ui)
        expect(abs(offset_ui) <= tolerance,
               f"DQ{d} delay code {dq['dly']}, model eye centre {centre} ({offset_ui:+.3f} UI off)")
        expect(abs(dq["h1"] - h1_volts / step) <= 1,
               f"DQ{d} h1 {dq['h1']} codes, model {h1_volts / step:.2f} at the eye centre")
    return misses


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

@cocotb.test()
async def training(dut):
    job = load_job()
    case = job["case"]
    if case.get("check") == "reset":
        await reset_case(dut, job)
        return
    blocks = job["blocks"]
    dqs = [model.Dq(blocks, p["seed"], offset_mv=tuple(p["offset_mv"]), skew_ps=p["skew_ps"],
              step_scale=tuple(p["step_scale"]), divider_phase=p["divider_phase"]) for p in job["dqs"]]

    await reset(dut)
    park = None
    if "park_dq" in case:
        park = dict(dq=case["park_dq"], state=case["park_state"], after_us=case.get("park_after_us", 0.0))
    slices = Slices(dut, dqs, park)
    cocotb.start_soon(slices.run())

    await apb_write(dut, RATIO, step_ratio(blocks, 0) | step_ratio(blocks, 1) << 16)
    start = case.get("start_code", 64)
    await apb_write(dut, SWEEP, start | 64 << 8 | 6 << 16 | 6 << 24)
    await apb_write(dut, CONTROL, 1)

    # aligned words of the last marker words
    aligned = []
    started = cocotb.utils.get_sim_time("ps")
    previous = None
    while (elapsed := cocotb.utils.get_sim_time("ps") - started) < LIMIT_US * 1e6:
        # outside ALIGN only a change of state matters; in it, every clock edge
        at_edge = previous == "ALIGN"
        if at_edge:
            await RisingEdge(dut.clk)
        else:
            await First(dut.top.sequencer.state.value_change, Timer(round(LIMIT_US * 1e6 - elapsed), unit="ps"))
        state = slices.state()
        if state != previous:
            dut._log.info(f"state {state}, dly {[(int(dut.dly.value) >> 7 * d) & 127 for d in range(8)]}")
            previous = state
        if at_edge and state == "ALIGN" and int(dut.top.valid.value):
            word = int(dut.word.value)
            aligned.append([word >> (16 * d) & 0xFFFF for d in range(8)])
            aligned = aligned[-8:]
        if state in ("DONE", "FAIL"):
            break

    dut._log.info("batches: " + ", ".join(f"{name} {slices.requests[reason]}" for name, reason in
                                        (("used up", EXHAUSTED), ("controls changed", CHANGED), ("held", HELD),
                                         ("trace", TRACE)))
                  + f", DQs remade {slices.remade}")
    result = await read_results(dut)
    result["aligned"] = aligned
    result["trace"] = slices.trace
    result["misses"] = check(job, blocks, result, aligned)
    result["unknown_outputs"] = 0
    Path(os.environ["LOGIC_RESULT"]).write_text(json.dumps(result))


async def reset_case(dut, job):
    """Reset with no strobe, then a start that must end by time-out, all outputs known."""
    await reset(dut)
    await Timer(200, unit="ns")
    unknown = sum(unknown_bits(getattr(dut, name)) for name in OUTPUTS)
    await apb_write(dut, 0x020, 4)
    await apb_write(dut, CONTROL, 1)
    await Timer(2, unit="us")
    for _ in range(200):
        await RisingEdge(dut.clk)
        await ReadOnly()
        unknown += sum(unknown_bits(getattr(dut, name)) for name in OUTPUTS)
    await Timer(1, unit="ns")
    result = await read_results(dut)
    unknown += apb_read.unknown
    result["unknown_outputs"] = unknown
    result["misses"] = []
    if unknown:
        result["misses"].append(f"{unknown} unknown output bits")
    if not result["timed_out"]:
        result["misses"].append("no time-out without a strobe")
    Path(os.environ["LOGIC_RESULT"]).write_text(json.dumps(result))

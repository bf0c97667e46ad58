# ------------------------------------------------------------------------------
# lane.py                  Lane bench: block runs, codes, PRBS7 lane
# ------------------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from readeq import compare, decks, energy, eye, spice, waveform
from readeq.decks import UI, START
from readeq.prbs import prbs7, prbs9, prbs11

CK_PERIOD = 2 * UI
PULSE_BITS = 136
LANE_BITS = 176
LEAD_UI = 16
SAR_CYCLES = 7
RAMP_SPAN = 0.32
RAMP_TIME = 100e-9
TABLE_SPLIT = 4


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def probe(lines, vectors, folder, name):
    data = folder / f"{name}.txt"
    return lines + [f"wrdata {data} " + " ".join(vectors)], data


def deck(corner, title, body, run, vectors, folder, name, channel=True):
    control, data = probe([run], vectors, folder, name)
    text = decks.preamble(corner, title, channel) + body + "\n" + spice.control(control, []) + "\n.end\n"
    return text, data


def simulate(corner, title, body, run, vectors, folder, name, channel=True):
    text, data = deck(corner, title, body, run, vectors, folder, name, channel)
    spice.run(text, folder, name)
    return waveform.read_wrdata(data, vectors)


def vref_nominal(corner):
    return 0.707 * corner["vdd"]


def sampled_decisions(wave, node, clock, vdd):
    """Slicer outputs read in the middle of each reset phase after an evaluation."""
    time = wave["time"]
    falls = waveform.crossings(time, wave[clock], vdd / 2, "falling")
    falls = falls[falls + UI / 2 < time[-1]]
    return waveform.interpolate(time, wave[node], falls + UI / 2) > vdd / 2


# ------------------------------------------------------------------------------
# Offset calibration: bracketing binary search, pad shunted to vref
# ------------------------------------------------------------------------------

def offset_search(corner, folder):
    vdd = corner["vdd"]
    codes = [0, 0, 0, 0]
    slicers = ["v(xlane.s0)", "v(xlane.s1)", "v(xlane.s2)", "v(xlane.s3)"]
    clocks = ["v(xlane.clk_e)", "v(xlane.clk_e)", "v(xlane.clk_o)", "v(xlane.clk_o)"]
    stop = START + (SAR_CYCLES + 2) * CK_PERIOD
    for bit in reversed(range(6)):
        trial = [code + (1 << bit) for code in codes]
        body = (decks.clock_source("ck", "ck", CK_PERIOD, START, SAR_CYCLES + 2, vdd)
                + decks.lane(0, trial, ck="ck", ck_sel="vdd", cal_en="vdd", odt_en_n="vdd"))
        wave = simulate(corner, "offset search step", body, f"tran 5p {stop:.4e}",
                        ["v(xlane.clk_e)", "v(xlane.clk_o)", *slicers], folder,
                        f"offset_{bit}", channel=False)
        for index in range(4):
            ones = sampled_decisions(wave, slicers[index].strip("v()").lower(),
                                     clocks[index].strip("v()").lower(), vdd)
            ones = ones[-SAR_CYCLES:]
            # still above its threshold: the threshold must rise
            if np.count_nonzero(ones) * 2 > len(ones):
                codes[index] = trial[index]
    # keep the code above the flip
    return [min(code + 1, 63) for code in codes]


# ------------------------------------------------------------------------------
# DAC thresholds: slow ramp at the pad, two codes per slicer
# ------------------------------------------------------------------------------

RAMP_CODES = ([16, 48, 16, 48], [48, 16, 48, 16])


def ramp_run(corner, folder, codes, name):
    vdd = corner["vdd"]
    vref = vref_nominal(corner)
    low, high = vref - RAMP_SPAN / 2, vref + RAMP_SPAN / 2
    stop = START + RAMP_TIME
    cycles = int(stop / CK_PERIOD) + 2
    body = (decks.clock_source("ck", "ck", CK_PERIOD, START, cycles, vdd)
            + decks.pwl_source("ramp", "pad", [(0, low), (START, low), (stop, high)])
            + decks.lane(0, codes, ck="ck", ck_sel="vdd", odt_en_n="vdd"))
    vectors = ["v(pad)", "v(xlane.vref_e)", "v(xlane.vref_o)", "v(xlane.clk_e)",
               "v(xlane.clk_o)", "v(xlane.s0)", "v(xlane.s1)", "v(xlane.s2)", "v(xlane.s3)"]
    wave = simulate(corner, "DAC threshold ramp", body, f"tran 5p {stop:.4e}", vectors,
                    folder, name, channel=False)
    thresholds = []
    for index in range(4):
        clock = "v(xlane.clk_e)" if index < 2 else "v(xlane.clk_o)"
        vref_node = "v(xlane.vref_e)" if index < 2 else "v(xlane.vref_o)"
        time = wave["time"]
        rises = waveform.crossings(time, wave[clock], vdd / 2, "rising")
        rises = rises[(rises > START) & (rises + 1.5 * UI < time[-1])]
        ones = waveform.interpolate(time, wave[f"v(xlane.s{index})"], rises + 1.5 * UI) > vdd / 2
        if ones.all() or not ones.any():
            raise spice.SimulationError(f"{name}: slicer {index} never flips on the ramp")
        first_one = int(np.argmax(ones))
        if ones[first_one:].mean() < 0.9 or ones[:first_one].any():
            raise spice.SimulationError(f"{name}: slicer {index} flips more than once on the ramp")
        din = waveform.interpolate(time, wave["v(pad)"], rises)
        ref = waveform.interpolate(time, wave[vref_node], rises)
        crossing = 0.5 * (din[first_one - 1] + din[first_one]) - ref[first_one]
        thresholds.append(crossing)
    return thresholds


def dac_table(corner, folder):
    """Slope and intercept of each slicer's threshold against its code."""
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(ramp_run, corner, folder, codes, f"ramp_{k}")
                for k, codes in enumerate(RAMP_CODES)]
        first, second = (run.result() for run in runs)
    table = []
    for index in range(4):
        code_a, code_b = RAMP_CODES[0][index], RAMP_CODES[1][index]
        slope = (second[index] - first[index]) / (code_b - code_a)
        table.append((slope, first[index] - slope * (code_a - 32)))
    return table


def threshold(table, index, code):
    slope, at_mid = table[index]
    return at_mid + slope * (code - 32)


# ------------------------------------------------------------------------------
# Aperture: where a slicer samples, against its clock crossing
# ------------------------------------------------------------------------------

def aperture(corner, folder):
    vdd = corner["vdd"]
    vref = vref_nominal(corner)
    step = 0.02
    cycles = 6
    stop = START + cycles * CK_PERIOD
    body_clock = decks.clock_source("ck", "ck", CK_PERIOD, START, cycles, vdd)
    fixed = decks.lane(0, [32] * 4, ck="ck", ck_sel="vdd", odt_en_n="vdd")

    def run(skew_even, skew_odd, name, clocks):
        # even half: rising step; odd half: falling step one UI later
        edge_e = clocks[0] + skew_even
        edge_o = clocks[1] + skew_odd
        points = [(0, vref - step), (edge_e - 10e-12, vref - step),
                  (edge_e + 10e-12, vref + step), (edge_o - 10e-12, vref + step),
                  (edge_o + 10e-12, vref - step), (stop, vref - step)]
        body = body_clock + decks.pwl_source("din", "pad", points) + fixed
        return simulate(corner, "aperture search", body, f"tran 2p {stop:.4e}",
                        ["v(xlane.clk_e)", "v(xlane.clk_o)", "v(xlane.s0)", "v(xlane.s1)",
                         "v(xlane.s2)", "v(xlane.s3)"], folder, name, channel=False)

    # reference run for the clock crossings
    reference_clocks = (START + 3 * CK_PERIOD - UI, START + 3 * CK_PERIOD)
    wave = run(0, 0, "aperture_clock", reference_clocks)
    time = wave["time"]
    rise_e = waveform.crossings(time, wave["v(xlane.clk_e)"], vdd / 2, "rising")
    rise_o = waveform.crossings(time, wave["v(xlane.clk_o)"], vdd / 2, "rising")
    edge_e = rise_e[rise_e > START + 2 * CK_PERIOD][0]
    edge_o = rise_o[rise_o > edge_e][0]

    low = np.array([-250e-12, -250e-12])
    high = np.array([250e-12, 250e-12])
    for step_number in range(8):
        middle = (low + high) / 2
        wave = run(middle[0], middle[1], f"aperture_{step_number}", (edge_e, edge_o))
        time = wave["time"]
        seen_e = np.mean([waveform.interpolate(time, wave[f"v(xlane.s{k})"], edge_e + UI / 2 + UI)
                          for k in (0, 1)]) > vdd / 2
        seen_o = np.mean([waveform.interpolate(time, wave[f"v(xlane.s{k})"], edge_o + UI / 2 + UI)
                          for k in (2, 3)]) < vdd / 2
        # the step came before the aperture when the new level was seen
        for half, seen in enumerate((seen_e, seen_o)):
            if seen:
                low[half] = middle[half]
            else:
                high[half] = middle[half]
    return (low + high) / 2


# ------------------------------------------------------------------------------
# Strobe table: DQS through the channel to the slicer clocks, every code
# ------------------------------------------------------------------------------

def strobe_run(corner, folder, codes, name):
    """One run a code, each from rest, so the n-th clock edge belongs to the n-th DQS edge."""
    vdd = corner["vdd"]
    preamble_bits = 2
    periods = 4
    bits = np.concatenate([[0] * preamble_bits, decks.strobe_pattern(2 * periods + 8)])
    stop = START + len(bits) * UI
    body = decks.far_end(corner, None, None, None, strobe_bits=bits)
    params = " ".join(f"d{bit}=0" for bit in range(7))
    body += f".param {params}\n"
    delay_nodes = []
    for bit in reversed(range(7)):
        body += f"vdly{bit} dly{bit} 0 {{d{bit}*vdd}}\n"
        delay_nodes.append(f"dly{bit}")
    body += decks.lane(0, [32] * 4, delay_nodes=delay_nodes)
    vectors = ["v(dqs_t)", "v(dqs_c)", "v(xlane.clk_e)", "v(xlane.clk_o)"]
    control, files = [], []
    for code in codes:
        control += [f"alterparam d{bit}={(code >> bit) & 1}" for bit in range(7)]
        data = folder / f"{name}_{code}.txt"
        control += ["reset", f"tran 5p {stop:.4e}", f"wrdata {data} " + " ".join(vectors)]
        files.append(data)
    text = (decks.preamble(corner, "strobe delay table") + body + "\n"
            + spice.control(control, []) + "\n.end\n")
    spice.run(text, folder, name)

    rows = []
    launches = START + UI * (preamble_bits + 2 * np.arange(periods + 4))
    for code, data in zip(codes, files):
        wave = waveform.read_wrdata(data, vectors)
        time = wave["time"]
        difference = wave["v(dqs_t)"] - wave["v(dqs_c)"]
        pad_rise = waveform.crossings(time, difference, 0.0, "rising")
        pad_fall = waveform.crossings(time, difference, 0.0, "falling")
        clk_e = waveform.crossings(time, wave["v(xlane.clk_e)"], vdd / 2, "rising")
        clk_o = waveform.crossings(time, wave["v(xlane.clk_o)"], vdd / 2, "rising")
        clk_e, clk_o = clk_e[clk_e > START], clk_o[clk_o > START]
        pad_rise, pad_fall = pad_rise[pad_rise > START], pad_fall[pad_fall > START]
        # third strobe period, counted from the first edge
        edge = periods - 1
        if min(len(clk_e), len(clk_o), len(pad_rise), len(pad_fall)) <= edge:
            raise spice.SimulationError(f"{name}: code {code} gives too few strobe edges")
        rows.append((code, clk_e[edge] - launches[edge], clk_o[edge] - launches[edge] - UI,
                     clk_e[edge] - pad_rise[edge], clk_o[edge] - pad_fall[edge]))
    return rows


def strobe_table(corner, folder):
    groups = np.array_split(np.arange(128), TABLE_SPLIT)
    with ThreadPoolExecutor(TABLE_SPLIT) as pool:
        runs = [pool.submit(strobe_run, corner, folder, list(map(int, group)), f"strobe_{k}")
                for k, group in enumerate(groups)]
        rows = [row for run in runs for row in run.result()]
    return np.array(rows)


# ------------------------------------------------------------------------------
# Pulse responses at the slicer input
# ------------------------------------------------------------------------------

PULSE_AT = {"victim": 16, "aggressor1": 56, "aggressor2": 96}


def pulse_responses(corner, folder):
    vdd = corner["vdd"]
    trains = {}
    for name, position in PULSE_AT.items():
        bits = np.zeros(PULSE_BITS, dtype=int)
        bits[position] = 1
        trains[name] = bits
    body = decks.far_end(corner, trains["victim"], trains["aggressor1"], trains["aggressor2"],
                         strobe_bits=decks.strobe_pattern(PULSE_BITS))
    body += decks.lane(64, [32] * 4)
    stop = START + PULSE_BITS * UI
    wave = simulate(corner, "pulse responses", body, f"tran 5p {stop:.4e}",
                    ["v(pad)", "v(dqs_t)", "v(dqs_c)", "v(xlane.vref_e)"], folder, "pulse")
    time = wave["time"]
    low = waveform.interpolate(time, wave["v(pad)"], START + (PULSE_AT["victim"] - 2) * UI)
    grid = np.arange(0, 40 * UI, 5e-12)
    responses = {}
    for name, position in PULSE_AT.items():
        launch = START + position * UI
        responses[name] = waveform.interpolate(time, wave["v(pad)"], launch + grid) - low
    return grid, responses, low, float(np.mean(wave["v(xlane.vref_e)"]))


# ------------------------------------------------------------------------------
# Link model at one phase: the training stand-in
# ------------------------------------------------------------------------------

def model_levels(grid, responses, low, phase, victim, aggressors):
    """Slicer-input samples of a periodic pattern by superposition of pulses."""
    count = len(victim)
    cursors = int(grid[-1] // UI)
    levels = np.full(count, low)
    for name, bits in (("victim", victim), *zip(("aggressor1", "aggressor2"), aggressors)):
        taps = np.interp(phase + UI * np.arange(cursors), grid, responses[name])
        for k, tap in enumerate(taps):
            levels += tap * np.roll(bits, k)
    return levels


def conditional_terms(levels, bits):
    previous = np.roll(bits, 1)
    means = [levels[(bits == now) & (previous == before)].mean()
             for now in (0, 1) for before in (0, 1)]
    h1 = 0.5 * (levels[previous == 1].mean() - levels[previous == 0].mean())
    return h1, float(np.mean(means))


def dfe_eye(levels, bits, centre, h1):
    previous = np.roll(bits, 1)
    thresholds = centre + np.where(previous == 1, h1, -h1)
    return 2 * min((levels - thresholds)[bits == 1].min(), (thresholds - levels)[bits == 0].min())


def choose_phase(grid, responses, low, vref):
    victim = prbs7(127)
    aggressors = (prbs9(127 * 4)[:127], prbs11(127 * 4)[:127])
    peak = grid[int(np.argmax(responses["victim"]))]
    phases = np.arange(peak - UI, peak + UI, 5e-12)
    eyes, plain = [], []
    for phase in phases:
        levels = model_levels(grid, responses, low, phase, victim, aggressors)
        h1, centre = conditional_terms(levels, victim)
        eyes.append(dfe_eye(levels, victim, centre, h1))
        plain.append(dfe_eye(levels, victim, vref, 0.0))
    eyes = np.array(eyes)
    open_phases = phases[eyes > 0]
    if len(open_phases) == 0:
        raise spice.SimulationError("the model finds no open DFE eye at any phase")
    # widest open window, then its centre
    breaks = np.flatnonzero(np.diff(open_phases) > 6e-12)
    windows = np.split(open_phases, breaks + 1)
    widest = max(windows, key=lambda window: window[-1] - window[0])
    phase = 0.5 * (widest[0] + widest[-1])
    levels = model_levels(grid, responses, low, phase, victim, aggressors)
    h1, centre = conditional_terms(levels, victim)
    delay_centred = phases[int(np.argmax(plain))]
    return {
        "phase": phase,
        "h1": h1,
        "centre": centre,
        "eye": dfe_eye(levels, victim, centre, h1),
        "window": widest[-1] - widest[0],
        "plain_eye": max(plain),
        "plain_phase": delay_centred,
    }


def choose_strobe(table, aperture_offset, phase):
    """The delay code whose apertures on both edges land nearest the phase."""
    def wrap(value):
        return (value + UI / 2) % UI - UI / 2
    errors = np.maximum(np.abs(wrap(table[:, 1] + aperture_offset[0] - phase)),
                        np.abs(wrap(table[:, 2] + aperture_offset[1] - phase)))
    best = int(np.argmin(errors))
    return int(table[best, 0]), float(errors[best])


# ------------------------------------------------------------------------------
# The transistor lane
# ------------------------------------------------------------------------------

def lane_run(corner, folder, delay_code, codes, bits=LANE_BITS, name="lane"):
    victim = prbs7(bits)
    aggressor1, aggressor2 = prbs9(bits, seed=0x1A5), prbs11(bits, seed=0x3C7)
    body = decks.far_end(corner, victim, aggressor1, aggressor2,
                         strobe_bits=decks.strobe_pattern(bits))
    body += decks.lane(delay_code, codes)
    stop = START + bits * UI
    vectors = ["v(pad)", "v(xlane.vref_e)", "v(xlane.vref_o)", "v(xlane.clk_e)",
               "v(xlane.clk_o)", "v(rclk200)", "v(rclk200_o)",
               "v(qe3)", "v(qe2)", "v(qe1)", "v(qe0)", "v(qo3)", "v(qo2)", "v(qo1)", "v(qo0)",
               "i(vdd_ip)"]
    return simulate(corner, "PRBS7 lane", body, f"tran 2p {stop:.4e}", vectors, folder, name), victim


def word_bits(wave, clock, half, vdd):
    """Bits of one half, oldest first, read at the falling edge of its word clock."""
    time = wave["time"]
    reads = waveform.crossings(time, wave[clock], vdd / 2, "falling")
    words = [waveform.interpolate(time, wave[f"v(q{half}{bit})"], reads) > vdd / 2
             for bit in (3, 2, 1, 0)]
    return np.stack(words, axis=1).reshape(-1).astype(np.uint8), np.repeat(reads, 4)


def aperture_samples(wave, vdd, offsets):
    """Slicer-input voltage and vref at each aperture, in time order, with the half."""
    time = wave["time"]
    samples = []
    for half, clock, vref in ((0, "v(xlane.clk_e)", "v(xlane.vref_e)"),
                              (1, "v(xlane.clk_o)", "v(xlane.vref_o)")):
        edges = waveform.crossings(time, wave[clock], vdd / 2, "rising") + offsets[half]
        edges = edges[(edges > START) & (edges < time[-1])]
        samples += [(t, half) for t in edges]
    samples.sort()
    times = np.array([t for t, _ in samples])
    halves = np.array([h for _, h in samples])
    din = waveform.interpolate(time, wave["v(pad)"], times)
    vref = np.where(halves == 0, waveform.interpolate(time, wave["v(xlane.vref_e)"], times),
                    waveform.interpolate(time, wave["v(xlane.vref_o)"], times))
    return times, halves, din, vref


def lane_eye(wave, vdd, offsets, phase, victim, deltas, start, shift=0.0):
    """Eye at the apertures (moved by shift) about each bit's selected threshold."""
    times, halves, din, vref = aperture_samples(wave, vdd, offsets + shift)
    index = np.rint((times - shift - START - phase) / UI).astype(int)
    keep = (times - shift > start) & (index >= 1) & (index < len(victim))
    index, halves, din, vref = index[keep], halves[keep], din[keep], vref[keep]
    previous = victim[index - 1]
    # slicers 0 and 2 hold the upper thresholds
    upper = np.where(halves == 0, deltas[0], deltas[2])
    lower = np.where(halves == 0, deltas[1], deltas[3])
    thresholds = vref + np.where(previous == 1, upper, lower)
    return eye.speculative_eye(din, victim[index], thresholds), len(index)


def centre_offset(wave, vdd, offsets, phase, victim, deltas, start):
    """Shift of the apertures to the middle of the open eye, in seconds."""
    shifts = np.arange(-0.45 * UI, 0.45 * UI, 5e-12)
    heights = np.array([lane_eye(wave, vdd, offsets, phase, victim, deltas, start, shift)[0].height
                        for shift in shifts])
    open_shifts = shifts[heights > 0]
    if len(open_shifts) == 0:
        return float("nan"), shifts, heights
    return 0.5 * (open_shifts[0] + open_shifts[-1]), shifts, heights


def clamp_code(value, flags, index):
    if not 0 <= value <= 63:
        flags.append(index)
    return int(min(max(value, 0), 63))


def main():
    corner = spice.corner()
    folder = corner["dir"]
    vdd = corner["vdd"]

    # block runs at this corner
    with ThreadPoolExecutor(5) as pool:
        pulse = pool.submit(pulse_responses, corner, folder)
        table = pool.submit(strobe_table, corner, folder)
        offset_codes = pool.submit(offset_search, corner, folder)
        dac = pool.submit(dac_table, corner, folder)
        aperture_offset = pool.submit(aperture, corner, folder)
        grid, responses, low, vref = pulse.result()
        table, offset_codes = table.result(), offset_codes.result()
        dac, aperture_offset = dac.result(), aperture_offset.result()

    # codes, in the order the training finds them
    model = choose_phase(grid, responses, low, vref)
    delay_code, placement_error = choose_strobe(table, aperture_offset, model["phase"])
    lsb = float(np.mean([slope for slope, _ in dac]))
    h1_codes = int(np.rint(model["h1"] / lsb))
    centre_codes = int(np.rint((model["centre"] - vref) / lsb))
    flags = []
    codes = [clamp_code(offset_codes[index] + centre_codes + sign * h1_codes, flags, index)
             for index, sign in enumerate((1, -1, 1, -1))]
    deltas = [threshold(dac, index, code) for index, code in enumerate(codes)]

    # the lane with those codes
    wave, victim = lane_run(corner, folder, delay_code, codes)
    time = wave["time"]
    channel_delay = grid[int(np.argmax(responses["victim"]))]
    start = START + channel_delay + LEAD_UI * UI
    even_bits, even_reads = word_bits(wave, "v(rclk200)", "e", vdd)
    odd_bits, odd_reads = word_bits(wave, "v(rclk200_o)", "o", vdd)
    pattern = prbs7(127)
    even = compare.compare(compare.half_reference(pattern, 0), even_bits,
                           int(np.count_nonzero(even_reads < start + 8 * UI)))
    odd = compare.compare(compare.half_reference(pattern, 1), odd_bits,
                          int(np.count_nonzero(odd_reads < start + 8 * UI)))

    middle, eye_bits = lane_eye(wave, vdd, aperture_offset, model["phase"], victim, deltas, start)
    early, _ = lane_eye(wave, vdd, aperture_offset, model["phase"], victim, deltas, start, -0.2 * UI)
    late, _ = lane_eye(wave, vdd, aperture_offset, model["phase"], victim, deltas, start, 0.2 * UI)
    shift, _, _ = centre_offset(wave, vdd, aperture_offset, model["phase"], victim, deltas, start)
    step = float(np.median(np.diff(table[:, 1])))
    stop = time[-1]
    energy_pj = energy.energy_per_bit(time, [(wave["i(vdd_ip)"], vdd)], start, stop,
                                      (stop - start) / UI)

    figures = {
        "errors": even.errors + odd.errors,
        "bits": even.bits + odd.bits,
        "errors_even": even.errors,
        "errors_odd": odd.errors,
        "eye_mv": middle.height * 1e3,
        "eye_bits": eye_bits,
        "eye_early_mv": early.height * 1e3,
        "eye_late_mv": late.height * 1e3,
        "eye_centre_codes": shift / step,
        "energy_pj": energy_pj,
        "strobe_code": delay_code,
        "strobe_error_ps": placement_error * 1e12,
        "aperture_even_ps": aperture_offset[0] * 1e12,
        "aperture_odd_ps": aperture_offset[1] * 1e12,
        "lsb_mv": lsb * 1e3,
        "h1_mv": model["h1"] * 1e3,
        "centre_mv": (model["centre"] - vref) * 1e3,
        "h1_codes": h1_codes,
        "centre_codes": centre_codes,
        "model_phase_ps": model["phase"] * 1e12,
        "model_window_ps": model["window"] * 1e12,
        "model_dfe_eye_mv": model["eye"] * 1e3,
        "model_plain_eye_mv": model["plain_eye"] * 1e3,
        "code_flags": len(flags),
    }
    for index in range(4):
        figures[f"offset_code{index}"] = offset_codes[index]
        figures[f"code{index}"] = codes[index]
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    np.savetxt(folder / "strobe_table.txt", table, header="code rise_launch fall_launch rise_pad fall_pad (s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

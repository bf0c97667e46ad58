# ------------------------------------------------------------------------------
# transient.py             Whole-lane PRBS7 transient and its figures
# ------------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from readeq import compare, decks, energy, eye, model, plots, sampling, spice, waveform
from readeq.decks import START, UI
from readeq.prbs import prbs7, prbs9, prbs11

# 7.5 ps moved the fast corner's late eye by 5.4 mV, past its resolution,
# and 10 ps moved the eye centre by more than half a code.
LANE_STEP = "6.25p"
LEAD_UI = 16
PERIOD = 127

# First bit in the sequences and bits sent, for each segment. A segment
# compares its length less about 28 bits (START, the channel delay, the
# lead-in and the first word pair ahead, the pipeline behind), so one
# segment of 168 bits compares about 140 and covers the period with a word
# pair to spare. Each further segment repeats those bits and the expansion
# of the kit's subcircuits.
SEGMENTS = ((0, 168),)

AGGRESSOR_SEEDS = (0x1A5, 0x3C7)

WORD_CLOCKS = (("e", "v(rclk200)", "v(xlane.clk_e)"), ("o", "v(rclk200_o)", "v(xlane.clk_o)"))

# Word registers of each deser: the clock pin and the nodes they take
WORD_INPUTS = ("shift3", "shift2", "shift1", "retimed", "retimed1", "retimed0")
WORD_REGISTERS = tuple((f"v(xlane.{deser}.load_bar)",
                        tuple(f"v(xlane.{deser}.{node})" for node in WORD_INPUTS))
                       for deser in ("xdes_e", "xdes_o"))

VECTORS = ["v(pad)", "v(xlane.vref_e)", "v(xlane.vref_o)", "v(xlane.clk_e)",
           "v(xlane.clk_o)", "v(rclk200)", "v(rclk200_o)",
           "v(qe3)", "v(qe2)", "v(qe1)", "v(qe0)", "v(qo3)", "v(qo2)", "v(qo1)", "v(qo0)",
           "i(vdd_ip)",
           *(name for clock, inputs in WORD_REGISTERS for name in (clock, *inputs))]


class TransientError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------------------

def sequences(first, bits):
    """Victim and aggressor bits of one segment, taken from the running sequences."""
    stop = first + bits
    victim = prbs7(stop)[first:]
    aggressor1 = prbs9(stop, seed=AGGRESSOR_SEEDS[0])[first:]
    aggressor2 = prbs11(stop, seed=AGGRESSOR_SEEDS[1])[first:]
    return victim, aggressor1, aggressor2


def segment_deck(corner, folder, delay_code, slicer_codes, index):
    first, bits = SEGMENTS[index]
    folder = Path(folder)
    if first % 2:
        # an odd start would hand the even bits to clk_o
        raise TransientError(f"segment {index + 1} starts on odd bit {first}")
    victim, aggressor1, aggressor2 = sequences(first, bits)
    body = decks.far_end(corner, folder, victim, aggressor1, aggressor2,
                         strobe_bits=decks.strobe_pattern(bits))
    body += decks.lane(delay_code, slicer_codes)
    stop = START + bits * UI
    name = f"lane_{index + 1}"
    data = folder / f"{name}.txt"
    control = spice.control(["save " + " ".join(VECTORS), f"tran {LANE_STEP} {stop:.4e}",
                             f"wrdata {data} " + " ".join(VECTORS)], [])
    title = f"PRBS7 lane, bits {first} to {first + bits - 1}"
    text = decks.preamble(corner, title) + body + "\n" + control + "\n.end\n"
    return text, name, data, victim


def run_segment(corner, folder, delay_code, slicer_codes, index):
    text, name, data, victim = segment_deck(corner, folder, delay_code, slicer_codes, index)
    # a waveform left by an earlier run must not stand in for this one
    data.unlink(missing_ok=True)
    spice.run(text, folder, name)
    return waveform.read_wrdata(data, VECTORS), victim


def run(corner, folder, delay_code, slicer_codes):
    """Every segment of the lane at once, each in its own ngspice process."""
    check_codes(delay_code, slicer_codes)
    with ThreadPoolExecutor(len(SEGMENTS)) as pool:
        runs = [pool.submit(run_segment, corner, folder, delay_code, slicer_codes, index)
                for index in range(len(SEGMENTS))]
        results = [job.result() for job in runs]
    return [wave for wave, _ in results], [victim for _, victim in results]


# ------------------------------------------------------------------------------
# Checks of the inputs
# ------------------------------------------------------------------------------

def check_wave(wave, index):
    """Raise unless a segment's waveform holds every vector over the whole segment."""
    bits = SEGMENTS[index][1]
    if not isinstance(wave, dict) or "time" not in wave:
        raise TransientError(f"segment {index + 1}: no waveform")
    time = np.asarray(wave["time"], dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise TransientError(f"segment {index + 1}: time axis is not rising")
    if time[0] > 0 or time[-1] < START + bits * UI - 1e-12:
        raise TransientError(f"segment {index + 1}: waveform ends at {time[-1]:g} s, "
                             f"before the last of its {bits} bits")
    for name in VECTORS:
        values = np.asarray(wave.get(waveform.vector_key(name), []), dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise TransientError(f"segment {index + 1}: {name} is missing, short or not finite")


def check_inputs(waves, victims, applied):
    """Raise unless every segment and the applied values are whole; returns the latter."""
    if len(waves) != len(SEGMENTS) or len(victims) != len(SEGMENTS):
        raise TransientError(f"{len(SEGMENTS)} segments expected, got {len(waves)} waveforms "
                             f"and {len(victims)} victim streams")
    for index, (first, bits) in enumerate(SEGMENTS):
        check_wave(waves[index], index)
        if not np.array_equal(np.asarray(victims[index]), sequences(first, bits)[0]):
            raise TransientError(f"segment {index + 1}: victim bits are not PRBS7 "
                                 f"bits {first} to {first + bits - 1}")
    thresholds = np.asarray(applied.get("thresholds", []), dtype=float)
    aperture = np.asarray(applied.get("aperture", []), dtype=float)
    if thresholds.shape != (4,) or not np.all(np.isfinite(thresholds)):
        raise TransientError("applied thresholds must be four finite values")
    if aperture.shape != (2,) or not np.all(np.isfinite(aperture)):
        raise TransientError("applied aperture must be two finite times")
    return thresholds, aperture


def check_codes(delay_code, slicer_codes):
    if not 0 <= int(delay_code) < 128:
        raise TransientError(f"delay code {delay_code} is not a code 0 to 127")
    if len(slicer_codes) != 4 or not all(0 <= int(code) < 64 for code in slicer_codes):
        raise TransientError(f"slicer codes {slicer_codes} are not four codes 0 to 63")


# ------------------------------------------------------------------------------
# Arithmetic of the figures
# ------------------------------------------------------------------------------

def sampling_phases(blocks, delay_code):
    """Each half's sampling instant after the launch of the bit it decides.

    The strobe path runs several UI behind the data, so the instant from a
    strobe launch samples an earlier bit. The model's main cursor names that
    bit, and the instant is moved back by as many UI.
    """
    grid, victim = blocks["grid"], blocks["responses"]["victim"]
    return np.array([instant + UI * model.main_cursor(grid, victim, instant)
                     for instant in model.instants(blocks, delay_code)])


def lead_in_end(blocks):
    """End of a segment's lead-in after START: channel delay and LEAD_UI."""
    channel_delay = blocks["grid"][int(np.argmax(blocks["responses"]["victim"]))]
    return START + channel_delay + LEAD_UI * UI


def applied_terms(thresholds):
    """h1 of the even and odd half and the centre, from four thresholds about vref."""
    upper_even, lower_even, upper_odd, lower_odd = np.asarray(thresholds, dtype=float)
    return ((upper_even - lower_even) / 2, (upper_odd - lower_odd) / 2,
            (upper_even + lower_even + upper_odd + lower_odd) / 4)


def centre_codes(shift, table):
    """A shift of the sampling instant in delay codes, at the table's median step."""
    step = float(np.median(np.diff(np.asarray(table, dtype=float)[:, 1])))
    if not step > 0:
        raise TransientError(f"strobe table step {step:g} s does not rise with the code")
    return shift / step


def segment_energy(wave, vdd, start):
    """Supply energy (J) from start to the end of a segment, and the UI it spans."""
    time = wave["time"]
    stop = float(time[-1])
    return energy.supply_energy(time, wave["i(vdd_ip)"], vdd, start, stop), (stop - start) / UI


def energy_per_bit(parts):
    """pJ per bit over segments given as (joules, bits), weighted by their bits."""
    bits = sum(count for _, count in parts)
    if not bits > 0:
        raise TransientError("no bits to share the energy over")
    return sum(joules for joules, _ in parts) / bits * 1e12


def period_coverage(firsts, compared):
    """Distinct PRBS7 period positions among each segment's compared bit indices."""
    positions = [(np.asarray(local) + first) % PERIOD for first, local in zip(firsts, compared)]
    return len(np.unique(np.concatenate(positions)))


def word_setup(wave, vdd, start, registers=WORD_REGISTERS):
    """Smallest time (s) from the last crossing of a word register's input to
    the rising word clock edge after start that takes it.

    An input that has not moved since the segment began sets no slack at
    that edge.
    """
    time = np.asarray(wave["time"], dtype=float)
    missing = [name for clock, inputs in registers for name in (clock, *inputs) if name not in wave]
    if missing:
        raise TransientError(f"word registers: no {', '.join(missing)}")
    slacks = []
    for clock, inputs in registers:
        edges = waveform.crossings(time, wave[clock], vdd / 2, "rising")
        edges = edges[edges > start]
        if not edges.size:
            raise TransientError(f"{clock} has no rising edge after {start:g} s")
        for name in inputs:
            values = wave[name]
            moves = np.sort(np.concatenate([waveform.crossings(time, values, vdd / 2, way)
                                            for way in ("rising", "falling")]))
            before = np.searchsorted(moves, edges, side="left") - 1
            taken = before >= 0
            slacks.append(edges[taken] - moves[before[taken]])
    slacks = np.concatenate(slacks)
    if not slacks.size:
        raise TransientError("no word register input moved before a word clock edge")
    return float(slacks.min())


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

DEPTHS = range(-8, 9)


def received(wave, vdd, aperture, phases, start):
    """Each half's word bits after the lead-in and the index of the bit each one sampled."""
    time = wave["time"]
    halves = []
    for half, (name, word_clock, clock) in enumerate(WORD_CLOCKS):
        bits, reads = sampling.word_bits(wave, word_clock, name, vdd)
        reads = reads[::4]
        keep = reads > start + 8 * UI
        edges = waveform.crossings(time, wave[clock], vdd / 2, "rising")
        halves += [bits.reshape(-1, 4)[keep].reshape(-1),
                   sampling.sample_indices(edges, reads[keep], aperture[half], phases[half])]
    return halves


@dataclass
class Comparison:
    errors: int
    bits: int
    depth: int
    second_errors: int
    errors_even: int
    errors_odd: int
    bits_even: int
    bits_odd: int
    depth_even: int
    depth_odd: int
    segment_depths: list
    compared: list


def summed_counts(parts, depths):
    """Errors at each depth summed over (sent, bits, index) parts, None where one runs out."""
    totals = []
    for depth in depths:
        counts = [compare.lane_counts(sent, bits, index, 2, [depth])[0] for sent, bits, index in parts]
        totals.append(None if any(count is None for count in counts) else sum(counts))
    return totals


def lowest(counts):
    usable = [k for k, count in enumerate(counts) if count is not None]
    if not usable:
        raise compare.AlignmentError("no pipeline depth fits the sent bits of every segment")
    return sorted(usable, key=lambda k: counts[k])


def compare_segments(segments, depths=DEPTHS):
    """Every segment against its sent bits at one depth common to all of them.

    Each segment is first aligned on its own, as a whole interleaved stream.
    The common depth is the one with the fewest errors summed over the
    segments, and a segment whose own depth differs counts its errors there,
    which its own alignment puts at a quarter of its bits or more.
    """
    depths = list(depths)
    own = [compare.compare_lane(*segment, depths=depths) for segment in segments]
    both = [(sent, np.concatenate([even, odd]), np.concatenate([even_index, odd_index]))
            for sent, even, even_index, odd, odd_index in segments]
    counts = summed_counts(both, depths)
    order = lowest(counts)
    best = order[0]
    second = counts[order[1]] if len(order) > 1 else counts[best]
    depth = depths[best]

    half_errors, half_depths = [], []
    for position in (1, 3):
        parts = [(segment[0], segment[position], segment[position + 1]) for segment in segments]
        half_counts = summed_counts(parts, depths)
        half_errors.append(half_counts[best])
        half_depths.append(depths[lowest(half_counts)[0]])
    compared = [np.concatenate([even_index, odd_index]) - 2 * depth
                for _, _, even_index, _, odd_index in segments]
    return Comparison(
        errors=int(counts[best]),
        bits=sum(len(bits) for _, bits, _ in both),
        depth=int(depth),
        second_errors=int(second),
        errors_even=int(half_errors[0]),
        errors_odd=int(half_errors[1]),
        bits_even=sum(len(segment[1]) for segment in segments),
        bits_odd=sum(len(segment[3]) for segment in segments),
        depth_even=int(half_depths[0]),
        depth_odd=int(half_depths[1]),
        segment_depths=[result.depth for result in own],
        compared=compared,
    )


# ------------------------------------------------------------------------------
# Eyes at the apertures
# ------------------------------------------------------------------------------

def aperture_bits(wave, vdd, aperture, phases, victim, start, shift=0.0):
    """Samples at each half's aperture after the lead-in, with the bit there and the one before.

    A shift moves the samples in time but keeps the bit each one belongs to.
    """
    times, halves, din, vref = sampling.aperture_samples(wave, vdd, np.asarray(aperture) + shift)
    index = np.rint((times - shift - START - np.asarray(phases)[halves]) / UI).astype(int)
    keep = (times - shift > start) & (index >= 1) & (index < len(victim))
    index = index[keep]
    return {"times": times[keep], "halves": halves[keep], "din": din[keep], "vref": vref[keep],
            "bits": victim[index], "previous": victim[index - 1]}


def selected_thresholds(samples, thresholds):
    """Each sample's threshold about vref: its half's upper one after a 1, lower after a 0."""
    upper = np.where(samples["halves"] == 0, thresholds[0], thresholds[2])
    lower = np.where(samples["halves"] == 0, thresholds[1], thresholds[3])
    return np.where(samples["previous"] == 1, upper, lower)


def segments_eye(waves, victims, vdd, aperture, phases, thresholds, start, shift=0.0):
    """One speculative eye over the samples of every segment."""
    din, bits, levels = [], [], []
    for wave, victim in zip(waves, victims):
        samples = aperture_bits(wave, vdd, aperture, phases, victim, start, shift)
        din.append(samples["din"])
        bits.append(samples["bits"])
        levels.append(samples["vref"] + selected_thresholds(samples, thresholds))
    din, bits, levels = np.concatenate(din), np.concatenate(bits), np.concatenate(levels)
    return eye.speculative_eye(din, bits, levels), len(bits)


def eye_centre_shift(waves, victims, vdd, aperture, phases, thresholds, start):
    """Shift of the apertures to the middle of the open eye (s), NaN if it never opens."""
    shifts = np.arange(-0.45 * UI, 0.45 * UI, 5e-12)
    heights = np.array([segments_eye(waves, victims, vdd, aperture, phases, thresholds, start,
                                     shift)[0].height for shift in shifts])
    open_shifts = shifts[heights > 0]
    if len(open_shifts) == 0:
        return float("nan")
    return 0.5 * (open_shifts[0] + open_shifts[-1])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(corner, waves, victims, blocks, applied, delay_code, slicer_codes):
    """Printed figures of the lane over every segment, at the codes applied."""
    thresholds, aperture = check_inputs(waves, victims, applied)
    check_codes(delay_code, slicer_codes)
    vdd = corner["vdd"]
    phases = sampling_phases(blocks, delay_code)
    start = lead_in_end(blocks)
    victims = [np.asarray(victim, dtype=np.uint8) for victim in victims]

    # bits
    segments = []
    for wave, victim in zip(waves, victims):
        segments.append((victim, *received(wave, vdd, blocks["aperture"], phases, start)))
    lane = compare_segments(segments)
    firsts = [first for first, _ in SEGMENTS]
    distinct = np.unique(np.concatenate([local + first for first, local in zip(firsts, lane.compared)]))

    # eyes
    arguments = (waves, victims, vdd, aperture, phases, thresholds, start)
    middle, eye_bits = segments_eye(*arguments)
    early, _ = segments_eye(*arguments, -0.2 * UI)
    late, _ = segments_eye(*arguments, 0.2 * UI)
    shift = eye_centre_shift(*arguments)

    # energy and applied terms
    energy_pj = energy_per_bit([segment_energy(wave, vdd, start) for wave in waves])
    setup = min(word_setup(wave, vdd, start) for wave in waves)
    h1_even, h1_odd, centre = applied_terms(thresholds)

    found = {
        "errors": lane.errors,
        "bits": lane.bits,
        "bits_distinct": len(distinct),
        "period_bits": period_coverage(firsts, lane.compared),
        "errors_even": lane.errors_even,
        "errors_odd": lane.errors_odd,
        "bits_even": lane.bits_even,
        "bits_odd": lane.bits_odd,
        "offset_clocks": lane.depth,
        "offset_even_clocks": lane.depth_even,
        "offset_odd_clocks": lane.depth_odd,
        "offset_margin_bits": lane.second_errors - lane.errors,
        "eye_mv": middle.height * 1e3,
        "eye_bits": eye_bits,
        "eye_early_mv": early.height * 1e3,
        "eye_late_mv": late.height * 1e3,
        "eye_centre_codes": centre_codes(shift, blocks["table"]),
        "energy_pj": energy_pj,
        "word_setup_ps": setup * 1e12,
        "applied_h1_mv": (h1_even + h1_odd) / 2 * 1e3,
        "applied_h1_even_mv": h1_even * 1e3,
        "applied_h1_odd_mv": h1_odd * 1e3,
        "applied_centre_mv": centre * 1e3,
        "sampling_even_ps": phases[0] * 1e12,
        "sampling_odd_ps": phases[1] * 1e12,
    }
    for index, depth in enumerate(lane.segment_depths):
        found[f"offset_segment{index + 1}_clocks"] = depth
    return found


def eye_plot(corner, waves, victims, blocks, applied, delay_code, out, run_name):
    """Conditional eyes of the segment that limits the eye, as a PNG named after its run."""
    thresholds, aperture = check_inputs(waves, victims, applied)
    vdd = corner["vdd"]
    phases = sampling_phases(blocks, delay_code)
    start = lead_in_end(blocks)
    heights = [segments_eye([wave], [np.asarray(victim)], vdd, aperture, phases, thresholds,
                            start)[0].height for wave, victim in zip(waves, victims)]
    index = int(np.argmin(heights))
    samples = aperture_bits(waves[index], vdd, aperture, phases, np.asarray(victims[index]), start)
    title = (f"{run_name}: slicer input at the aperture, segment {index + 1} of {len(waves)}, "
             f"eye {heights[index] * 1e3:.0f} mV")
    plots.conditional_eye_plot(waves[index], samples, thresholds, out, title)
    return index

# ------------------------------------------------------------------------------
# lane.py                  Lane bench: block runs, codes, PRBS7 lane
# ------------------------------------------------------------------------------

import pickle
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from readeq import codes, compare, decks, energy, sampling, spice, waveform
from readeq.decks import UI, START
from readeq.prbs import prbs7, prbs9, prbs11

CK_PERIOD = 2 * UI
PULSE_BITS = 104
LANE_BITS = 176
LANE_STEP = "5p"
LEAD_UI = 16
CAL_CYCLES = 3


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def probe(lines, vectors, folder, name):
    """Keep only the vectors written out, which holds a long lane to a few hundred MB."""
    data = folder / f"{name}.txt"
    return ["save " + " ".join(vectors)] + lines + [f"wrdata {data} " + " ".join(vectors)], data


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


# ------------------------------------------------------------------------------
# Offset calibration: bracketing binary search, pad shunted to vref
# ------------------------------------------------------------------------------

SLICERS = ["v(xlane.s0)", "v(xlane.s1)", "v(xlane.s2)", "v(xlane.s3)"]
CLOCKS = ["v(xlane.clk_e)", "v(xlane.clk_e)", "v(xlane.clk_o)", "v(xlane.clk_o)"]


def clocked_body(corner, cycles, pad_source="", cal_en="0", codes=(32, 32, 32, 32)):
    """The lane clocked from CK through dqs_rx, with DC sources on the slicer codes."""
    sources, nodes = decks.slicer_code_sources(codes)
    return (decks.clock_source("ck", "ck", CK_PERIOD, START, cycles, corner["vdd"]) + sources
            + pad_source
            + decks.lane(0, None, ck="ck", ck_sel="vdd", cal_en=cal_en, odt_en_n="vdd",
                         code_nodes_given=nodes, strobe_pads=True))


def clocked_deck(corner, title, cycles, pad_source="", cal_en="0"):
    """The clocked lane as a whole deck, for a session that alters its codes."""
    body = clocked_body(corner, cycles, pad_source, cal_en)
    return decks.preamble(corner, title, channel=False) + body + ".end\n"


def offset_search(corner, folder):
    vdd = corner["vdd"]
    stop = START + (CAL_CYCLES + 2) * CK_PERIOD
    deck = clocked_deck(corner, "offset search", CAL_CYCLES + 2, cal_en="vdd")
    vectors = ["v(xlane.clk_e)", "v(xlane.clk_o)", *SLICERS]
    codes = [0, 0, 0, 0]
    with spice.Session(deck, folder, "offset", f"5p {stop:.4e}") as session:
        session.command("save " + " ".join(vectors))
        for bit in reversed(range(6)):
            trial = [code + (1 << bit) for code in codes]
            data = folder / f"offset_{bit}.txt"
            session.command(*decks.slicer_code_alters(trial, vdd), "run",
                            f"wrdata {data} " + " ".join(vectors))
            wave = waveform.read_wrdata(data, vectors)
            for index in range(4):
                ones = sampling.sampled_decisions(wave, SLICERS[index], CLOCKS[index], vdd)[-CAL_CYCLES:]
                # still above its threshold: the threshold must rise
                if np.count_nonzero(ones) * 2 > len(ones):
                    codes[index] = trial[index]
    # keep the code above the flip
    return [min(code + 1, 63) for code in codes]


# ------------------------------------------------------------------------------
# DAC thresholds: slow ramps at the pad, two codes per slicer
# ------------------------------------------------------------------------------

RAMP_CODES = ([22, 42, 22, 42], [42, 22, 42, 22])
RAMP_NEAR, RAMP_FAR = 0.04, 0.16
RAMP_TIME = 30e-9
RAMP_GAP = 2e-9


def ramp_run(corner, folder, codes, name):
    """Thresholds of the four slicers against vref, from two rising ramps."""
    vdd = corner["vdd"]
    vref = vref_nominal(corner)
    low_start = START + RAMP_TIME
    high_start = low_start + RAMP_GAP
    stop = high_start + RAMP_TIME
    points = [(0, vref - RAMP_FAR), (START, vref - RAMP_FAR), (low_start, vref - RAMP_NEAR),
              (high_start, vref + RAMP_NEAR), (stop, vref + RAMP_FAR)]
    body = clocked_body(corner, int(stop / CK_PERIOD) + 2,
                        pad_source=decks.pwl_source("ramp", "pad", points), codes=codes)
    vectors = ["v(pad)", "v(xlane.vref_e)", "v(xlane.vref_o)", *CLOCKS[1:3], *SLICERS]
    wave = simulate(corner, "DAC threshold ramps", body, f"tran 5p {stop:.4e}", vectors,
                    folder, name, channel=False)
    time = wave["time"]
    thresholds = []
    for index in range(4):
        low_side = codes[index] < 32
        window = (START, low_start) if low_side else (high_start, stop)
        rises = waveform.crossings(time, wave[CLOCKS[index]], vdd / 2, "rising")
        rises = rises[(rises > window[0] + CK_PERIOD) & (rises + 1.5 * UI < window[1])]
        ones = waveform.interpolate(time, wave[SLICERS[index]], rises + 1.5 * UI) > vdd / 2
        thresholds.append(sampling.ramp_crossing(rises, ones, time, wave["v(pad)"],
                                        wave["v(xlane.vref_e)" if index < 2 else "v(xlane.vref_o)"],
                                        f"{name}: slicer {index}"))
    return thresholds


def dac_table(corner, folder):
    """Slope and midscale intercept of each slicer's threshold against its code."""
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


# ------------------------------------------------------------------------------
# Aperture: where a slicer samples, against its clock crossing
# ------------------------------------------------------------------------------

APERTURE_STEP = 0.02
APERTURE_SPAN = 250e-12
APERTURE_CYCLES = 6


def aperture(corner, folder):
    """Offset from each half's clock crossing to the instant its slicers sample."""
    vdd = corner["vdd"]
    vref = vref_nominal(corner)
    stop = START + APERTURE_CYCLES * CK_PERIOD
    low_level, high_level = vref - APERTURE_STEP, vref + APERTURE_STEP
    source = (f"vdin pad_src 0 PULSE({low_level:.5f} {high_level:.5f} {stop:.4e} 20p 20p "
              f"{UI:.4e} {2 * stop:.4e})\nrdin pad_src pad {decks.SOURCE_OHM}\n")
    deck = clocked_deck(corner, "aperture search", APERTURE_CYCLES, pad_source=source)
    vectors = ["v(xlane.clk_e)", "v(xlane.clk_o)", *SLICERS]
    with spice.Session(deck, folder, "aperture", f"2p {stop:.4e}") as session:
        session.command("save " + " ".join(vectors))
        data = folder / "aperture_clock.txt"
        session.command("run", f"wrdata {data} " + " ".join(vectors))
        wave = waveform.read_wrdata(data, vectors)
        time = wave["time"]
        rise_e = waveform.crossings(time, wave["v(xlane.clk_e)"], vdd / 2, "rising")
        edge_e = rise_e[rise_e > START + CK_PERIOD][0]
        rise_o = waveform.crossings(time, wave["v(xlane.clk_o)"], vdd / 2, "rising")
        edge_o = rise_o[rise_o > edge_e][0]

        low = np.array([-APERTURE_SPAN, -APERTURE_SPAN])
        high = np.array([APERTURE_SPAN, APERTURE_SPAN])
        for step in range(7):
            middle = (low + high) / 2
            # even half sees a rising step, the odd half a falling one
            rise_at = edge_e + middle[0]
            width = edge_o + middle[1] - rise_at
            data = folder / f"aperture_{step}.txt"
            session.command(f"alter @vdin[pulse] = [ {low_level:.5f} {high_level:.5f} {rise_at:.5e} "
                            f"20p 20p {width:.5e} {2 * stop:.4e} ]",
                            "run", f"wrdata {data} " + " ".join(vectors))
            wave = waveform.read_wrdata(data, vectors)
            time = wave["time"]
            seen_e = np.mean([waveform.interpolate(time, wave[SLICERS[k]], edge_e + 1.5 * UI)
                              for k in (0, 1)]) > vdd / 2
            seen_o = np.mean([waveform.interpolate(time, wave[SLICERS[k]], edge_o + 1.5 * UI)
                              for k in (2, 3)]) < vdd / 2
            # the step came before the aperture when the new level was seen
            for half, seen in enumerate((seen_e, seen_o)):
                if seen:
                    low[half] = middle[half]
                else:
                    high[half] = middle[half]
    if np.any(high - low > APERTURE_SPAN) or np.any(np.abs(low) >= APERTURE_SPAN - 1e-12) \
            or np.any(np.abs(high) >= APERTURE_SPAN - 1e-12):
        raise spice.SimulationError("aperture search ran to the end of its span")
    return (low + high) / 2


# ------------------------------------------------------------------------------
# Strobe table: DQS through the channel to the slicer clocks, every code
# ------------------------------------------------------------------------------

TABLE_PREAMBLE = 3
TABLE_PERIODS = 4
TABLE_SPLIT = 4


def strobe_deck(corner, strobe_bits, delay_source, title, through_channel, loads):
    """The strobe path fed by DQS through the channel or by CK, with its loads."""
    if through_channel:
        body = decks.far_end(corner, None, None, None, strobe_bits=strobe_bits)
        body += decks.strobe_path("0", "0", loads)
        return decks.preamble(corner, title) + body + delay_source
    body = decks.bit_source("ck", "ck", strobe_bits, corner["vdd"])
    body += decks.neighbour("t", "dqs_t") + "\n" + decks.neighbour("c", "dqs_c") + "\n"
    body += decks.strobe_path("ck", "vdd", loads)
    return decks.preamble(corner, title, channel=False) + body + delay_source


def strobe_run(corner, folder, codes, entry, name, through_channel=False, loads="all"):
    """Delays of both clocks for each code, with the strobe running throughout.

    The first code is held for a preamble, where the n-th clock edge belongs
    to the n-th strobe edge. Each later code is set just before the strobe
    edge that measures it enters the line, and held until that edge and its
    falling partner have left it. Each measured edge is then the clock edge
    nearest the previous code's delay, which a step far below one UI keeps
    unambiguous.
    """
    vdd = corner["vdd"]
    first = TABLE_PREAMBLE - 1
    measured = np.concatenate([[first], TABLE_PREAMBLE + 1 + TABLE_PERIODS * np.arange(len(codes) - 1)])
    periods = int(measured[-1]) + TABLE_PERIODS + 2
    bits = np.concatenate([[0, 0], decks.strobe_pattern(2 * periods)])
    launches = START + 2 * UI + 2 * UI * np.arange(periods)
    stop = START + len(bits) * UI
    source = ""
    for bit in reversed(range(7)):
        levels = [vdd if (code >> bit) & 1 else 0.0 for code in codes]
        points = [(0.0, levels[0])]
        for k in range(1, len(codes)):
            change = launches[measured[k]] + entry - 300e-12
            points += [(change - 25e-12, levels[k - 1]), (change + 25e-12, levels[k])]
        points.append((stop, levels[-1]))
        source += decks.pwl_source(f"dly{bit}", f"dly{bit}", points)
    deck = strobe_deck(corner, bits, source, "strobe delay table", through_channel, loads)
    vectors = ["v(strobe)", "v(clk_e)", "v(clk_o)"]
    vectors = (["v(dqs_t)", "v(dqs_c)"] if through_channel else ["v(ck)"]) + vectors
    text, data = probe([f"tran 5p {stop:.4e}"], vectors, folder, name)
    spice.run(deck + "\n" + spice.control(text, []) + "\n.end\n", folder, name)
    wave = waveform.read_wrdata(data, vectors)
    time = wave["time"]
    if through_channel:
        difference = wave["v(dqs_t)"] - wave["v(dqs_c)"]
    else:
        difference = wave["v(ck)"] - vdd / 2

    def edges(values, threshold, direction):
        found = waveform.crossings(time, values, threshold, direction)
        return found[found > START]

    pad = {"rise": edges(difference, 0.0, "rising"), "fall": edges(difference, 0.0, "falling")}
    line = {"rise": edges(wave["v(strobe)"], vdd / 2, "rising"),
            "fall": edges(wave["v(strobe)"], vdd / 2, "falling")}
    clocks = {"rise": edges(wave["v(clk_e)"], vdd / 2, "rising"),
              "fall": edges(wave["v(clk_o)"], vdd / 2, "rising")}
    for group in (pad, line):
        for key, found in group.items():
            if len(found) < measured[-1] + 1:
                raise spice.SimulationError(f"{name}: {len(found)} strobe {key} edges, "
                                            f"{measured[-1] + 1} needed")
    tracked = {key: sampling.track_edges(line[key], clocks[key], measured, 0.4 * UI)
               for key in ("rise", "fall")}
    rows = []
    for k, code in enumerate(codes):
        index = measured[k]
        rise, fall = tracked["rise"][k], tracked["fall"][k]
        rows.append((code, rise - launches[index], fall - launches[index] - UI,
                     rise - pad["rise"][index], fall - pad["fall"][index],
                     line["rise"][index] - launches[index],
                     line["fall"][index] - launches[index] - UI))
    return rows


def strobe_table(corner, folder):
    """Columns: code, then clk_e and clk_o from their launch and from the DQS pad crossing.

    DQS through the channel into the whole strobe path with all its loads
    gives the delays at code 0. The line's change with the code is then
    swept over every code with dqs_rx clocked from CK and the quad alone on
    the clocks, because the deserialisers' clock load does not depend on the
    code and costs most of the simulation time. A CK run with every load at
    code 0 checks that the two feeds meet.
    """
    groups = np.array_split(np.arange(128), TABLE_SPLIT)
    with ThreadPoolExecutor(TABLE_SPLIT + 2) as pool:
        via_dqs = pool.submit(strobe_run, corner, folder, [0], 0.0, "strobe_dqs", True)
        via_ck = pool.submit(strobe_run, corner, folder, [0], 0.0, "strobe_ck")
        entry = strobe_run(corner, folder, [0], 0.0, "strobe_entry", loads="quad")[0][5]
        runs = [pool.submit(strobe_run, corner, folder, list(map(int, group)), entry,
                            f"strobe_{k}", loads="quad")
                for k, group in enumerate(groups)]
        rows = np.array([row for run in runs for row in run.result()])
        via_dqs, via_ck = via_dqs.result()[0], via_ck.result()[0]
    table = np.zeros((128, 5))
    table[:, 0] = rows[:, 0]
    for column in (1, 2):
        table[:, column] = via_dqs[column] + rows[:, column] - rows[0, column]
        table[:, column + 2] = table[:, column] - (via_dqs[column] - via_dqs[column + 2])
    # both feeds, line input to slicer clock
    mismatch = abs((via_ck[1] - via_ck[5]) - (via_dqs[1] - via_dqs[5]))
    return table, mismatch


# ------------------------------------------------------------------------------
# Pulse responses at the slicer input
# ------------------------------------------------------------------------------

PULSE_AT = {"victim": 8, "aggressor1": 40, "aggressor2": 72}


def pulse_responses(corner, folder):
    """Single-bit responses at the pad over a low background, clocks parked on CK."""
    trains = {}
    for name, position in PULSE_AT.items():
        bits = np.zeros(PULSE_BITS, dtype=int)
        bits[position] = 1
        trains[name] = bits
    body = decks.far_end(corner, trains["victim"], trains["aggressor1"], trains["aggressor2"])
    body += decks.lane(64, [32] * 4, ck_sel="vdd", strobe_pads=True)
    stop = START + PULSE_BITS * UI
    wave = simulate(corner, "pulse responses", body, f"tran 5p {stop:.4e}",
                    ["v(pad)", "v(xlane.vref_e)"], folder, "pulse")
    time = wave["time"]
    low = waveform.interpolate(time, wave["v(pad)"], START + (PULSE_AT["victim"] - 1) * UI)
    grid = np.arange(0, 30 * UI, 5e-12)
    responses = {}
    for name, position in PULSE_AT.items():
        launch = START + position * UI
        responses[name] = waveform.interpolate(time, wave["v(pad)"], launch + grid) - low
    return grid, responses, float(low), float(np.mean(wave["v(xlane.vref_e)"]))


# ------------------------------------------------------------------------------
# Link model at one phase: the training stand-in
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
    return (simulate(corner, "PRBS7 lane", body, f"tran {LANE_STEP} {stop:.4e}", vectors, folder, name),
            victim)


def odt_centre(corner, folder):
    """The odt bench's deck at this corner: data centre against vref at DC, in mV."""
    lines = (spice.ROOT / "bench" / "odt_dc.sp").read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(spice.ROOT))
    deck = (f"* ODT against the far-end driver at DC\n.include {corner['header']}\n"
            f".include {corner['netlist']}\n{body}\n")
    found = spice.printed_figures(spice.run(deck, folder, "odt_dc"))
    if "centre_error_mv" not in found:
        raise spice.SimulationError("the ODT deck printed no centre error")
    return found["centre_error_mv"]


def block_runs(corner, folder):
    """Every block simulation the codes need, run side by side."""
    with ThreadPoolExecutor(5) as pool:
        pulse = pool.submit(pulse_responses, corner, folder)
        table = pool.submit(strobe_table, corner, folder)
        offsets = pool.submit(offset_search, corner, folder)
        dac = pool.submit(dac_table, corner, folder)
        apertures = pool.submit(aperture, corner, folder)
        odt = pool.submit(odt_centre, corner, folder)
        grid, responses, low, vref = pulse.result()
        table, table_mismatch = table.result()
        return {
            "grid": grid, "responses": responses, "low": low, "vref": vref,
            "table": table, "table_mismatch": table_mismatch,
            "offset_codes": offsets.result(), "dac": dac.result(),
            "aperture": apertures.result(), "odt_centre": odt.result(),
        }


def choose_codes(blocks):
    """Strobe and slicer codes in the order the training finds them."""
    model = codes.choose_phase(blocks["grid"], blocks["responses"], blocks["low"], blocks["vref"])
    delay_code, placement_error = codes.choose_strobe(blocks["table"], blocks["aperture"],
                                                      model["phase"])
    # each slicer's own step, as the adaptation would find it
    slopes = [slope for slope, _ in blocks["dac"]]
    lsb = float(np.mean(slopes))
    centre = model["centre"] - blocks["vref"]
    flags = []
    slicer_codes = [codes.clamp_code(blocks["offset_codes"][index]
                                     + int(np.rint((centre + sign * model["h1"]) / slopes[index])),
                                     flags, index)
                    for index, sign in enumerate((1, -1, 1, -1))]
    h1_codes = [(slicer_codes[upper] - slicer_codes[upper + 1]) / 2 for upper in (0, 2)]
    centre_codes = int(np.rint(centre / lsb))
    return {
        "model": model, "delay_code": delay_code, "placement_error": placement_error,
        "lsb": lsb, "h1_codes": h1_codes, "centre_codes": centre_codes, "flags": flags,
        "slicer_codes": slicer_codes,
        "deltas": [codes.threshold(blocks["dac"], index, code)
                   for index, code in enumerate(slicer_codes)],
    }


WORD_CLOCKS = (("e", "v(rclk200)", "v(xlane.clk_e)"), ("o", "v(rclk200_o)", "v(xlane.clk_o)"))


def received_lane(wave, vdd, aperture, phase, start, victim):
    """Both halves' words after the lead-in against the sent bits, one depth for both."""
    time = wave["time"]
    halves = []
    for half, (name, word_clock, clock) in enumerate(WORD_CLOCKS):
        bits, reads = sampling.word_bits(wave, word_clock, name, vdd)
        reads = reads[::4]
        keep = reads > start + 8 * UI
        edges = waveform.crossings(time, wave[clock], vdd / 2, "rising")
        halves += [bits.reshape(-1, 4)[keep].reshape(-1),
                   sampling.sample_indices(edges, reads[keep], aperture[half], phase)]
    return compare.compare_lane(victim, *halves)


def measure(corner, wave, victim, blocks, choice):
    """Bits, eyes and energy of a lane run, as the figures of the bench."""
    vdd = corner["vdd"]
    model = choice["model"]
    time = wave["time"]
    channel_delay = blocks["grid"][int(np.argmax(blocks["responses"]["victim"]))]
    start = START + channel_delay + LEAD_UI * UI
    lane = received_lane(wave, vdd, blocks["aperture"], model["phase"], start, victim)

    arguments = (wave, vdd, blocks["aperture"], model["phase"], victim, choice["deltas"], start)
    middle, eye_bits = sampling.lane_eye(*arguments)
    early, _ = sampling.lane_eye(*arguments, -0.2 * UI)
    late, _ = sampling.lane_eye(*arguments, 0.2 * UI)
    shift, _, _ = sampling.centre_offset(*arguments)
    table = blocks["table"]
    step = float(np.median(np.diff(table[:, 1])))
    stop = time[-1]
    energy_pj = energy.energy_per_bit(time, [(wave["i(vdd_ip)"], vdd)], start, stop,
                                      (stop - start) / UI)
    figures = {
        "errors": lane.errors,
        "bits": lane.bits,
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
        "eye_centre_codes": shift / step,
        "energy_pj": energy_pj,
        "strobe_code": choice["delay_code"],
        "strobe_error_ps": choice["placement_error"] * 1e12,
        "strobe_table_check_ps": blocks["table_mismatch"] * 1e12,
        "aperture_even_ps": blocks["aperture"][0] * 1e12,
        "aperture_odd_ps": blocks["aperture"][1] * 1e12,
        "lsb_mv": choice["lsb"] * 1e3,
        "h1_mv": model["h1"] * 1e3,
        "centre_mv": (model["centre"] - blocks["vref"]) * 1e3,
        "odt_centre_error_mv": blocks["odt_centre"],
        "h1_codes_even": choice["h1_codes"][0],
        "h1_codes_odd": choice["h1_codes"][1],
        "lsb_even_mv": float(np.mean([slope for slope, _ in blocks["dac"][:2]])) * 1e3,
        "lsb_odd_mv": float(np.mean([slope for slope, _ in blocks["dac"][2:]])) * 1e3,
        "centre_codes": choice["centre_codes"],
        "model_phase_ps": model["phase"] * 1e12,
        "model_window_ps": model["window"] * 1e12,
        "model_dfe_eye_mv": model["eye"] * 1e3,
        "model_plain_eye_mv": model["plain_eye"] * 1e3,
        "code_flags": len(choice["flags"]),
    }
    for index in range(4):
        figures[f"offset_code{index}"] = blocks["offset_codes"][index]
        figures[f"code{index}"] = choice["slicer_codes"][index]
    return figures


def main():
    corner = spice.corner()
    folder = corner["dir"]
    blocks = block_runs(corner, folder)
    with open(folder / "blocks.pickle", "wb") as out:
        pickle.dump(blocks, out)
    np.savetxt(folder / "strobe_table.txt", blocks["table"],
               header="code, clk_e and clk_o from launch, from the pad crossing (s)")
    choice = choose_codes(blocks)
    wave, victim = lane_run(corner, folder, choice["delay_code"], choice["slicer_codes"])
    for name, value in measure(corner, wave, victim, blocks, choice).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

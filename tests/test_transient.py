# ------------------------------------------------------------------------------
# test_transient.py        Segmented lane transient and its figures
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from readeq import decks, plots, spice, transient, waveform
from readeq.decks import START, UI
from readeq.prbs import prbs7, prbs9, prbs11

PNG = b"\x89PNG\r\n\x1a\n"

# a layout of more than one segment, for the code that takes several
TWO_SEGMENTS = ((0, 104), (64, 104))


# ------------------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------------------

def test_segments_continue_the_sequences():
    for first, bits in transient.SEGMENTS:
        victim, aggressor1, aggressor2 = transient.sequences(first, bits)
        assert first % 2 == 0
        assert np.array_equal(victim, prbs7(first + bits)[first:])
        assert np.array_equal(aggressor1, prbs9(first + bits, seed=0x1A5)[first:])
        assert np.array_equal(aggressor2, prbs11(first + bits, seed=0x3C7)[first:])


def halves_compared(first_even, last_even, first_odd, last_odd):
    return np.concatenate([np.arange(first_even, last_even + 1, 2),
                           np.arange(first_odd, last_odd + 1, 2)])


# The typical reference compares bits 12 to 154 of one half and 19 to 153 of
# the other. A word more lead-in or one word less at the end, in both halves,
# must still give 127 bits over the whole period.
@pytest.mark.parametrize("ahead, behind", [(0, 0), (8, 0), (0, 8)])
def test_the_segment_covers_the_prbs7_period(ahead, behind):
    (first, bits), = transient.SEGMENTS
    compared = halves_compared(12 + ahead, 154 - behind, 19 + ahead, 153 - behind)
    assert compared.max() < bits
    assert transient.period_coverage([first], [compared]) == 127
    assert len(compared) >= 127


def test_a_segment_of_104_bits_falls_short():
    compared = halves_compared(12, 90, 19, 89)
    assert len(compared) < 127
    assert transient.period_coverage([0], [compared]) < 127


CORNER = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.8, "process": "tt"}


@pytest.fixture
def calibrated(monkeypatch):
    monkeypatch.setattr(decks, "driver_legs", lambda corner, folder: (66, 60))


def test_the_deck_runs_the_whole_segment_at_the_lane_step(tmp_path, calibrated):
    text, name, data, victim = transient.segment_deck(CORNER, tmp_path, 84, [44, 22, 44, 22], 0)
    (first, bits), = transient.SEGMENTS
    assert f".tran {transient.LANE_STEP} {START + bits * UI:.4e}" in text
    assert f"bits {first} to {first + bits - 1}" in text.splitlines()[0]
    assert len(victim) == bits == 168
    assert data == tmp_path / "lane_1.txt"


def test_a_segment_on_an_odd_bit_fails(tmp_path, monkeypatch, calibrated):
    monkeypatch.setattr(transient, "SEGMENTS", ((1, 168),))
    with pytest.raises(transient.TransientError):
        transient.segment_deck(CORNER, tmp_path, 84, [44, 22, 44, 22], 0)


def test_period_coverage_counts_a_gap():
    assert transient.period_coverage([0, 64], [np.arange(20, 76), np.arange(20, 76)]) == 112
    assert transient.period_coverage([0, 0], [np.arange(0, 64), np.arange(0, 64)]) == 64


# ------------------------------------------------------------------------------
# Comparison over segments
# ------------------------------------------------------------------------------

def segment(first, bits, depth, flips=()):
    """Received halves as a lane with a pipeline of the given depth would give them."""
    sent = transient.sequences(first, bits)[0]
    even_index = np.arange(24, bits - 12, 2)
    odd_index = even_index + 1
    even = sent[even_index - 2 * depth].copy()
    odd = sent[odd_index - 2 * depth].copy()
    for position in flips:
        even[position] ^= 1
    return sent, even, even_index, odd, odd_index


def test_segments_at_one_depth_compare_clean():
    lane = transient.compare_segments([segment(0, 104, 2), segment(64, 104, 2)])
    assert (lane.errors, lane.depth, lane.segment_depths) == (0, 2, [2, 2])
    assert lane.bits == lane.bits_even + lane.bits_odd == 2 * 68
    assert lane.second_errors > 30
    assert transient.period_coverage([0, 64], lane.compared) == 127


@pytest.mark.parametrize("depths", [(2, 3), (3, 2), (2, 1)])
def test_a_depth_that_differs_between_segments_gives_errors(depths):
    lane = transient.compare_segments([segment(0, 104, depths[0]), segment(64, 104, depths[1])])
    assert lane.segment_depths == list(depths)
    assert lane.errors >= 34 / 4
    assert lane.errors == lane.errors_even + lane.errors_odd


def test_errors_of_each_segment_add():
    lane = transient.compare_segments([segment(0, 104, 2, flips=(3,)), segment(64, 104, 2, flips=(5, 9))])
    assert (lane.errors, lane.errors_even, lane.errors_odd) == (3, 3, 0)


def test_a_swapped_segment_gives_errors():
    first, second = segment(0, 104, 2), segment(64, 104, 2)
    swapped = (second[0], first[1], first[2], first[3], first[4])
    with pytest.raises(ValueError):
        transient.compare_segments([first, swapped])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_applied_terms():
    h1_even, h1_odd, centre = transient.applied_terms([0.100, -0.080, 0.120, -0.050])
    assert h1_even == pytest.approx(0.090)
    assert h1_odd == pytest.approx(0.085)
    assert centre == pytest.approx(0.0225)


def test_centre_codes():
    table = np.zeros((128, 5))
    table[:, 0] = np.arange(128)
    table[:, 1] = 4e-9 + 10e-12 * np.arange(128)
    table[:, 2] = 5e-9 + 20e-12 * np.arange(128)
    assert transient.centre_codes(25e-12, table) == pytest.approx(2.5)
    assert transient.centre_codes(-30e-12, table) == pytest.approx(-3.0)
    with pytest.raises(transient.TransientError):
        transient.centre_codes(25e-12, table[::-1])


def test_energy_per_bit_weights_each_segment_by_its_bits():
    assert transient.energy_per_bit([(2e-12, 10), (3e-12, 30)]) == pytest.approx(0.125)
    with pytest.raises(transient.TransientError):
        transient.energy_per_bit([])


def test_segment_energy():
    time = np.linspace(0, 20 * UI, 401)
    wave = {"time": time, "i(vdd_ip)": np.full_like(time, -1e-3)}
    joules, bits = transient.segment_energy(wave, 1.8, 10 * UI)
    assert bits == pytest.approx(10)
    assert joules == pytest.approx(1.8e-3 * 10 * UI)


def blocks_with(table_even, table_odd, aperture):
    grid = np.arange(0, 30 * UI, 5e-12)
    victim = np.maximum(0, 0.4 - np.abs(grid - 2.2e-9) * 0.4 / UI)
    table = np.zeros((128, 5))
    table[:, 0] = np.arange(128)
    table[:, 1] = table_even + 1e-12 * np.arange(128)
    table[:, 2] = table_odd + 1e-12 * np.arange(128)
    return {"grid": grid, "responses": {"victim": victim}, "table": table,
            "aperture": np.array(aperture)}


def test_sampling_phases_name_the_decided_bit():
    # strobe path six UI and a bit behind the data
    blocks = blocks_with(5.90e-9, 5.88e-9, [-20e-12, -10e-12])
    phases = transient.sampling_phases(blocks, 10)
    expected = [5.90e-9 + 10e-12 - 20e-12 - 6 * UI, 5.88e-9 + 10e-12 - 10e-12 - 6 * UI]
    assert phases == pytest.approx(expected, abs=1e-15)


def test_lead_in_ends_sixteen_ui_after_the_channel_delay():
    blocks = blocks_with(5.90e-9, 5.88e-9, [0.0, 0.0])
    assert transient.lead_in_end(blocks) == pytest.approx(START + 2.2e-9 + 16 * UI)


# ------------------------------------------------------------------------------
# Eyes on a synthetic lane
# ------------------------------------------------------------------------------

TIMING = 0.3 * UI


def synthetic_wave(victim, h1_even=0.05, h1_odd=0.03, vref=1.2, timing=TIMING):
    """Slicer input of a lane whose even and odd bits see their own h1."""
    bits = len(victim)
    time = np.arange(0, START + bits * UI + 1e-13, 5e-12)
    index = np.clip(np.floor((time - START - timing) / UI + 0.5).astype(int), 1, bits - 1)
    h1 = np.where(index % 2 == 0, h1_even, h1_odd)
    pad = vref + 0.3 * (2 * victim[index] - 1.0) + h1 * (2 * victim[index - 1] - 1.0)
    phase = (time - START - timing) / (2 * UI)
    clock_e = np.where((phase - np.floor(phase)) < 0.5, 1.8, 0.0)
    clock_o = np.where((phase - 0.5 - np.floor(phase - 0.5)) < 0.5, 1.8, 0.0)
    wave = {"time": time, "v(pad)": pad, "v(xlane.vref_e)": np.full_like(time, vref),
            "v(xlane.vref_o)": np.full_like(time, vref),
            "v(xlane.clk_e)": clock_e, "v(xlane.clk_o)": clock_o}
    return wave


def synthetic_eye(thresholds, shift=0.0):
    victim = transient.sequences(0, 104)[0]
    wave = synthetic_wave(victim)
    found, count = transient.segments_eye([wave], [victim], 1.8, np.zeros(2), [TIMING, TIMING],
                                          np.asarray(thresholds), START + 20 * UI, shift)
    return found.height, count


def test_eye_about_the_selected_thresholds():
    height, count = synthetic_eye([0.05, -0.05, 0.03, -0.03])
    assert height == pytest.approx(0.6, abs=1e-6)
    assert 75 <= count <= 84


@pytest.mark.parametrize("thresholds, height", [
    ([0.03, -0.03, 0.05, -0.05], 0.56),     # halves swapped
    ([-0.05, 0.05, -0.03, 0.03], 0.4),      # upper and lower swapped
    ([0.10, -0.10, 0.06, -0.06], 0.5),      # h1 doubled
])
def test_eye_catches_a_wrong_threshold(thresholds, height):
    assert synthetic_eye(thresholds)[0] == pytest.approx(height, abs=1e-6)


# ------------------------------------------------------------------------------
# Word register setup
# ------------------------------------------------------------------------------

PS = 1e-12
WORD_EDGES = np.array([2.5e-9, 7.5e-9, 12.5e-9, 17.5e-9])
WORD_TIME = np.arange(0, 20e-9 + PS / 2, PS)


def toggles(changes, ramp=20 * PS, vdd=1.8):
    """Logic signal, low at first, that crosses mid-rail at each of the changes."""
    level = np.zeros_like(WORD_TIME)
    for k, at in enumerate(np.sort(changes)):
        level += (-1) ** k * np.clip((WORD_TIME - at) / ramp + 0.5, 0, 1)
    return vdd * level


def word_wave(first, second):
    """Two registers: word clock high for half of each 5 ns period, inputs
    changing the given times before each rising edge and once 300 ps after
    the second edge, on the hold side."""
    wave = {"time": WORD_TIME}
    registers = []
    for name, before in (("first", first), ("second", second)):
        clock = f"v({name}.load_bar)"
        wave[clock] = toggles(np.sort(np.concatenate([WORD_EDGES, WORD_EDGES + 2.5e-9])))
        inputs = []
        for k, ahead in enumerate(before):
            node = f"v({name}.in{k})"
            changes = WORD_EDGES - ahead
            if k == 0:
                changes = np.sort(np.append(changes, WORD_EDGES[1] + 300 * PS))
            wave[node] = toggles(changes)
            inputs.append(node)
        registers.append((clock, tuple(inputs)))
    return wave, tuple(registers)


def test_word_setup_is_the_last_change_to_the_rising_edge():
    wave, registers = word_wave([700 * PS, 900 * PS], [550 * PS, 400 * PS])
    found = transient.word_setup(wave, 1.8, 1e-9, registers)
    assert found == pytest.approx(400 * PS, abs=2 * PS)


def test_word_setup_takes_the_worst_register_in_either_order():
    wave, registers = word_wave([450 * PS, 800 * PS], [650 * PS, 600 * PS])
    assert transient.word_setup(wave, 1.8, 1e-9, registers) == pytest.approx(450 * PS, abs=2 * PS)
    assert transient.word_setup(wave, 1.8, 1e-9, registers[::-1]) == pytest.approx(450 * PS, abs=2 * PS)
    wave, registers = word_wave([650 * PS, 600 * PS], [450 * PS, 800 * PS])
    assert transient.word_setup(wave, 1.8, 1e-9, registers) == pytest.approx(450 * PS, abs=2 * PS)


def test_word_setup_ignores_edges_before_the_start():
    wave, registers = word_wave([700 * PS, 900 * PS], [550 * PS, 400 * PS])
    # a change just before the first edge only, which the start leaves out
    node = registers[1][1][1]
    wave[node] = toggles(np.concatenate([[WORD_EDGES[0] - 50 * PS], WORD_EDGES[1:] - 400 * PS]))
    assert transient.word_setup(wave, 1.8, 5e-9, registers) == pytest.approx(400 * PS, abs=2 * PS)
    assert transient.word_setup(wave, 1.8, 1e-9, registers) == pytest.approx(50 * PS, abs=2 * PS)


def test_word_setup_without_an_input_fails():
    wave, registers = word_wave([700 * PS, 900 * PS], [550 * PS, 400 * PS])
    del wave[registers[0][1][1]]
    with pytest.raises(transient.TransientError):
        transient.word_setup(wave, 1.8, 1e-9, registers)


def test_word_setup_without_a_clock_edge_fails():
    wave, registers = word_wave([700 * PS, 900 * PS], [550 * PS, 400 * PS])
    wave[registers[0][0]] = np.zeros_like(WORD_TIME)
    with pytest.raises(transient.TransientError):
        transient.word_setup(wave, 1.8, 1e-9, registers)


def test_the_lane_saves_every_word_register_node():
    for clock, inputs in transient.WORD_REGISTERS:
        assert clock in transient.VECTORS
        assert all(node in transient.VECTORS for node in inputs)
    assert len(transient.WORD_REGISTERS) == 2
    assert all(len(inputs) == 6 for _, inputs in transient.WORD_REGISTERS)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_a_segment_that_writes_no_waveform_fails(tmp_path, monkeypatch, calibrated):
    monkeypatch.setattr(spice, "run", lambda text, folder, name: "")
    corner = {"header": "h", "netlist": "n", "vdd": 1.8, "process": "tt"}
    with pytest.raises(waveform.MissingFileError):
        transient.run_segment(corner, tmp_path, 64, [32, 32, 32, 32], 0)


def full_wave(index):
    bits = transient.SEGMENTS[index][1]
    time = np.arange(0, START + bits * UI + 1e-13, 5e-12)
    wave = {"time": time}
    for name in transient.VECTORS:
        wave[waveform.vector_key(name)] = np.zeros_like(time)
    return wave


APPLIED = {"thresholds": [0.1, -0.1, 0.1, -0.1], "aperture": [0.0, 0.0]}


def inputs():
    waves = [full_wave(index) for index in range(len(transient.SEGMENTS))]
    victims = [transient.sequences(*entry)[0] for entry in transient.SEGMENTS]
    return waves, victims


def test_clean_inputs_pass_the_checks():
    waves, victims = inputs()
    transient.check_inputs(waves, victims, APPLIED)
    transient.check_codes(64, [40, 24, 40, 24])


def drop_vector(waves, victims):
    del waves[-1]["v(qo2)"]


def add_nan(waves, victims):
    waves[0]["v(pad)"][100] = np.nan


def cut_short(waves, victims):
    for name in waves[-1]:
        waves[-1][name] = waves[-1][name][:-400]


def shorten_vector(waves, victims):
    waves[0]["i(vdd_ip)"] = waves[0]["i(vdd_ip)"][:-1]


def drop_segment(waves, victims):
    waves.pop()


def wrong_victim(waves, victims):
    first, bits = transient.SEGMENTS[-1]
    victims[-1] = transient.sequences(first + 2, bits)[0]


@pytest.mark.parametrize("spoil", [drop_vector, add_nan, cut_short, shorten_vector, drop_segment,
                                   wrong_victim])
def test_a_garbled_waveform_fails(spoil):
    waves, victims = inputs()
    spoil(waves, victims)
    with pytest.raises(transient.TransientError):
        transient.check_inputs(waves, victims, APPLIED)


@pytest.mark.parametrize("applied", [
    {"thresholds": [0.1, -0.1, 0.1], "aperture": [0.0, 0.0]},
    {"thresholds": [0.1, -0.1, 0.1, np.nan], "aperture": [0.0, 0.0]},
    {"thresholds": [0.1, -0.1, 0.1, -0.1]},
])
def test_bad_applied_values_fail(applied):
    waves, victims = inputs()
    with pytest.raises(transient.TransientError):
        transient.check_inputs(waves, victims, applied)


@pytest.mark.parametrize("delay_code, codes", [(128, [40, 24, 40, 24]), (64, [40, 24, 64, 24]),
                                               (64, [40, 24, 40])])
def test_bad_codes_fail(delay_code, codes):
    with pytest.raises(transient.TransientError):
        transient.check_codes(delay_code, codes)


def test_figures_refuse_a_garbled_waveform():
    waves, victims = inputs()
    drop_vector(waves, victims)
    with pytest.raises(transient.TransientError):
        transient.figures({"vdd": 1.8}, waves, victims, {}, APPLIED, 64, [40, 24, 40, 24])


# ------------------------------------------------------------------------------
# Eye figure
# ------------------------------------------------------------------------------

def test_conditional_eye_plot_writes_a_png(tmp_path):
    victim = transient.sequences(0, 104)[0]
    wave = synthetic_wave(victim)
    samples = transient.aperture_bits(wave, 1.8, np.zeros(2), [TIMING, TIMING], victim, START + 20 * UI)
    out = tmp_path / "eye.png"
    plots.conditional_eye_plot(wave, samples, [0.05, -0.05, 0.03, -0.03], out, "synthetic lane")
    assert out.read_bytes().startswith(PNG)


def test_conditional_eye_plot_needs_samples_and_thresholds(tmp_path):
    victim = transient.sequences(0, 104)[0]
    wave = synthetic_wave(victim)
    samples = transient.aperture_bits(wave, 1.8, np.zeros(2), [TIMING, TIMING], victim, START + 20 * UI)
    with pytest.raises(ValueError):
        plots.conditional_eye_plot(wave, samples, [0.05, -0.05, 0.03], tmp_path / "a.png", "x")
    del samples["previous"]
    with pytest.raises(ValueError):
        plots.conditional_eye_plot(wave, samples, [0.05, -0.05, 0.03, -0.03], tmp_path / "b.png", "x")


def lane_waves(h1_first, h1_second):
    """Two segments of a synthetic lane sampled 2.2 ns after each launch."""
    waves, victims = [], []
    for (first, bits), h1 in zip(TWO_SEGMENTS, (h1_first, h1_second)):
        victim = transient.sequences(first, bits)[0]
        wave = synthetic_wave(victim, h1_even=h1, timing=2.2e-9)
        for name in transient.VECTORS:
            wave.setdefault(waveform.vector_key(name), np.zeros_like(wave["time"]))
        waves.append(wave)
        victims.append(victim)
    return waves, victims


@pytest.mark.parametrize("h1, limiting", [((0.05, 0.07), 1), ((0.07, 0.05), 0)])
def test_eye_plot_shows_the_segment_that_limits_the_eye(tmp_path, monkeypatch, h1, limiting):
    monkeypatch.setattr(transient, "SEGMENTS", TWO_SEGMENTS)
    blocks = blocks_with(2.2e-9 + 6 * UI, 2.2e-9 + 6 * UI, [0.0, 0.0])
    waves, victims = lane_waves(*h1)
    applied = {"thresholds": [0.05, -0.05, 0.03, -0.03], "aperture": [0.0, 0.0]}
    out = tmp_path / "eye.png"
    assert transient.eye_plot({"vdd": 1.8}, waves, victims, blocks, applied, 0, out, "run") == limiting
    assert out.read_bytes().startswith(PNG)

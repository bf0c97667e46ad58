# ------------------------------------------------------------------------------
# test_quad.py             Quad block deck searches and slots
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from readeq import quad, waveform
from readeq.decks import UI
from readeq.spice import ROOT, SimulationError

MV = 1e-3
PS = 1e-12
VDD = 1.8
CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# synthetic slicers
# ------------------------------------------------------------------------------

def slicer_trial(thresholds, miss=0.0, runs=None):
    """A trial whose slicer k decides 1 above thresholds[k]; the pad lands miss off its aim."""
    def trial(even, odd):
        if runs is not None:
            runs.append(max(len(levels) for levels in (even, odd) if levels is not None))
        seen = [None if levels is None else np.asarray(levels) + miss for levels in (even, odd)]
        ones = [None if seen[k // 2] is None else seen[k // 2] > thresholds[k] for k in range(4)]
        return seen, ones
    return trial


@pytest.mark.parametrize("truth", [
    (3.1, 3.1, 2.9, 2.9),
    (64.2, 58.7, 71.3, 69.9),
    (-127.4, -120.0, -131.9, -140.2),
])
def test_known_thresholds_found_within_a_millivolt(truth):
    truth = np.array(truth) * MV
    code = int(round(truth.mean() / quad.LSB)) + 32
    guesses, spans = zip(*(quad.first_guess(np.full((4, 64), np.nan), k, code) for k in range(4)))
    found = quad.search_thresholds(slicer_trial(truth, miss=0.3 * MV), guesses, spans)
    assert np.all(np.abs(np.array(found) - truth) <= 0.5 * MV)


def test_upper_and_lower_slicers_not_swapped():
    truth = np.array([120.0, -80.0, 130.0, -90.0]) * MV
    found = quad.search_thresholds(slicer_trial(truth), truth + 5 * MV, [16 * MV] * 4)
    assert np.all(np.abs(np.array(found) - truth) <= 0.5 * MV)
    found = quad.search_thresholds(slicer_trial(truth[[1, 0, 3, 2]]), truth[[1, 0, 3, 2]] - 5 * MV,
                                   [16 * MV] * 4)
    assert np.all(np.abs(np.array(found) - truth[[1, 0, 3, 2]]) <= 0.5 * MV)


def test_one_half_leaves_the_other_unmeasured():
    truth = np.array([10.0, 12.0, -20.0, -22.0]) * MV
    found = quad.search_thresholds(slicer_trial(truth), [0.0] * 4, [32 * MV] * 4, halves=(1,))
    assert np.isnan(found[0]) and np.isnan(found[1])
    assert np.all(np.abs(np.array(found[2:]) - truth[2:]) <= 0.5 * MV)


def test_wrong_guess_widens_and_still_finds():
    truth = np.array([60.0, 60.0, 61.0, 61.0]) * MV
    found = quad.search_thresholds(slicer_trial(truth), [30 * MV] * 4, [12 * MV] * 4)
    assert np.all(np.abs(np.array(found) - truth) <= 0.5 * MV)


def test_search_that_cannot_bracket_raises():
    stuck = np.array([1.0, 1.0, 1.0, 1.0])
    with pytest.raises(quad.BracketError):
        quad.search_thresholds(slicer_trial(stuck), [0.0] * 4, [16 * MV] * 4)


def test_slicer_deciding_against_its_levels_raises():
    def trial(even, odd):
        seen = [np.asarray(even), np.asarray(odd)]
        ones = [seen[k // 2] < 0.0 for k in range(4)]
        return seen, ones
    with pytest.raises(quad.BracketError):
        quad.search_thresholds(trial, [0.0] * 4, [16 * MV] * 4)


def test_short_decisions_raise():
    def trial(even, odd):
        return [np.asarray(even), np.asarray(odd)], [np.array([True])] * 4
    with pytest.raises(SimulationError):
        quad.search_thresholds(trial, [0.0] * 4, [16 * MV] * 4)


def test_bracket_is_never_wider_than_the_resolution():
    search = quad.Search("test", 0.0, 16 * MV)
    search.add([0.0, 2.0 * MV], [False, True])
    with pytest.raises(quad.BracketError):
        search.threshold()
    search.add([0.9 * MV], [True])
    assert search.threshold() == pytest.approx(0.45 * MV)


def touching_pair(width):
    first = quad.Search("first", 0.5 * width, 2 * MV)
    first.add([0.0, width], [False, True])
    second = quad.Search("second", 1.5 * width, 2 * MV)
    second.add([width, 2 * width], [False, True])
    return first, second


@pytest.mark.parametrize("order", [0, 1])
def test_touching_brackets_never_share_their_common_end(order):
    pair = list(touching_pair(1.2 * MV))[::1 - 2 * order]
    levels = quad.half_levels(pair)
    assert len(levels) == 2
    assert 0.0 < levels[0] < 1.2 * MV < levels[1] < 2.4 * MV


def test_touching_brackets_close_on_an_exact_pad():
    first, second = touching_pair(1.2 * MV)
    truth = (0.5 * MV, 1.9 * MV)
    for _ in range(quad.PASSES):
        levels = quad.half_levels([first, second])
        if len(levels) == 0:
            break
        for search, value in zip((first, second), truth):
            search.add(levels, levels > value)
    assert first.threshold() == pytest.approx(truth[0], abs=0.5 * MV)
    assert second.threshold() == pytest.approx(truth[1], abs=0.5 * MV)


def test_time_search_in_picoseconds():
    search = quad.Search("aperture", 20 * PS, 120 * PS, quad.APERTURE_RESOLUTION, PS, "ps")
    for _ in range(quad.PASSES):
        if search.done():
            break
        times = search.plan(search.needed())
        search.add(times, times > 17.3 * PS)
    assert search.threshold() == pytest.approx(17.3 * PS, abs=2 * PS)


def test_aperture_decisions_may_cross_by_the_resolution_only():
    def crossed(one_at, zero_at):
        search = quad.Search("aperture", 20 * PS, 120 * PS, quad.APERTURE_RESOLUTION, PS, "ps",
                             inversion=quad.APERTURE_INVERSION)
        search.add([one_at * PS, zero_at * PS], [True, False])
        return search.bracket()

    assert crossed(30.79, 33.64) == (pytest.approx(30.79 * PS), pytest.approx(33.64 * PS))
    with pytest.raises(quad.BracketError, match="decided 0 at 35.00 ps and 1 at 30.00 ps"):
        crossed(30.0, 35.0)


def test_end_codes_allow_the_tables_crossing():
    assert quad.code_inversion(16) == quad.INVERSION
    assert quad.code_inversion(48) == quad.INVERSION
    assert quad.code_inversion(15) == quad.END_INVERSION
    assert quad.code_inversion(49) == quad.END_INVERSION


def test_codes_from_midscale_outwards():
    assert quad.code_order((16, 24, 32, 40, 48)) == ([32, 40, 48], [24, 16])
    with pytest.raises(ValueError):
        quad.code_order((16, 64))


def test_guess_from_two_measured_codes():
    table = np.full((4, 64), np.nan)
    table[0, 32], table[0, 40] = 3 * MV, 70 * MV
    guess, span = quad.first_guess(table, 0, 48)
    assert guess == pytest.approx(137 * MV)
    assert span == quad.SPAN_TWO


# ------------------------------------------------------------------------------
# slots on a synthetic waveform
# ------------------------------------------------------------------------------

def level_corners(even, odd, levels_even, levels_odd, reference):
    edges = np.concatenate([even, odd])
    order = np.argsort(edges)
    levels = reference + np.concatenate([levels_even, levels_odd])[order]
    return quad.slot_corners(edges[order], [(level, level, None) for level in levels])


def synthetic_wave(levels_even, levels_odd, thresholds):
    """Clocks, pad, references and SR outputs of an ideal quad."""
    count = len(levels_even)
    even, odd = quad.nominal_edges(count)
    stop = even[-1] + quad.PERIOD / 2 + UI / 2 + 50 * PS
    time = np.arange(0.0, stop, 1 * PS)
    pad = np.interp(time, *zip(*level_corners(even, odd, levels_even, levels_odd, 1.27)))
    wave = {"time": time, "v(pad)": pad, "v(xlane.vref_e)": np.full_like(time, 1.27),
            "v(xlane.vref_o)": np.full_like(time, 1.27)}
    for half, edges in enumerate((even, odd)):
        first = edges[0] - quad.PERIOD * quad.SKIPPED[half]
        high = ((time - first) % quad.PERIOD < quad.PERIOD / 2) & (time >= first)
        if half == 1:
            # the odd clock starts high, as clk_gen leaves it at DC
            high |= time < first - quad.PERIOD / 2
        wave[quad.CLOCK_NODES[half]] = np.where(high, VDD, 0.0)
        for k in (2 * half, 2 * half + 1):
            output = np.zeros_like(time)
            for edge in edges:
                decided = np.interp(edge - quad.SEEN_BEFORE, time, pad) - 1.27 > thresholds[k]
                output[time > edge + 100 * PS] = VDD if decided else 0.0
            wave[quad.SLICER_NODES[k]] = output
    return wave


def test_slot_results_keep_each_slicer_on_its_own_half():
    thresholds = np.array([10.0, -10.0, 20.0, -20.0]) * MV
    even = np.array([15.0, 5.0, -5.0, -15.0]) * MV
    odd = np.array([25.0, 15.0, -15.0, -25.0]) * MV
    wave = synthetic_wave(even, odd, thresholds)
    edges, seen, ones = quad.slot_results(wave, VDD, 4)
    assert np.allclose(seen[0], even, atol=0.05 * MV)
    assert np.allclose(seen[1], odd, atol=0.05 * MV)
    assert list(ones[0]) == [True, False, False, False]
    assert list(ones[1]) == [True, True, True, False]
    assert list(ones[2]) == [True, False, False, False]
    assert list(ones[3]) == [True, True, True, False]
    # the first even edge is skipped, so each odd slot comes a UI before its even one
    assert np.all(edges[0] - edges[1] == pytest.approx(UI, abs=2 * PS))


def test_too_few_edges_raise():
    wave = synthetic_wave([0.0] * 3, [0.0] * 3, np.zeros(4))
    with pytest.raises(SimulationError):
        quad.slot_results(wave, VDD, 5)


def test_levels_move_clear_of_the_edges():
    even, odd = quad.nominal_edges(3)
    corners = level_corners(even, odd, [0.0, 0.1, 0.2], [0.05, 0.15, 0.25], 1.0)
    moves = np.array([at for at, _ in corners[1::2]])
    edges = np.sort(np.concatenate([even, odd]))[:-1]
    assert np.allclose(moves - edges, quad.MOVE)
    with pytest.raises(ValueError):
        quad.slot_corners(np.array([0.0, quad.MOVE]), [(1.0, 1.0, None)] * 2)


# ------------------------------------------------------------------------------
# deck and data files
# ------------------------------------------------------------------------------

def test_block_deck_keeps_the_data_path_only():
    deck = quad.quad_deck({"header": "header.spice", "netlist": "cells.spice", "vdd": VDD}, 1.27)
    block = deck[deck.index(".subckt quad_block"):deck.index(".ends quad_block")]
    for name in ("xpad", "xodt", "xvref", "xbias", "xdac0", "xdac3", "xquad", "xclk", "cw_din"):
        assert f"\n{name} " in block
    for name in ("xrx", "xdly", "cw_strobe"):
        assert f"\n{name} " not in block
    assert block.count("deser_pins") == 2
    assert "xdrive2 clock_b strobe_d" in deck


def test_deser_pins_hold_every_input_gate():
    text = (ROOT / "spice" / "deser.spice").read_text()
    cells = quad.cell_statements(text)
    loads = quad.pin_loads(cells, "deser", {port: port for port in cells["deser"][0]}, {},
                           quad.DESER_INPUTS, [])
    gates = {pin: sum(1 for load in loads if load[0] != "c" and load[1] == pin) for pin in quad.DESER_INPUTS}
    # an inverter and half the clock gates of four flops on each clock, one flop input on each data pin
    assert gates == {"d": 2, "s[1]": 2, "s[0]": 2, "clk": 18, "clk_n": 18}


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(waveform.MissingFileError):
        waveform.read_wrdata(tmp_path / "absent.txt", quad.VECTORS)


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "short_row.txt", "time_backwards.txt"])
def test_garbled_data_file_fails(name):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(CASES / name, quad.VECTORS)


def test_data_file_without_the_slicers_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(pad) v(xlane.clk_e)\n0 1.27 0\n1e-12 1.27 0\n")
    with pytest.raises(waveform.MissingVectorError):
        waveform.read_wrdata(path, quad.VECTORS)


def test_settled_search_starts_about_the_settling_bracket():
    search = quad.Search("settling", 0.0, 16 * MV)
    search.add([-2 * MV, 0.0, 2 * MV], [False, False, True])
    guess, span = quad.fine_guess(search)
    assert guess == pytest.approx(1 * MV)
    assert span == pytest.approx(2 * MV + 2 * quad.DRIFT)
    search = quad.Search("settling", 0.0, 16 * MV)
    search.add([-2 * MV, 2 * MV], [True, True])
    guess, span = quad.fine_guess(search)
    assert guess + span / 2 >= -2 * MV and guess < -2 * MV


def test_steps_lie_inside_their_slots():
    even, odd = quad.nominal_edges(2)
    edges = np.sort(np.concatenate([even, odd]))
    slots = [(1.0, 1.04, edge + 20 * PS) for edge in edges]
    corners = quad.slot_corners(edges, slots)
    times = np.array([at for at, _ in corners])
    assert np.all(np.diff(times) > 0)
    with pytest.raises(ValueError):
        quad.slot_corners(edges, [(1.0, 1.04, edge - 500 * PS) for edge in edges])


def test_settling_bracket_tolerates_drift_but_a_settled_one_does_not():
    settling = quad.Search("settling", 0.0, 16 * MV, inversion=2 * quad.DRIFT)
    settling.add([2.0 * MV, 0.4 * MV], [False, True])
    assert settling.bracket() == (pytest.approx(0.4 * MV), pytest.approx(2.0 * MV))
    settled = quad.Search("settled", 0.0, 16 * MV)
    settled.add([2.0 * MV, 0.4 * MV], [False, True])
    with pytest.raises(quad.BracketError):
        settled.bracket()


def test_bracket_error_names_its_slicer():
    search = quad.Search("probe slicer 3", 0.0, 0.01, slicer=3)
    search.add([0.005, 0.010], [True, False])
    with pytest.raises(quad.BracketError) as raised:
        search.bracket()
    assert raised.value.slicer == 3


def test_trend_guess_follows_the_bend_beyond_three_codes():
    table = np.full((4, 64), np.nan)
    table[0, [32, 40, 48]] = np.array([10.0, 80.0, 165.0]) * MV
    guess, span = quad.trend_guess(table, 0, 56)
    # line through 40 and 48 gives 250 mV, the quadratic 265 mV
    assert guess == pytest.approx(280 * MV)
    assert span == pytest.approx(30 * MV)
    table[1, [24, 16, 8]] = np.array([-57.0, -127.0, -210.0]) * MV
    guess, span = quad.trend_guess(table, 1, 0)
    assert guess == pytest.approx(-319 * MV)
    assert span == pytest.approx(26 * MV)


def test_trend_guess_on_a_straight_table_keeps_the_narrow_span():
    table = np.full((4, 64), np.nan)
    table[2, [24, 32, 40]] = np.array([-64.0, 0.0, 64.0]) * MV
    guess, span = quad.trend_guess(table, 2, 48)
    assert guess == pytest.approx(128 * MV)
    assert span == quad.SPAN_TWO
    table[3, [32, 40]] = np.array([0.0, 70.0]) * MV
    assert quad.trend_guess(table, 3, 48) == quad.first_guess(table, 3, 48)


class SyntheticTransient:
    """A paused transient whose slicer k decides 1 above truth[k], about each half's reference."""

    truth = np.zeros(4)

    def __init__(self, bench, slicer_codes, select):
        self.bench, self.codes, self.select = bench, slicer_codes, select
        self.cycles = 0

    def add(self, specs, halves, gap=quad.GAP, settle=False, at=0):
        count = len(specs[0])
        self.cycles = max(self.cycles + gap, at) + count
        seen = [np.array([before for before, _, _ in specs[half]]) if half in halves else None for half in (0, 1)]
        ones = [None if seen[k // 2] is None else seen[k // 2] > self.truth[k] for k in range(4)]
        return 0, None, seen, ones


def turns(monkeypatch, truth, select, lost):
    SyntheticTransient.truth = np.asarray(truth) * MV
    monkeypatch.setattr(quad, "Transient", SyntheticTransient)
    bench = type("Bench", (), {"name": "synthetic", "references": lambda self, select: (0.0, 0.0)})()
    guesses, spans = zip(*(quad.first_guess(np.full((4, 64), np.nan), k, 56) for k in range(4)))
    found, _ = quad.measure(bench, [56] * 4, select, guesses, spans, (0, 1), quad.END_INVERSION, lost)
    return np.array(found) / MV


@pytest.mark.parametrize("unreachable", [0, 1])
def test_a_half_beyond_reach_leaves_the_other_measured_in_its_turn(monkeypatch, unreachable):
    truth = np.array([210.0, 210.0, 190.0, 190.0])
    truth[2 * unreachable:2 * unreachable + 2] = 900.0
    lost = []
    found = turns(monkeypatch, truth, quad.TRAINING, lost)
    kept = 1 - unreachable
    assert np.all(np.isnan(found[2 * unreachable:2 * unreachable + 2]))
    assert np.all(np.abs(found[2 * kept:2 * kept + 2] - truth[2 * kept:2 * kept + 2]) <= 0.5)
    assert [error.slicer // 2 for error in lost] == [unreachable]


def test_both_halves_beyond_reach_are_both_lost(monkeypatch):
    lost = []
    found = turns(monkeypatch, [900.0] * 4, quad.TRAINING, lost)
    assert np.all(np.isnan(found))
    assert sorted(error.slicer // 2 for error in lost) == [0, 1]


def test_halves_that_share_their_slots_still_raise(monkeypatch):
    with pytest.raises(quad.BracketError):
        turns(monkeypatch, [900.0, 900.0, 190.0, 190.0], quad.MISSION, [])
    with pytest.raises(quad.BracketError):
        turns(monkeypatch, [210.0, 210.0, 900.0, 900.0], quad.TRAINING, None)


# ------------------------------------------------------------------------------
# training codes of each half
# ------------------------------------------------------------------------------

class RecordedBench:
    """A block deck session that only counts; measure() is replaced in these tests."""

    def __init__(self, corner, folder, name, level):
        self.dc = {quad.TRAINING: (1.58, 0.97)}
        self.cpu = 0.0

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False


def recorded_job(monkeypatch, codes, half_codes, reach=400.0):
    """table_job over synthetic slicers at 8 mV a code from code 32, the halves searched at each code."""
    searched = []

    def measure(bench, slicer_codes, select, guesses, spans, halves, inversion, lost):
        code = slicer_codes[0]
        searched.append((code, tuple(halves)))
        level = 8.0 * (code - 32)
        if abs(level) > reach:
            error = quad.BracketError("beyond reach", slicer=2 * halves[0])
            if lost is None or len(halves) < 2:
                raise error
            lost.append(error)
            halves = halves[1:]
        found = [level * MV if k // 2 in halves else np.nan for k in range(4)]
        return found, None

    monkeypatch.setattr(quad, "Bench", RecordedBench)
    monkeypatch.setattr(quad, "measure", measure)
    corner = {"vdd": VDD}
    table, _, _, _ = quad.table_job(corner, None, "training", quad.TRAINING, codes, (0, 1),
                                    half_codes=half_codes)
    return table, searched


def test_each_half_is_searched_at_its_own_codes_only(monkeypatch):
    half_codes = (frozenset((24, 32, 40)), frozenset((32, 40, 48, 56)))
    table, searched = recorded_job(monkeypatch, [32, 40, 48, 56], half_codes)
    assert searched == [(32, (0, 1)), (40, (0, 1)), (48, (1,)), (56, (1,))]
    assert np.flatnonzero(np.isfinite(table[0])).tolist() == [32, 40]
    assert np.flatnonzero(np.isfinite(table[3])).tolist() == [32, 40, 48, 56]
    assert table[2, 56] == pytest.approx(192 * MV)


def test_codes_of_the_other_half_alone_in_both_orders(monkeypatch):
    half_codes = (frozenset((8, 16, 24)), frozenset((24,)))
    table, searched = recorded_job(monkeypatch, [24, 16, 8, 0], half_codes)
    assert searched == [(24, (0, 1)), (16, (0,)), (8, (0,))]
    assert np.flatnonzero(np.isfinite(table[1])).tolist() == [8, 16, 24]
    assert np.flatnonzero(np.isfinite(table[2])).tolist() == [24]


def test_a_half_out_of_reach_still_leaves_its_codes(monkeypatch):
    codes = (32, 52, 56, 63)
    table, searched = recorded_job(monkeypatch, list(codes), (frozenset(codes), frozenset(codes)), reach=170.0)
    assert searched == [(32, (0, 1)), (52, (0, 1)), (56, (0, 1)), (63, (1,))]
    assert np.isnan(table[0, 56]) and np.isfinite(table[2, 56])
    assert np.isnan(table[2, 63])


def test_training_codes_need_one_set_for_each_half():
    with pytest.raises(ValueError):
        quad.thresholds({"vdd": VDD}, None, training_codes=(8, 16, 24))

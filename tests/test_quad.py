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


def test_guesses_follow_the_dac_current():
    # a DAC whose current bends by a third at its ends, and a table linear in that current
    code = np.arange(64) - 32.0
    current = 4.4e-6 * code * (1 - (code / 48) ** 2)
    table = np.full((4, 64), np.nan)
    table[0, [32, 40]] = 2000.0 * current[[32, 40]]
    guess, span = quad.first_guess(table, 0, 60, current)
    assert guess == pytest.approx(2000.0 * current[60])
    assert span == quad.SPAN_TWO
    table[1, 48] = 2000.0 * current[48]
    per_code = 2000.0 * (current[-1] - current[0]) / 63
    guess, span = quad.first_guess(table, 1, 30, current)
    assert guess == pytest.approx(2000.0 * current[48] + 2000.0 * (current[30] - current[48]) / per_code * quad.LSB)
    assert span == pytest.approx(quad.SPAN_ONE + 18 * quad.SPAN_GROWTH)
    # quadratic in the current: the curve is exact and the bend is added once more
    table[2, [32, 40, 48]] = 2000.0 * current[[32, 40, 48]] + 3e6 * current[[32, 40, 48]] ** 2
    truth = 2000.0 * current[56] + 3e6 * current[56] ** 2
    line, _ = quad.first_guess(table, 2, 56, current)
    guess, span = quad.trend_guess(table, 2, 56, current)
    assert guess == pytest.approx(truth + (truth - line))
    assert span == pytest.approx(max(quad.SPAN_TWO, 2 * abs(truth - line)))


def test_trend_guess_on_a_straight_table_keeps_the_narrow_span():
    table = np.full((4, 64), np.nan)
    table[2, [24, 32, 40]] = np.array([-64.0, 0.0, 64.0]) * MV
    guess, span = quad.trend_guess(table, 2, 48)
    assert guess == pytest.approx(128 * MV)
    assert span == quad.SPAN_TWO
    table[3, [32, 40]] = np.array([0.0, 70.0]) * MV
    assert quad.trend_guess(table, 3, 48) == quad.first_guess(table, 3, 48)


class SyntheticTransient:
    """A paused transient whose slicer k decides 1 above truth(code of k)[k], about each half's reference."""

    truth = staticmethod(lambda code: np.zeros(4))

    def __init__(self, bench, slicer_codes, select):
        self.bench, self.codes, self.select = bench, slicer_codes, select
        self.cycles = 0
        self.levels = [self.truth(code)[k] for k, code in enumerate(slicer_codes)]

    def add(self, specs, halves, gap=quad.GAP, settle=False, at=0):
        count = len(specs[0])
        self.cycles = max(self.cycles + gap, at) + count
        seen = [np.array([before for before, _, _ in specs[half]]) if half in halves else None for half in (0, 1)]
        ones = [None if seen[k // 2] is None else seen[k // 2] > self.levels[k] for k in range(4)]
        return 0, None, seen, ones


class SyntheticBench:
    """A block deck session at references 0 V, so levels about them are absolute."""

    def __init__(self, corner=None, folder=None, name="synthetic", level=0.0):
        self.name = name
        self.dc = {quad.MISSION: (0.0, 0.0), quad.TRAINING: (0.0, 0.0)}
        self.cpu = 0.0

    def references(self, select):
        return (0.0, 0.0)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False


def turns(monkeypatch, truth, select, lost, reach=(-400 * MV, 400 * MV)):
    monkeypatch.setattr(SyntheticTransient, "truth", staticmethod(lambda code: np.asarray(truth) * MV))
    monkeypatch.setattr(quad, "Transient", SyntheticTransient)
    guesses, spans = zip(*(quad.first_guess(np.full((4, 64), np.nan), k, 56) for k in range(4)))
    found, _ = quad.measure(SyntheticBench(), [56] * 4, select, guesses, spans, (0, 1), quad.END_INVERSION,
                            lost, reach)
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
    assert all(isinstance(error, quad.BeyondReach) and error.side == "above" for error in lost)


def test_both_halves_beyond_reach_are_both_lost(monkeypatch):
    lost = []
    found = turns(monkeypatch, [900.0] * 4, quad.TRAINING, lost)
    assert np.all(np.isnan(found))
    assert sorted(error.slicer // 2 for error in lost) == [0, 1]


@pytest.mark.parametrize("unreachable", [0, 1])
def test_halves_that_share_their_slots_lose_one_and_go_on(monkeypatch, unreachable):
    truth = np.array([210.0, 210.0, 190.0, 190.0])
    truth[2 * unreachable:2 * unreachable + 2] = 900.0
    lost = []
    found = turns(monkeypatch, truth, quad.MISSION, lost)
    kept = 1 - unreachable
    assert np.all(np.isnan(found[2 * unreachable:2 * unreachable + 2]))
    assert np.all(np.abs(found[2 * kept:2 * kept + 2] - truth[2 * kept:2 * kept + 2]) <= 0.5)
    assert [error.slicer // 2 for error in lost] == [unreachable]


def test_beyond_reach_without_a_lost_list_raises(monkeypatch):
    with pytest.raises(quad.BeyondReach):
        turns(monkeypatch, [900.0, 900.0, 190.0, 190.0], quad.MISSION, None)
    with pytest.raises(quad.BeyondReach):
        turns(monkeypatch, [210.0, 210.0, 900.0, 900.0], quad.TRAINING, None)


@pytest.mark.parametrize("warm", [24, 6, 2])
@pytest.mark.parametrize("select", [quad.MISSION, quad.TRAINING])
def test_decisions_count_only_after_the_warm_up(monkeypatch, warm, select):
    starts = []

    class Timed(SyntheticTransient):
        def add(self, specs, halves, gap=quad.GAP, settle=False, at=0):
            first = max(self.cycles + gap, at) if self.cycles else at
            starts.append((first, len(specs[0])))
            return super().add(specs, halves, gap, settle, at)

    monkeypatch.setattr(quad, "WARM", warm)
    monkeypatch.setattr(quad, "COARSE_FROM", warm // 3)
    monkeypatch.setattr(SyntheticTransient, "truth",
                        staticmethod(lambda code: np.array([63.2, 63.2, 58.9, 58.9]) * MV))
    monkeypatch.setattr(quad, "Transient", Timed)
    guesses, spans = zip(*(quad.first_guess(np.full((4, 64), np.nan), k, 40) for k in range(4)))
    found, _ = quad.measure(SyntheticBench(), [40] * 4, select, guesses, spans, (0, 1), quad.INVERSION, [],
                            (-400 * MV, 400 * MV))
    assert np.allclose(found, [63.2 * MV, 63.2 * MV, 58.9 * MV, 58.9 * MV], atol=0.5 * MV)
    coarse = [start for start in starts if start[0] < warm]
    assert all(start >= warm // 3 for start, _ in coarse)
    if warm == 2:
        assert coarse == []
    assert starts[len(coarse)][0] >= warm


class Inverted(SyntheticTransient):
    """Slicers 2 and 3 decide 1 below and 0 above their level, which no bracket can hold."""

    def add(self, specs, halves, gap=quad.GAP, settle=False, at=0):
        first, found, seen, ones = super().add(specs, halves, gap, settle, at)
        return first, found, seen, [None if one is None else (~one if k >= 2 else one)
                                    for k, one in enumerate(ones)]


def test_a_search_failure_other_than_reach_is_lost_as_such(monkeypatch):
    monkeypatch.setattr(SyntheticTransient, "truth", staticmethod(lambda code: np.full(4, 190.0 * MV)))
    monkeypatch.setattr(quad, "Transient", Inverted)
    guesses, spans = zip(*(quad.first_guess(np.full((4, 64), np.nan), k, 56) for k in range(4)))
    lost = []
    found, _ = quad.measure(SyntheticBench(), [56] * 4, quad.TRAINING, guesses, spans, (0, 1),
                            quad.END_INVERSION, lost, (-400 * MV, 400 * MV))
    assert np.allclose(found[:2], 190.0 * MV, atol=0.5 * MV) and np.all(np.isnan(found[2:]))
    assert len(lost) == 1 and lost[0].slicer // 2 == 1 and not isinstance(lost[0], quad.BeyondReach)
    with pytest.raises(quad.BracketError):
        quad.measure(SyntheticBench(), [56] * 4, quad.TRAINING, guesses, spans, (0, 1), quad.END_INVERSION,
                     None, (-400 * MV, 400 * MV))


# ------------------------------------------------------------------------------
# search to the pad's reach
# ------------------------------------------------------------------------------

def reach_search(truth, reach, guess=0.0, span=16 * MV, miss=0.0):
    search = quad.Search("reach", guess, span, slicer=0, reach=reach)
    planned = []
    for _ in range(quad.PASSES):
        if search.done():
            break
        levels = search.plan(search.needed())
        planned += list(levels)
        search.add(levels + miss, levels + miss > truth)
    return search, np.array(planned)


@pytest.mark.parametrize("sign", [1, -1])
def test_search_goes_to_the_reach_before_it_gives_up(sign):
    # four widenings of 16 mV reach 256 mV, and the pad reaches 527 mV
    reach = (-527 * MV, 527 * MV)
    search, planned = reach_search(sign * 450 * MV, reach, miss=0.2 * MV)
    assert search.threshold() == pytest.approx(sign * 450 * MV, abs=0.5 * MV)
    assert np.all(planned >= reach[0]) and np.all(planned <= reach[1])


@pytest.mark.parametrize("sign, side", [(1, "above"), (-1, "below")])
def test_threshold_beyond_the_reach_raises_beyond_reach(sign, side):
    reach = (-300 * MV, 250 * MV)
    with pytest.raises(quad.BeyondReach) as raised:
        reach_search(sign * 600 * MV, reach)
    assert raised.value.side == side and raised.value.slicer == 0


def test_threshold_just_inside_the_reach_is_found():
    reach = (-527 * MV, 219.5 * MV)
    search, planned = reach_search(218.8 * MV, reach, guess=200 * MV, span=8 * MV)
    assert search.threshold() == pytest.approx(218.8 * MV, abs=0.5 * MV)
    assert planned.max() <= reach[1]


def test_guess_outside_the_reach_starts_at_its_end():
    search = quad.Search("reach", 700 * MV, 16 * MV, reach=(-500 * MV, 500 * MV))
    assert search.guess == pytest.approx(500 * MV)
    assert np.all(search.plan(5) <= 500 * MV)


def test_search_without_a_reach_keeps_its_limit():
    search = quad.Search("aperture", 0.0, 16 * MV)
    search.add([-8 * MV, 8 * MV], [False, False])
    for _ in range(quad.WIDENINGS):
        levels = search.plan(4)
        search.add(levels, [False] * len(levels))
    with pytest.raises(quad.BracketError) as raised:
        search.plan(4)
    assert not isinstance(raised.value, quad.BeyondReach)


def test_empty_reach_is_refused():
    with pytest.raises(ValueError):
        quad.Search("reach", 0.0, 16 * MV, reach=(0.1, 0.1))


# ------------------------------------------------------------------------------
# table jobs on synthetic slicers
# ------------------------------------------------------------------------------

def steep(code):
    """A table that steepens towards the DAC's ends, 330 mV above the reference at code 63."""
    x = (code - 32) / 31
    return 0.2366 * x + 0.0934 * x ** 3


def synthetic_job(monkeypatch, truth, select, codes, reach, aperture_code=None):
    """table_job on synthetic slicers, with each search's codes in order."""
    searched = []

    class Recorded(SyntheticTransient):
        def __init__(self, bench, slicer_codes, select):
            super().__init__(bench, slicer_codes, select)
            searched.append(tuple(slicer_codes))

    monkeypatch.setattr(SyntheticTransient, "truth",
                        staticmethod(lambda code: np.array([truth(code), truth(code),
                                                            truth(code) - 2 * MV, truth(code) - 2 * MV])))
    monkeypatch.setattr(quad, "Transient", Recorded)
    monkeypatch.setattr(quad, "Bench", SyntheticBench)
    monkeypatch.setattr(quad, "aperture_search", lambda transient, found: np.array([1.0, 2.0]))
    table, _, _, offsets = quad.table_job({"vdd": VDD}, None, "synthetic", select, codes, reach, aperture_code)
    return table, searched, offsets


def test_steep_table_is_measured_to_code_63(monkeypatch):
    assert steep(63) == pytest.approx(330 * MV)
    codes = ([32, 48, 56, 63], [32, 48, 56, 63])
    table, searched, offsets = synthetic_job(monkeypatch, steep, quad.MISSION, codes, (-527 * MV, 527 * MV), 32)
    assert [codes[0] for codes in searched] == [32, 48, 56, 63]
    for code in (32, 48, 56, 63):
        assert table[0, code] == pytest.approx(steep(code), abs=0.5 * MV)
        assert table[2, code] == pytest.approx(steep(code) - 2 * MV, abs=0.5 * MV)
    assert list(offsets) == [1.0, 2.0]


def test_code_beyond_the_reach_moves_the_end_to_the_last_code_inside(monkeypatch):
    # 8 mV a code from code 32 and a reach of 170 mV: code 53 is the last inside
    def line(code):
        return 8 * MV * (code - 32)

    codes = ([32, 48, 56, 63], [32, 48, 56, 63])
    table, searched, _ = synthetic_job(monkeypatch, line, quad.MISSION, codes, (-300 * MV, 170 * MV))
    # eight codes short of the stop the first goes halfway, four short the trend decides
    assert [codes[0] for codes in searched] == [32, 48, 56, 52, 53]
    assert np.flatnonzero(np.isfinite(table[0])).tolist() == [32, 48, 52, 53]
    assert np.flatnonzero(np.isfinite(table[3])).tolist() == [32, 48, 52, 53]


def test_a_failed_end_code_is_searched_again_a_code_further_in(monkeypatch):
    # the odd half's decisions at code 62 cross by up to 12 mV, as a slow slicer's may at a far common mode
    class Crossing(SyntheticTransient):
        def add(self, specs, halves, gap=quad.GAP, settle=False, at=0):
            first, found, seen, ones = super().add(specs, halves, gap, settle, at)
            if self.codes[2] == 62 and 1 in halves:
                near = np.abs(seen[1] - self.levels[2]) < 6 * MV
                ones = [*ones[:2], ones[2] ^ near, ones[3] ^ near]
            return first, found, seen, ones

    def line(code):
        return 8 * MV * (code - 32)

    codes = ([32, 48, 56, 62], [32, 48, 56, 62])
    monkeypatch.setattr(quad, "Transient", Crossing)
    monkeypatch.setattr(SyntheticTransient, "truth",
                        staticmethod(lambda code: np.array([line(code)] * 2 + [line(code) - 2 * MV] * 2)))
    monkeypatch.setattr(quad, "Bench", SyntheticBench)
    table, _, _, _ = quad.table_job({"vdd": VDD}, None, "synthetic", quad.TRAINING, codes, (-527 * MV, 527 * MV))
    assert np.flatnonzero(np.isfinite(table[0])).tolist() == [32, 48, 56, 62]
    assert np.flatnonzero(np.isfinite(table[2])).tolist() == [32, 48, 56, 61]
    assert table[3, 61] == pytest.approx(line(61) - 2 * MV, abs=0.5 * MV)


def test_a_failed_inner_code_stops_the_table(monkeypatch):
    monkeypatch.setattr(quad, "Transient", Inverted)
    monkeypatch.setattr(SyntheticTransient, "truth", staticmethod(lambda code: np.full(4, 8 * MV * (code - 32))))
    monkeypatch.setattr(quad, "Bench", SyntheticBench)
    with pytest.raises(quad.BracketError):
        quad.table_job({"vdd": VDD}, None, "synthetic", quad.TRAINING, ([32, 40], [32, 40]), (-0.5, 0.5))


@pytest.mark.parametrize("order", [0, 1])
def test_training_halves_search_their_own_codes_in_turn(monkeypatch, order):
    even, odd = [32, 40], [32, 48, 56]
    codes = (even, odd)[::1 - 2 * order]
    table, searched, _ = synthetic_job(monkeypatch, steep, quad.TRAINING, codes, (-527 * MV, 527 * MV))
    first, second = codes
    expected = [(first[k] if k < len(first) else second[k], second[k]) if order == 0 else
                (first[k], second[k] if k < len(second) else first[k]) for k in range(3)]
    assert [(slicer_codes[0], slicer_codes[2]) for slicer_codes in searched] == expected
    assert np.flatnonzero(np.isfinite(table[0])).tolist() == sorted(first)
    assert np.flatnonzero(np.isfinite(table[2])).tolist() == sorted(second)


def test_a_missed_reach_code_halves_the_next_step(monkeypatch):
    # 8 mV a code to code 56 and 40 mV a code past it, which the trend cannot foresee
    def kinked(code):
        return 8 * MV * (code - 32) + 32 * MV * max(0, code - 56)

    codes = ([32, 48, 56, 63], [32, 48, 56, 63])
    table, searched, _ = synthetic_job(monkeypatch, kinked, quad.MISSION, codes, (-300 * MV, 250 * MV))
    assert [codes[0] for codes in searched] == [32, 48, 56, 63, 59, 57]
    assert np.flatnonzero(np.isfinite(table[0])).tolist() == [32, 48, 56, 57]


@pytest.mark.parametrize("outward", [1, -1])
def test_next_code_after_a_missed_reach_code_goes_halfway(outward):
    table = np.full((4, 64), np.nan)
    codes = 32 + outward * np.array([0, 8, 16, 24])
    table[:2, codes] = 8 * MV * (codes - 32)
    far = (table, 0, outward, 32 + outward * 31, True, [], 0.0, (-0.5, 0.5))
    assert quad.next_stop_code(*far) == 32 + outward * 27
    assert quad.next_stop_code(*far, halve=True) == 32 + outward * 27
    near = (table, 0, outward, 32 + outward * 27, True, [], 0.0, (-0.5, 0.5))
    assert quad.next_stop_code(*near) == 32 + outward * 26
    assert quad.next_stop_code(*near, halve=True) == 32 + outward * 25


def test_next_codes_of_halves_that_share_their_slots():
    assert quad.next_codes([[40, 48], [40, 48]], True) == {0: 40, 1: 40}
    assert quad.next_codes([[48], [40, 48]], True) == {1: 40}
    assert quad.next_codes([[40, 48], [48]], True) == {0: 40}
    assert quad.next_codes([[48], [40, 48]], False) == {0: 48, 1: 40}
    assert quad.next_codes([[], [16]], False) == {1: 16}


@pytest.mark.parametrize("outward", [1, -1])
def test_reach_code_from_the_measured_trend(outward):
    table = np.full((4, 64), np.nan)
    codes = 32 + outward * np.array([0, 8, 16])
    table[0, codes] = 8 * MV * (codes - 32)
    # 8 mV a code: the edge at 170 mV lies between codes 21 and 22 from midscale
    edge = outward * 170 * MV
    assert quad.reach_code(table, 0, 32 + outward * 28, edge) == 32 + outward * 21
    assert quad.reach_code(table, 0, 32 + outward * 21, edge) == 32 + outward * 20
    assert quad.reach_code(table, 0, 32 + outward * 17, edge) is None
    assert quad.reach_code(table, 0, 32 + outward * 28, outward * 130 * MV) is None
    assert quad.reach_code(np.full((4, 64), np.nan), 0, 32 + outward * 28, edge) is None


def test_jobs_take_each_halfs_codes_from_midscale_outwards():
    assert quad.outward_order((0, 16, 32, 48, 63)) == [32, 48, 16, 63, 0]
    assert quad.outward_order((8, 40, 56, 63)) == [40, 56, 8, 63]
    jobs = quad.table_jobs((0, 16, 32, 48, 63), ((8, 32, 40), (16, 32, 56, 63)))
    assert jobs == [("mission", quad.MISSION, ([32, 48, 16, 63, 0], [32, 48, 16, 63, 0])),
                    ("training", quad.TRAINING, ([32, 40, 8], [32, 16, 56, 63]))]


@pytest.mark.parametrize("outward", [1, -1])
def test_next_code_after_a_stop_waits_for_the_codes_further_out(outward):
    table = np.full((4, 64), np.nan)
    codes = 32 + outward * np.array([0, 8, 16])
    table[2:, codes] = 8 * MV * (codes - 32)
    args = (table, 1, outward)
    # a failed search moves one code in, once the codes still queued further out are done
    assert quad.next_stop_code(*args, 32 + outward * 24, False, [32 + outward * 20], 0.0, (-0.3, 0.3)) is None
    assert quad.next_stop_code(*args, 32 + outward * 24, False, [32 - outward * 8], 0.0, (-0.3, 0.3)) \
        == 32 + outward * 23
    assert quad.next_stop_code(*args, 32 + outward * 17, False, [], 0.0, (-0.3, 0.3)) is None
    # a stop at the reach goes to the last code the trend puts inside it
    assert quad.next_stop_code(*args, 32 + outward * 28, True, [], 0.0, (-0.17, 0.17)) == 32 + outward * 21
    assert quad.next_stop_code(*args, 32 + outward * 28, True, [], 0.01, (-0.17, 0.17)) \
        == 32 + outward * (19 if outward > 0 else 22)


def test_training_codes_need_one_set_for_each_half():
    with pytest.raises(ValueError):
        quad.thresholds({"vdd": VDD}, None, training_codes=(8, 16, 24))


def test_held_out_codes_are_not_searched_codes():
    with pytest.raises(ValueError):
        quad.thresholds({"vdd": VDD}, None, mission_codes=(0, 16, 32, 48, 63))
    with pytest.raises(ValueError):
        quad.thresholds({"vdd": VDD}, None, holdout={"mission": 32, "training": (32, 8)})


# ------------------------------------------------------------------------------
# curve through the searched codes
# ------------------------------------------------------------------------------

def test_pchip_known_answer():
    # tangents 0, 1.5 and 4 at x = 0, 1, 2
    assert quad.pchip([0, 1, 2], [0, 1, 4], [0.5])[0] == pytest.approx(0.3125)
    assert quad.pchip([0, 1, 2], [0, 1, 4], [1.5])[0] == pytest.approx(2.1875)


def test_pchip_passes_its_points_and_keeps_a_line():
    x = np.array([-3.0, -1.0, 0.5, 2.0, 7.0])
    y = np.array([-9.0, -4.0, 0.2, 3.0, 40.0])
    assert np.allclose(quad.pchip(x, y, x), y)
    line = 2.5 * x - 1.0
    at = np.linspace(-3.0, 7.0, 41)
    assert np.allclose(quad.pchip(x, line, at), 2.5 * at - 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_pchip_never_overshoots_a_steep_step(order):
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 0.01, 0.02, 5.0, 5.01])[::order]
    values = quad.pchip(x, y, np.linspace(0.0, 4.0, 401))
    assert np.all(np.diff(values) * order >= 0)
    assert values.min() >= y.min() and values.max() <= y.max()


def test_pchip_refuses_bad_points():
    with pytest.raises(ValueError):
        quad.pchip([0, 2, 1], [0, 1, 2], [0.5])
    with pytest.raises(ValueError):
        quad.pchip([0], [0], [0.0])
    with pytest.raises(ValueError):
        quad.pchip([0, 1, 2], [0, 1, 2], [2.5])


def linear_currents(step=4.4e-6):
    return np.tile(step * (np.arange(64) - 32.0), (4, 1))


def test_interpolated_fills_between_the_searched_codes_only():
    searched = np.full((4, 64), np.nan)
    codes = [8, 16, 32, 48, 56]
    searched[:, codes] = 0.002 * (np.array(codes) - 32) + 1e-5 * (np.array(codes) - 32) ** 3
    table = quad.interpolated(searched, linear_currents(), "test")
    assert np.flatnonzero(np.isfinite(table[0])).tolist() == list(range(8, 57))
    assert np.allclose(table[:, codes], searched[:, codes])
    assert np.all(np.diff(table[1, 8:57]) > 0)


def test_interpolated_follows_the_dac_current_not_the_code():
    # a DAC that bends at its ends and thresholds linear in its current
    code = np.arange(64) - 32.0
    currents = np.tile(4.4e-6 * code * (1 - 0.2 * (code / 32) ** 2), (4, 1))
    truth = 2000.0 * currents
    searched = np.full((4, 64), np.nan)
    codes = [0, 8, 32, 56, 63]
    searched[:, codes] = truth[:, codes]
    table = quad.interpolated(searched, currents, "test")
    assert np.allclose(table, truth, atol=1e-9)
    # the same points taken against the code miss by millivolts
    by_code = quad.pchip(codes, truth[0, codes], np.arange(64))
    assert np.abs(by_code - truth[0]).max() > 1e-3


def test_interpolated_refuses_a_falling_or_short_table():
    searched = np.full((4, 64), np.nan)
    searched[:, [16, 32, 48]] = [-0.1, 0.0, 0.1]
    falling = searched.copy()
    falling[2, 48] = -0.05
    with pytest.raises(SimulationError, match="slicer 2 do not rise"):
        quad.interpolated(falling, linear_currents(), "test")
    short = searched.copy()
    short[3, [16, 32]] = np.nan
    with pytest.raises(SimulationError, match="fewer than two"):
        quad.interpolated(short, linear_currents(), "test")
    with pytest.raises(SimulationError):
        quad.interpolated(searched[:, :32], linear_currents(), "test")


def test_interpolated_refuses_garbled_currents():
    searched = np.full((4, 64), np.nan)
    searched[:, [16, 32, 48]] = [-0.1, 0.0, 0.1]
    currents = linear_currents()
    currents[1, 40] = currents[1, 39]
    with pytest.raises(SimulationError, match="DAC 1 current does not rise from code 39"):
        quad.interpolated(searched, currents, "test")
    currents = linear_currents()
    currents[0, 5] = np.nan
    with pytest.raises(SimulationError):
        quad.interpolated(searched, currents, "test")


def test_holdout_error_is_measured_less_curve():
    measured = np.full((4, 64), np.nan)
    table = np.full((4, 64), np.nan)
    measured[:, 32] = [0.0100, 0.0100, 0.0090, 0.0090]
    table[:, 32] = [0.0112, 0.0112, 0.0085, 0.0085]
    table[:, 36] = 0.04
    errors = quad.holdout_error(measured, table, [32] * 4)
    assert np.allclose(errors, [-1.2e-3, -1.2e-3, 0.5e-3, 0.5e-3])
    with pytest.raises(SimulationError):
        quad.holdout_error(measured, table, [32, 32, 36, 36])


@pytest.mark.parametrize("errors, worst", [([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0), ([0.5, 1.5], 1.5),
                                           ([1.5, 0.5], 1.5)])
def test_largest_error_in_both_orders(errors, worst):
    assert quad.largest(errors) == (worst, abs(worst))


def test_largest_of_nothing_fails():
    with pytest.raises(ValueError):
        quad.largest([])
    with pytest.raises(ValueError):
        quad.largest([1.0, np.nan])


# ------------------------------------------------------------------------------
# DAC currents and pad levels
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("half", [0, 1])
def test_reset_half_is_the_half_with_its_clock_low(half):
    clocks = [np.full(64, VDD), np.full(64, VDD)]
    clocks[half] = np.full(64, 0.01)
    assert quad.reset_half(clocks, VDD) == half


def test_reset_half_refuses_both_or_a_moving_clock():
    with pytest.raises(SimulationError):
        quad.reset_half([np.zeros(64), np.zeros(64)], VDD)
    moving = np.full(64, VDD)
    moving[10] = 0.0
    with pytest.raises(SimulationError):
        quad.reset_half([np.zeros(64), moving], VDD)


def test_swept_code_sources_give_every_code():
    import math
    lines = [line for line in quad.swept_code_sources().splitlines() if line.startswith("bc")]
    assert len(lines) == 4 * 6
    for line in lines:
        name, node, ground, _, _, expression = line.split(" ", 5)
        bit = int(node.split("_")[1])
        formula = expression.replace("{vdd}", str(VDD)).replace("v(code)", "level")
        formula = formula.replace("floor", "math.floor")
        for code in range(64):
            value = eval(formula, {"math": math, "level": code + 0.5})
            assert value == pytest.approx(VDD * ((code >> bit) & 1)), (line, code)


def test_swept_deck_holds_no_fixed_code_source():
    corner = {"header": "header.spice", "netlist": "cells.spice", "vdd": VDD}
    deck = quad.quad_deck(corner, 1.27, codes="swept")
    assert "vc0_5 " not in deck and "bc0_5 c0_5 0 V" in deck and "vcode code 0" in deck
    with pytest.raises(ValueError):
        quad.quad_deck(corner, 1.27, codes="stepped")


def test_pad_levels_read_from_the_odt_deck(monkeypatch, tmp_path):
    printed = {"text": "low_v = 0.747454\nhigh_v = 1.8\ncentre_v = 1.27373\n"}
    monkeypatch.setattr(quad.spice, "run", lambda deck, folder, name: printed["text"])
    monkeypatch.setattr(quad.decks, "driver_legs", lambda corner, folder: (66, 60))
    corner = {"header": "header.spice", "netlist": "cells.spice", "vdd": VDD}
    assert quad.pad_levels(corner, tmp_path) == (0.747454, 1.8)
    printed["text"] = "low_v = 0.747454\n"
    with pytest.raises(SimulationError):
        quad.pad_levels(corner, tmp_path)
    printed["text"] = "low_v = 1.9\nhigh_v = 1.8\n"
    with pytest.raises(SimulationError):
        quad.pad_levels(corner, tmp_path)


# ------------------------------------------------------------------------------
# tables from their jobs
# ------------------------------------------------------------------------------

def stub_tables(monkeypatch, truth, reach=(0.7, 1.8)):
    """thresholds() with its DC runs and jobs replaced by synthetic ones at references 1.27, 1.58
    and 0.97 V; truth(code) gives each slicer's threshold."""
    jobs = []

    def table_job(corner, folder, name, select, codes, reach, aperture_code=None, currents=None):
        assert np.array_equal(currents, linear_currents())
        jobs.append((name, codes, aperture_code))
        table = np.full((4, 64), np.nan)
        for half in (0, 1):
            for code in codes[half]:
                table[2 * half:2 * half + 2, code] = truth(code)[2 * half:2 * half + 2]
        references = (1.27, 1.27) if select == quad.MISSION else (1.58, 0.97)
        return table, references, 1.0, (np.array([14e-12, 17e-12]) if aperture_code else None)

    monkeypatch.setattr(quad, "dac_currents", lambda corner, folder: linear_currents())
    monkeypatch.setattr(quad, "pad_levels", lambda corner, folder: reach)
    monkeypatch.setattr(quad, "table_job", table_job)
    return jobs


def test_tables_hold_the_curve_and_check_it_at_the_held_out_codes(monkeypatch, capsys):
    def truth(code):
        x = 4.4e-6 * (code - 32)
        return 2100.0 * x + 2e10 * x ** 3 + np.array([1.0, 1.0, -1.0, -1.0]) * 1e-3

    jobs = stub_tables(monkeypatch, truth)
    levels = quad.thresholds({"vdd": VDD}, None, mission_codes=(0, 8, 16, 48, 56, 63),
                             training_codes=((8, 16, 48, 52), (8, 16, 48, 63)),
                             holdout={"mission": 32, "training": (36, 28)})
    jobs = {name: (codes, aperture_code) for name, codes, aperture_code in jobs}
    assert sorted(jobs) == ["mission", "training"]
    assert jobs["mission"] == (([32, 48, 16, 56, 8, 63, 0], [32, 48, 16, 56, 8, 63, 0]), 32)
    assert jobs["training"] == (([36, 48, 16, 52, 8], [28, 48, 16, 8, 63]), None)
    mission, training = levels["mission"], levels["training"]
    assert np.flatnonzero(np.isfinite(mission[0])).tolist() == list(range(64))
    assert np.flatnonzero(np.isfinite(training[1])).tolist() == list(range(8, 53))
    assert np.flatnonzero(np.isfinite(training[2])).tolist() == list(range(8, 64))
    # the curve does not use the held-out codes, so it misses them a little
    assert mission[0, 32] != truth(32)[0]
    expected = max(abs(mission[k, 32] - truth(32)[k]) for k in range(4)) * 1e3
    assert levels["holdout_mv"]["mission"] == pytest.approx(expected)
    assert 0 < levels["holdout_mv"]["training"] < 2.0
    assert list(levels["aperture"]) == [14e-12, 17e-12]
    assert (levels["vref"], levels["vref_hi"], levels["vref_lo"]) == (1.27, 1.58, 0.97)
    printed = capsys.readouterr().out
    assert "quad mission half 0: codes 0 to 63:" in printed
    assert "quad training half 1: codes 8 to 63:" in printed


def test_tables_fail_on_a_falling_measured_table(monkeypatch):
    def truth(code):
        value = 0.008 * (code - 32)
        return np.full(4, value if code != 48 else 0.01)

    stub_tables(monkeypatch, truth)
    with pytest.raises(SimulationError, match="do not rise"):
        quad.thresholds({"vdd": VDD}, None)


def test_a_crossed_settling_bracket_only_widens_the_settled_span(monkeypatch):
    # while the DACs settle the slicer decides 0 at -271.67 mV and 1 at -274.88 mV
    class Drifting(SyntheticTransient):
        def add(self, specs, halves, gap=quad.GAP, settle=False, at=0):
            settled = at >= quad.WARM or self.cycles >= quad.WARM
            first, found, seen, ones = super().add(specs, halves, gap, settle, at)
            if not settled:
                ones = [None if one is None else np.where(np.abs(level + 273.3 * MV) < 2.0 * MV, ~one, one)
                        for one, level in zip(ones, [seen[0], seen[0], seen[1], seen[1]])]
            return first, found, seen, ones

    monkeypatch.setattr(SyntheticTransient, "truth", staticmethod(lambda code: np.full(4, -273.3 * MV)))
    monkeypatch.setattr(quad, "Transient", Drifting)
    guesses, spans = [-270 * MV] * 4, [16 * MV] * 4
    found, _ = quad.measure(SyntheticBench(), [3] * 4, quad.MISSION, guesses, spans, (0, 1), quad.END_INVERSION,
                            [], (-527 * MV, 527 * MV))
    assert np.allclose(found, -273.3 * MV, atol=0.5 * MV)


@pytest.mark.parametrize("order", [1, -1])
def test_a_crossing_within_the_end_codes_inversion_ends_the_search(order):
    # at an end code the slicer decides 0 at -163.81 mV and 1 at -165.97 mV
    search = quad.Search("end code", -160 * MV, 16 * MV, inversion=quad.END_INVERSION)
    search.add([-163.81 * MV, -165.97 * MV][::order], [False, True][::order])
    assert search.done()
    assert search.threshold() == pytest.approx(-164.89 * MV)
    inner = quad.Search("inner code", -160 * MV, 16 * MV)
    with pytest.raises(quad.BracketError):
        inner.add([-163.81 * MV, -165.97 * MV][::order], [False, True][::order])
        inner.done()


def test_a_slicer_that_resolves_slowly_at_an_end_code_is_still_measured():
    # decisions within 1.1 mV of the threshold come out either way
    truth = -164.9 * MV
    rng = np.random.default_rng(7)
    search = quad.Search("end code", -150 * MV, 16 * MV, inversion=quad.END_INVERSION)
    for _ in range(quad.PASSES):
        if search.done():
            break
        levels = search.plan(max(search.needed(), 1))
        ones = np.where(np.abs(levels - truth) < 1.1 * MV, rng.random(len(levels)) < 0.5, levels > truth)
        search.add(levels, ones)
    assert search.threshold() == pytest.approx(truth, abs=1.2 * MV)


class SweptSession:
    """A pipe-mode session whose code sweeps write known DAC currents for the half in reset."""

    steps = 4.4e-6 * (np.arange(64) - 32.0)
    codes = np.arange(64) + 0.5

    def __init__(self, deck, folder, name, transient):
        assert "vcode code 0" in deck
        self.process = type("Process", (), {"pid": 0})()
        self.clock = 0.0

    def command(self, *lines):
        for line in lines:
            if line.startswith("alter vclock"):
                self.clock = float(line.split("=")[1])
            if line.startswith("wrdata"):
                _, path, *names = line.split()
                reset = 0 if self.clock < VDD / 2 else 1
                columns = [self.codes]
                columns += [np.full(64, self.clock), np.full(64, VDD - self.clock)]
                for name in names[3:]:
                    slicer, side = int(name.split("xdac")[1][0]), name.split(".xfeed")[1][0]
                    live = slicer // 2 == reset
                    flow = 70e-6 + (0.5 if side == "n" else -0.5) * self.steps * (1 + 0.01 * slicer)
                    columns.append(flow if live else np.full(64, 1e-10))
                rows = ["v-sweep " + " ".join(names)]
                rows += [" ".join(f"{value:.10e}" for value in [code, *row]) for code, row in
                         zip(self.codes, np.array(columns).T)]
                with open(path, "w") as stream:
                    stream.write("\n".join(rows) + "\n")
        return ""

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False


def test_dac_currents_read_each_half_in_its_reset(monkeypatch, tmp_path):
    monkeypatch.setattr(quad.spice, "Session", SweptSession)
    monkeypatch.setattr(quad.spice, "cpu_seconds", lambda pid: 0.0)
    corner = {"header": "header.spice", "netlist": "cells.spice", "vdd": VDD}
    currents = quad.dac_currents(corner, tmp_path)
    for slicer in range(4):
        assert np.allclose(currents[slicer], SweptSession.steps * (1 + 0.01 * slicer))


def test_dac_currents_refuse_a_short_or_falling_sweep(monkeypatch, tmp_path):
    monkeypatch.setattr(quad.spice, "Session", SweptSession)
    monkeypatch.setattr(quad.spice, "cpu_seconds", lambda pid: 0.0)
    corner = {"header": "header.spice", "netlist": "cells.spice", "vdd": VDD}
    monkeypatch.setattr(SweptSession, "codes", np.arange(64) + 1.5)
    with pytest.raises(SimulationError, match="every code"):
        quad.dac_currents(corner, tmp_path)
    monkeypatch.setattr(SweptSession, "codes", np.arange(64) + 0.5)
    falling = SweptSession.steps.copy()
    falling[40] = falling[38]
    monkeypatch.setattr(SweptSession, "steps", falling)
    with pytest.raises(SimulationError, match="does not rise"):
        quad.dac_currents(corner, tmp_path)


def test_aperture_plans_stay_inside_their_slot():
    def search(reach):
        return quad.Search("aperture slicer 1", quad.APERTURE_GUESS, quad.APERTURE_SPAN, quad.APERTURE_RESOLUTION,
                           quad.PS, "ps", inversion=quad.APERTURE_INVERSION, reach=reach)
    # seen at 56 ps, so the slicer samples later: the widened plan must stay inside the slot
    free, bound = search(None), search(quad.APERTURE_REACH)
    for each in (free, bound):
        each.add([56e-12], [False])
    assert free.plan(free.needed()).max() > quad.MOVE
    levels = bound.plan(bound.needed())
    assert levels.max() == pytest.approx(quad.APERTURE_REACH[1])
    assert levels.min() > 56e-12
    # steps at both ends of the reach fit their slot, with no pad lag
    edges = np.array([0.0, quad.PERIOD, 2 * quad.PERIOD])
    for target in quad.APERTURE_REACH:
        step = edges[1] + target - quad.APERTURE_RAMP / 2
        quad.slot_corners(edges, [(0.0, 0.0, None), (-0.02, 0.02, step), (0.0, 0.0, None)])
    with pytest.raises(ValueError):
        quad.slot_corners(edges, [(0.0, 0.0, None), (-0.02, 0.02, edges[1] + quad.MOVE), (0.0, 0.0, None)])
    # a slicer still seen at the end of the reach stops the search
    bound.add(list(levels), [False] * len(levels))
    with pytest.raises(quad.BeyondReach):
        bound.plan(bound.needed())

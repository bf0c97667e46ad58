# ------------------------------------------------------------------------------
# test_model.py            Link model tests on synthetic block results
# ------------------------------------------------------------------------------

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from readeq import model
from readeq.decks import UI
from readeq.prbs import prbs7

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
LOW, VREF = 0.75, 0.95


@pytest.fixture
def cursors():
    return model.load_blocks(CASES / "model_cursors.json")


@pytest.fixture
def triangle():
    return model.load_blocks(CASES / "model_triangle.json")


def with_duty_error(blocks, error):
    changed = copy.deepcopy(blocks)
    changed["table"][:, 2] = changed["table"][:, 1] + error
    return changed


def mission(slicer, code):
    """The cursors case's mission table, as its generator writes it."""
    return 0.008 * (code - 32) + 2e-5 * (code - 32) ** 2 + (0.004, -0.002, 0.0, 0.006)[slicer]


def q_inverse(rate):
    low, high = 0.0, 20.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if 0.5 * math.erfc(middle / math.sqrt(2)) > rate else (low, middle)
    return low


# ------------------------------------------------------------------------------
# Block results
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_blocks(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"grid": [0, 1e-12, ')
    with pytest.raises(model.ModelError):
        model.load_blocks(path)


@pytest.mark.parametrize("change", [
    lambda blocks: blocks.pop("aperture"),
    lambda blocks: blocks["responses"].pop("aggressor2"),
    lambda blocks: blocks["responses"].__setitem__("victim", blocks["responses"]["victim"][:-1]),
    lambda blocks: blocks["table"].__setitem__((5, 1), np.nan),
    lambda blocks: blocks.__setitem__("table", blocks["table"][:64]),
    lambda blocks: blocks["thresholds"]["mission"].__setitem__((2, slice(None)), np.nan),
    lambda blocks: blocks["thresholds"]["training"].__setitem__((1, 20), 0.5),
])
def test_malformed_blocks_fail(cursors, change):
    change(cursors)
    with pytest.raises(model.ModelError):
        model.check_blocks(cursors)


def test_threshold_at_measured_code(cursors):
    assert model.threshold(cursors, "mission", 0, 36) == pytest.approx(mission(0, 36), abs=1e-12)
    assert model.threshold(cursors, "mission", 3, 20) == pytest.approx(mission(3, 20), abs=1e-12)


def test_threshold_interpolates_between_measured_codes(cursors):
    # odd codes are not measured in this case
    expected = 0.5 * (mission(1, 36) + mission(1, 38))
    assert model.threshold(cursors, "mission", 1, 37) == pytest.approx(expected, abs=1e-12)
    assert expected != pytest.approx(mission(1, 37), abs=1e-6)


@pytest.mark.parametrize("code", [4, 5, 59, 63])
def test_threshold_outside_measured_span_fails(cursors, code):
    with pytest.raises(model.ModelError):
        model.threshold(cursors, "mission", 0, code)


def test_nearest_code(cursors):
    assert model.nearest_code(cursors, "mission", 0, mission(0, 40) + 0.001) == 40
    with pytest.raises(model.ModelError):
        model.nearest_code(cursors, "mission", 0, 0.5)


def test_instants_take_table_and_aperture_of_each_edge(triangle):
    even, odd = model.instants(triangle, 10)
    assert even == pytest.approx(400 * PS + 100 * PS + 50 * PS)
    assert odd == pytest.approx(even + 30 * PS)
    with pytest.raises(model.ModelError):
        model.instants(triangle, 128)


# ------------------------------------------------------------------------------
# Cursors and eyes
# ------------------------------------------------------------------------------

def test_cursors_at_the_aperture(cursors):
    instant = model.instants(cursors, 60)[0]
    ks, values, _ = model.cursors(cursors["grid"], cursors["responses"]["victim"], instant)
    found = dict(zip(ks, values))
    for k, value in ((-1, 0.02), (0, 0.30), (1, 0.10), (2, -0.05), (3, 0.0)):
        assert found[k] == pytest.approx(value, abs=1e-12)
    assert model.main_cursor(cursors["grid"], cursors["responses"]["victim"], instant) == 0


def test_plain_eye_known_answer(cursors):
    # lowest one 0.30 - 0.05 - 0.005, highest zero 0.10 + 0.02 + 0.01, vref 0.20 above low
    eye = model.plain_eye_at(cursors, 60)
    assert eye.even == pytest.approx(2 * 0.045, abs=1e-9)
    assert eye.odd == pytest.approx(2 * 0.045, abs=1e-9)


def dfe_expected(upper, lower):
    return 2 * min(0.345 - upper, 0.245 - lower, upper - 0.13, lower - 0.03)


def test_dfe_eye_known_answer(cursors):
    codes = [36, 20, 38, 24]
    even = dfe_expected(0.2 + mission(0, 36), 0.2 + mission(1, 20))
    odd = dfe_expected(0.2 + mission(2, 38), 0.2 + mission(3, 24))
    eye = model.dfe_eye(cursors, codes, 60)
    assert eye.even == pytest.approx(even, abs=1e-9)
    assert eye.odd == pytest.approx(odd, abs=1e-9)
    assert eye.height == pytest.approx(min(even, odd), abs=1e-9)
    assert model.dfe_eye_mv(cursors, codes, 60) == pytest.approx(1e3 * 0.14976, abs=1e-6)


def test_dfe_eye_takes_the_smaller_half_in_both_orders(cursors):
    first = model.dfe_eye(cursors, [36, 20, 38, 24], 60)
    second = model.dfe_eye(cursors, [38, 24, 36, 20], 60)
    assert first.even < first.odd and second.odd < second.even
    assert first.height == pytest.approx(first.even) and second.height == pytest.approx(second.odd)


def test_dfe_eye_uses_the_slicer_offsets(cursors):
    shifted = model.dfe_eye(cursors, [36, 20, 38, 24], 60, offsets=(0, 0.01, 0, 0))
    assert shifted.even == pytest.approx(dfe_expected(0.2 + mission(0, 36), 0.21 + mission(1, 20)), abs=1e-9)


def test_dfe_terms_known_answer(cursors):
    # medians of each class over PRBS7, where 0000 comes 7 times and every other 4-bit run 8
    h1, centre = model.dfe_terms(cursors, 60)
    crosstalk = 0.5 * (0.01 - 0.005)
    levels = [0.4 - 0.015, 0.3 - 0.015, 0.1 - 0.015, -0.03]
    assert h1 == pytest.approx(0.25 * ((levels[0] - levels[1]) + (levels[2] - levels[3])), abs=1e-9)
    assert centre == pytest.approx(LOW + np.mean(levels) + crosstalk, abs=1e-9)


def test_plain_eye_centred_by_the_coarse_sweep(triangle):
    # even half open for codes 41 to 90, odd for 38 to 87; every fourth code from 44 to 84 passes
    found = model.plain_eye(triangle)
    assert found.window == (44, 84)
    assert found.delay_code == 64
    assert found.height == pytest.approx(2 * (0.4 * (1 - 15 / 500) - 0.2), abs=1e-9)
    assert model.plain_eye_mv(triangle) == pytest.approx(376.0, abs=1e-6)


def test_plain_eye_follows_the_sign_of_the_duty_error(triangle):
    found = model.plain_eye(with_duty_error(triangle, -30 * PS))
    assert found.window == (44, 88)
    assert found.delay_code == 66
    assert found.height == pytest.approx(2 * (0.4 * (1 - 25 / 500) - 0.2), abs=1e-9)


def test_plain_eye_without_an_open_code(cursors):
    closed = copy.deepcopy(cursors)
    closed["vref"] = LOW + 0.5
    found = model.plain_eye(closed)
    assert found.height < 0
    assert found.window[0] == found.window[1] == found.delay_code


def test_training_stand_in_keeps_no_samples_after_it(cursors):
    first = model.train(cursors)
    assert model.remembered is None
    moved = dict(cursors, low=cursors["low"] + 0.05)
    assert model.train(moved).h1 == pytest.approx(first.h1)
    assert model.train(moved).centre == pytest.approx(first.centre + 0.05)


def test_training_stand_in_settles_inside_the_eye(cursors):
    training = model.train(cursors)
    assert training.eye.height > model.plain_eye(cursors).height
    assert training.window[0] < training.delay_code < training.window[1]
    upper, lower = model.mission_thresholds(cursors, training.codes)[:2]
    assert upper - lower == pytest.approx(2 * training.h1, abs=0.012)


# ------------------------------------------------------------------------------
# Bathtub and margin
# ------------------------------------------------------------------------------

def test_q_at_1e12():
    assert model.q_inverse(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert model.q_function(7.034) == pytest.approx(1e-12, rel=0.01)


def edge_inset(noise=model.NOISE, jitter=model.JITTER):
    """How far each eye edge moves in: a 0.8 mV/ps edge against noise and jitter together."""
    slope = 0.4 / (500 * PS)
    return q_inverse(1e-12) * math.sqrt(noise ** 2 + (slope * jitter) ** 2) / slope


def test_margin_closed_form_without_duty_error(triangle):
    found = model.margin(with_duty_error(triangle, 0.0), [32] * 4, 66)
    expected = 2 * (250 * PS - edge_inset())
    assert found.margin * UI == pytest.approx(expected, abs=0.1 * PS)
    assert found.left * UI == pytest.approx(250 * PS - edge_inset() + 5 * PS, abs=0.1 * PS)
    assert found.right * UI == pytest.approx(250 * PS - edge_inset() - 5 * PS, abs=0.1 * PS)


def test_margin_loses_the_duty_error(triangle):
    # the odd half sits 30 ps later, so the common span shrinks by 30 ps
    expected = 2 * (250 * PS - edge_inset()) - 30 * PS
    for error in (30 * PS, -30 * PS):
        found = model.margin(with_duty_error(triangle, error), [32] * 4, 64)
        assert found.margin * UI == pytest.approx(expected, abs=0.1 * PS)
    assert model.margin_ui(triangle, [32] * 4, 64) == pytest.approx(expected / UI, abs=1e-3)


def test_margin_separates_noise_and_jitter(triangle):
    blocks = with_duty_error(triangle, 0.0)
    for noise, jitter in ((5e-3, 0.0), (2e-3, 10 * PS), (10e-3, 5 * PS)):
        found = model.margin(blocks, [32] * 4, 66, noise=noise, jitter=jitter)
        assert found.margin * UI == pytest.approx(2 * (250 * PS - edge_inset(noise, jitter)), abs=0.2 * PS)
    # without noise each side is resolved to the bathtub's 1 ps step
    found = model.margin(blocks, [32] * 4, 66, noise=0.0, jitter=10 * PS)
    assert found.margin * UI == pytest.approx(2 * (250 * PS - edge_inset(0.0, 10 * PS)), abs=2 * PS)


def test_margin_is_zero_when_the_sample_is_shut(triangle):
    # code 95 samples 300 ps after the peak, where the plain eye is shut
    assert model.margin(triangle, [32] * 4, 95).margin == 0.0


def test_bathtub_falls_to_the_noise_floor_in_the_middle(triangle):
    instant = model.instants(triangle, 66)[0]
    tub = model.bathtub(triangle, instant, VREF, VREF)
    middle = tub.rates[np.argmin(np.abs(tub.shifts))]
    assert middle < 1e-30
    assert tub.rates.max() > 0.1


# ------------------------------------------------------------------------------
# Mux decisions
# ------------------------------------------------------------------------------

def loop(upper, lower, previous):
    decided = []
    for top, bottom in zip(upper, lower):
        previous = top if previous else bottom
        decided.append(previous)
    return decided


@pytest.mark.parametrize("previous", [0, 1])
def test_speculative_decisions_match_the_loop(previous):
    upper = [1, 0, 1, 0, 0, 1, 1, 0, 1, 1, 0, 0]
    lower = [0, 1, 0, 1, 0, 1, 0, 1, 1, 0, 0, 1]
    found = model.speculative_decisions(upper, lower, previous)
    assert list(found.astype(int)) == loop(upper, lower, previous)


def test_speculative_decisions_random():
    random = np.random.default_rng(3)
    upper, lower = random.integers(0, 2, (2, 2000))
    assert list(model.speculative_decisions(upper, lower, 1).astype(int)) == loop(upper, lower, 1)


# ------------------------------------------------------------------------------
# One DQ
# ------------------------------------------------------------------------------

CONTROLS = {"codes": [36, 20, 38, 24], "dly": 60, "sel_e": 0, "sel_o": 0, "cal_en": 0,
            "ck_sel": 0, "odt_en_n": 0, "div_rst": 0, "pattern": "prbs7"}


def stream(q):
    """Bits of q words in time order: even q3, odd q3, even q2, ..."""
    return np.stack([q[:, 0:4], q[:, 4:8]], axis=2).reshape(-1)


@pytest.mark.parametrize("phase", [0, 1, 3])
def test_dq_recovers_prbs7(cursors, phase):
    dq = model.Dq(cursors, 1, divider_phase=phase, noise=0.0, jitter=0.0, prbs_start=5)
    q, obs = dq.words(CONTROLS, 40)
    assert q.shape == (40, 8) and obs.shape == (40, 4)
    sent = prbs7(127)[(5 + 2 * phase + np.arange(320)) % 127]
    assert np.array_equal(stream(q), sent)


def test_dq_keeps_its_state_between_calls(cursors):
    # one seed draws the same noise only for equal calls, so both runs are noiseless
    whole = model.Dq(cursors, 7, noise=0.0, jitter=0.0)
    pieces = model.Dq(cursors, 7, noise=0.0, jitter=0.0)
    q, obs = whole.words(CONTROLS, 50)
    parts = [pieces.words(CONTROLS, count) for count in (1, 1, 3, 45)]
    assert np.array_equal(q, np.concatenate([part[0] for part in parts]))
    assert np.array_equal(obs, np.concatenate([part[1] for part in parts]))


def test_dq_rewind_replays_the_same_words(cursors):
    dq = model.Dq(cursors, 7)
    dq.words(CONTROLS, 3)
    mark = dq.snapshot()
    q, obs = dq.words(CONTROLS, 20)
    dq.words(dict(CONTROLS, dly=40, pattern="marker"), 7)
    dq.rewind(mark)
    again, again_obs = dq.words(CONTROLS, 20)
    assert np.array_equal(q, again) and np.array_equal(obs, again_obs)
    assert not np.array_equal(q, dq.words(CONTROLS, 20)[0])


def test_dq_resume_takes_back_unused_words(cursors):
    made = model.Dq(cursors, 7, divider_phase=1)
    used = model.Dq(cursors, 7, divider_phase=1)
    mark = made.snapshot()
    q, _ = made.words(CONTROLS, 12)
    used.words(CONTROLS, 6)
    made.resume(mark, CONTROLS, 6, q[5, 7])
    later = dict(CONTROLS, dly=50)
    assert np.array_equal(made.words(later, 9)[0], used.words(later, 9)[0])
    assert made.position == used.position and made.previous == used.previous


@pytest.mark.parametrize("phase, pairs", [(0, 1), (2, 3), (3, 40)])
@pytest.mark.parametrize("change", [{}, {"pattern": "marker"}, {"cal_en": 1}])
def test_dq_pairs_made_at_once_equal_pair_by_pair(cursors, phase, pairs, change):
    controls = dict(CONTROLS, ck_sel=1, **change)
    whole = model.Dq(cursors, 3, offset_mv=(4, -3, 2, 0), divider_phase=phase)
    pieces = model.Dq(cursors, 3, offset_mv=(4, -3, 2, 0), divider_phase=phase)
    made = whole.paired_words(controls, pairs)
    parts = [pieces.sampled_words(controls, 2) for _ in range(pairs)]
    for got, wanted in zip(made, zip(*parts)):
        assert np.array_equal(got, np.concatenate(wanted))
    assert whole.random.bit_generator.state == pieces.random.bit_generator.state
    assert np.array_equal(whole.words(CONTROLS, 5)[0], pieces.words(CONTROLS, 5)[0])


def test_dq_retuned_decides_the_same_samples_again(cursors):
    dq = model.Dq(cursors, 7, divider_phase=2)
    q, obs, samples = dq.sampled_words(CONTROLS, 10)
    assert samples.shape == (10, 8)
    previous = model.Dq(cursors, 7, divider_phase=2)
    previous.words(CONTROLS, 3)
    again, again_obs = dq.retuned(CONTROLS, samples[3:], previous.previous)
    assert np.array_equal(again, q[3:]) and np.array_equal(again_obs, obs[3:])
    assert dq.previous == q[-1, 7]
    ones = dq.retuned(dict(CONTROLS, codes=[6, 6, 6, 6]), samples, 0)[0].sum()
    zeros = dq.retuned(dict(CONTROLS, codes=[58, 58, 58, 58]), samples, 0)[0].sum()
    assert zeros < q.sum() < ones


def test_dq_word_order_with_the_marker(cursors):
    dq = model.Dq(cursors, 2, noise=0.0, jitter=0.0)
    q, _ = dq.words(dict(CONTROLS, pattern="marker"), 4)
    marker = model.MARKER
    assert list(q[0]) == [marker[0], marker[2], marker[4], marker[6], marker[1], marker[3], marker[5], marker[7]]
    assert np.array_equal(stream(q), np.tile(marker, 2))


def test_marker_rotations_all_differ():
    rotations = {tuple(np.roll(model.MARKER, shift)) for shift in range(model.MARKER.size)}
    assert len(rotations) == model.MARKER.size


def test_dq_observation_bits(cursors):
    dq = model.Dq(cursors, 4, noise=0.0, jitter=0.0, prbs_start=0)
    _, obs = dq.words(CONTROLS, 30)
    pattern = prbs7(127)

    def level(n):
        return (LOW + 0.30 * pattern[n % 127] + 0.10 * pattern[(n - 1) % 127]
                - 0.05 * pattern[(n - 2) % 127] + 0.02 * pattern[(n + 1) % 127])

    thresholds = [VREF + mission(slicer, code) for slicer, code in enumerate(CONTROLS["codes"])]
    checked = 0
    for word in range(1, 30):
        for slicer in range(4):
            margin = level(8 * word + 6 + slicer // 2) - thresholds[slicer]
            # crosstalk moves a level by 10 mV at most
            if abs(margin) > 0.011:
                assert obs[word, slicer] == int(margin > 0)
                checked += 1
    assert checked > 80


def test_dq_offset_calibration_sees_the_threshold_sign(cursors):
    controls = dict(CONTROLS, codes=[32, 32, 32, 32], cal_en=1, ck_sel=1, odt_en_n=1, pattern="idle")
    dq = model.Dq(cursors, 5, offset_mv=(-8, 0, 3, 0), noise=0.0)
    _, obs = dq.words(controls, 20)
    # thresholds at code 32 are the table's own offsets: 4, -2, 0 and 6 mV, plus the trims
    assert list(obs.min(axis=0)) == list(obs.max(axis=0)) == [1, 1, 0, 0]


def test_dq_noise_spreads_the_observation_bits(cursors):
    controls = dict(CONTROLS, codes=[32, 32, 32, 32], cal_en=1, ck_sel=1, odt_en_n=1, pattern="idle")
    dq = model.Dq(cursors, 11)
    _, obs = dq.words(controls, 20000)
    # P(noise > threshold) for thresholds of 4, -2, 0 and 6 mV against 5 mV rms
    expected = [0.5 * math.erfc(level / (5 * math.sqrt(2))) for level in (4, -2, 0, 6)]
    assert obs.mean(axis=0) == pytest.approx(expected, abs=0.015)


def test_dq_step_scale_and_training_tables(cursors):
    dq = model.Dq(cursors, 0, step_scale=(2, 1, 1, 0.5))
    limits = dq.thresholds([40, 40, 40, 40], 1, 2)
    zero = [0.004, -0.002, 0.0, 0.006]
    assert limits[0] == pytest.approx(1.05 + zero[0] + 2 * 0.0075 * 8, abs=1e-12)
    assert limits[1] == pytest.approx(1.05 + zero[1] + 0.0075 * 8, abs=1e-12)
    assert limits[3] == pytest.approx(0.85 + zero[3] + 0.5 * 0.0075 * 8, abs=1e-12)
    with pytest.raises(model.ModelError):
        dq.thresholds([40, 40, 40, 40], 2, 0)


def test_dq_idle_and_parked_strobe(cursors):
    dq = model.Dq(cursors, 0)
    q, obs = dq.words(dict(CONTROLS, pattern="idle"), 5)
    assert q.shape == (0, 8) and obs.shape == (0, 4) and not dq.strobe_active
    q, _ = dq.words(dict(CONTROLS, pattern="idle", ck_sel=1), 5)
    assert dq.strobe_active and q.shape == (5, 8) and q.all()


def test_dq_divider_reset_restarts_the_words(cursors):
    dq = model.Dq(cursors, 0, divider_phase=3, noise=0.0, jitter=0.0, prbs_start=0)
    q, _ = dq.words(dict(CONTROLS, div_rst=1), 2)
    assert q.shape == (0, 8)
    q, _ = dq.words(CONTROLS, 10)
    assert np.array_equal(stream(q), prbs7(127)[16:96])


def test_dq_delay_code_moves_the_sample(triangle):
    controls = dict(CONTROLS, codes=[32] * 4, dly=66)
    dq = model.Dq(triangle, 0, noise=0.0, jitter=0.0, prbs_start=0)
    q, _ = dq.words(controls, 32)
    sent = prbs7(127)[np.arange(256) % 127]
    assert np.array_equal(stream(q), sent)
    # 300 ps after the peak the plain eye is shut
    q, _ = dq.words(dict(controls, dly=95), 32)
    assert np.count_nonzero(stream(q) != prbs7(127)[(256 + np.arange(256)) % 127]) > 10


def test_dq_skew_moves_the_sample(triangle):
    controls = dict(CONTROLS, codes=[32] * 4, dly=66)
    dq = model.Dq(triangle, 0, skew_ps=300, noise=0.0, jitter=0.0, prbs_start=0)
    q, _ = dq.words(controls, 32)
    assert np.count_nonzero(stream(q) != prbs7(127)[np.arange(256) % 127]) > 10


@pytest.mark.parametrize("change", [
    {"pattern": "prbs9"}, {"codes": [32, 32, 32]}, {"codes": [32, 32, 32, 64]}, {"dly": 128},
    {"odt_en_n": 1},
])
def test_dq_rejects_bad_controls(cursors, change):
    dq = model.Dq(cursors, 0)
    with pytest.raises(model.ModelError):
        dq.words(dict(CONTROLS, **change), 1)


def test_dq_rejects_missing_control(cursors):
    controls = dict(CONTROLS)
    controls.pop("sel_o")
    with pytest.raises(model.ModelError):
        model.Dq(cursors, 0).words(controls, 1)


def test_dq_short_and_long_calls_agree(cursors):
    short = model.Dq(cursors, 9, noise=0.0, jitter=0.0)
    long = model.Dq(cursors, 9, noise=0.0, jitter=0.0)
    words = np.concatenate([short.words(CONTROLS, 1)[0] for _ in range(60)])
    assert np.array_equal(words, long.words(CONTROLS, 60)[0])


def test_case_files_say_they_are_generated():
    for name in ("model_cursors.json", "model_triangle.json"):
        assert "make_model_cases.py" in json.loads((CASES / name).read_text())["header"]


def test_figures_of_the_model_bench(cursors):
    found = model.figures(cursors)
    assert found["plain_eye_mv"] == pytest.approx(90.0, abs=1e-6)
    assert found["strobe_code"] == found["ideal_code"]
    given = model.figures(cursors, [36, 20, 38, 24], 60)
    assert given["dfe_eye_mv"] == pytest.approx(149.76, abs=1e-6)
    assert given["margin_ui"] == pytest.approx(model.margin_ui(cursors, [36, 20, 38, 24], 60))
    assert given["code2"] == 38


def test_sequence_eye_without_crosstalk(cursors):
    victim = prbs7(127 * 3)
    quiet = np.zeros(victim.size)
    eye, counted = model.sequence_eye(cursors, [36, 20, 38, 24], 60, victim, (quiet, quiet), start=10)
    even = 2 * min(0.35 - (0.2 + mission(0, 36)), 0.25 - (0.2 + mission(1, 20)),
                   (0.2 + mission(0, 36)) - 0.12, (0.2 + mission(1, 20)) - 0.02)
    assert eye.even == pytest.approx(even, abs=1e-9)
    assert counted == 127 * 3 - 10 - 1


def test_sequence_eye_lies_inside_the_worst_case(cursors):
    victim = prbs7(300)
    random = np.random.default_rng(0)
    aggressors = random.integers(0, 2, (2, 300))
    eye, _ = model.sequence_eye(cursors, [36, 20, 38, 24], 60, victim, aggressors)
    worst = model.dfe_eye(cursors, [36, 20, 38, 24], 60)
    assert worst.height <= eye.height <= worst.height + 0.03


def test_sequence_eye_needs_matching_sequences(cursors):
    with pytest.raises(model.ModelError):
        model.sequence_eye(cursors, [36, 20, 38, 24], 60, prbs7(200), (np.zeros(200), np.zeros(100)))


def test_plain_eye_at_another_level(triangle):
    found = model.plain_eye(triangle, level=VREF + 0.02)
    assert found.height == pytest.approx(2 * (0.4 * (1 - 15 / 500) - 0.22), abs=1e-9)


def test_dq_zero_words_and_a_bad_count(cursors):
    dq = model.Dq(cursors, 0)
    q, obs = dq.words(CONTROLS, 0)
    assert q.shape == (0, 8) and obs.shape == (0, 4)
    with pytest.raises(model.ModelError):
        dq.words(CONTROLS, -1)


def test_dq_error_rate_agrees_with_the_bathtub(triangle):
    # 205 ps before the peak an isolated one sits 36 mV above vref on a 0.8 mV/ps
    # edge, so one bit in 127/32 fails at Q(36 / sqrt(5^2 + 8^2)) with noise and jitter
    blocks = with_duty_error(triangle, 0.0)
    controls = dict(CONTROLS, codes=[32] * 4, dly=45)
    instant = model.instants(blocks, 45)[0]
    tub = model.bathtub(blocks, instant, VREF, VREF)
    worst = tub.rates[np.argmin(np.abs(tub.shifts))]
    rate = 0.5 * math.erfc(36 / math.sqrt(2 * (25 + 64)))
    assert worst == pytest.approx(rate, rel=0.01)

    dq = model.Dq(blocks, 123, prbs_start=0)
    q, _ = dq.words(controls, 250000)
    sent = prbs7(127)[np.arange(2000000) % 127]
    errors = np.count_nonzero(stream(q) != sent)
    assert errors == pytest.approx(2000000 * 32 / 127 * rate, rel=0.4)


def test_command_prints_the_figures(capsys):
    assert model.main([str(CASES / "model_cursors.json")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["plain_eye_mv"]) == pytest.approx(90.0)
    assert "margin_ui" in printed


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert model.main([str(tmp_path / "blocks.pickle")]) == 1
    assert "model:" in capsys.readouterr().err


def test_mission_thresholds_scale_about_the_dac_zero(cursors):
    codes = [44, 20, 50, 14]
    plain = model.mission_thresholds(cursors, codes)
    scaled = model.mission_thresholds(cursors, codes, scales=(2, 1, 0.5, 1))
    for slicer, scale in enumerate((2, 1, 0.5, 1)):
        zero = VREF + mission(slicer, 32)
        assert scaled[slicer] - zero == pytest.approx(scale * (plain[slicer] - zero), abs=1e-9)
    assert scaled[0] > plain[0] and scaled[2] < plain[2]

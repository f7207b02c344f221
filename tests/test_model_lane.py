import copy
import math
import csv
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model import params as model_params  # noqa: E402
from model.lane import WORD_CLOCK, Controls, FrontEnd, LaneModel, ModelError, model_eye  # noqa: E402

SWEEP = ROOT / "tests/cases/code_sweep.csv"


@pytest.fixture(scope="module")
def typical():
    return model_params.typical()


def quiet(params, **changes):
    """The typical corner without noise or wake time, so every decision has a known answer."""
    data = copy.deepcopy(dict(params))
    data.update(noise_mv=0.0, slicer_noise_mv=0.0, wake_s=0.0)
    data.update(changes)
    return model_params.Params(data)


def run(lane, controls, count):
    return [lane.word(controls) for _ in range(count)]


def even(word):
    return word & 0x0F


def flip_code(params, controls_for, read, codes, setup=None):
    """Lowest code in codes at which read(data, err) turns true, each code on a fresh lane."""
    for code in codes:
        lane = LaneModel(params, seed=1)
        if setup:
            setup(lane)
        words = run(lane, controls_for(code), 8)
        if read(*words[-1]):
            return code
    raise AssertionError("no flip in the range")


def test_words_follow_the_sent_bits_in_time_order(typical):
    lane = LaneModel(quiet(typical), seed=1)
    lane.far_end = "data"
    words = run(lane, Controls(bias_en=1, boost=3), 60)
    received = measure.serialize([[data >> bit & 1 for bit in range(8)] for data, _ in words])
    sent = lane.sent_bits
    assert len(sent) == len(received)
    assert np.count_nonzero(received[8 * 6:] != sent[8 * 6:]) == 0
    assert np.count_nonzero(received[8 * 6:] != np.roll(sent, 1)[8 * 6:]) > 100


def test_code_change_takes_three_word_clocks(typical):
    lane = LaneModel(quiet(typical), seed=1)
    low = run(lane, Controls(bias_en=1, trim_de=-40), 10)
    assert all(even(data) == 0 for data, _ in low)
    after = run(lane, Controls(bias_en=1, trim_de=40), 5)
    assert [even(data) for data, _ in after] == [0, 0, 0, 0x0F, 0x0F]


def test_trim_step_against_an_injected_offset(typical):
    params = quiet(typical)

    def offset(lane):
        lane.extra_offset_mv = {"de": -20.0, "ee": 0.0, "do": 0.0, "eo": 0.0, "ctle": 0.0}

    code = flip_code(params, lambda c: Controls(bias_en=1, trim_de=c), lambda d, e: even(d) == 0x0F,
                     range(0, 40), offset)
    # the first code past 20 mV, and a step of 2 to 4 mV puts it between 5 and 10
    assert params["trim_mv"][127 + code - 1] < 20.0 < params["trim_mv"][127 + code]
    assert 5 <= code <= 10


@pytest.mark.parametrize("odd_trim, sign", [(60, 1), (-60, -1)])
def test_positive_tap_subtracts_the_previous_decision(typical, odd_trim, sign):
    params = quiet(typical)
    tap = params["tap_mv"][31 + 20]
    expected = sign * tap / params["summer_gain"] / params["trim_mv"][127 + 1]

    # the odd data slicer is forced by its trim, and the even error slicer finds the even summer level
    code = flip_code(params, lambda c: Controls(bias_en=1, tap_e=20, trim_do=odd_trim, trim_ee=c),
                     lambda d, e: even(e) == 0x0F, range(-70, 71))
    assert abs(code - expected) <= 1.5
    assert 25 <= sign * code <= 40


def test_ctle_offset_follows_its_dc_gain(typical):
    params = quiet(typical)
    front = FrontEnd(params)
    found = {}
    for boost in (0, 3):
        def offset(lane):
            lane.extra_offset_mv = {"de": 0.0, "ee": 0.0, "do": 0.0, "eo": 0.0, "ctle": 40.0}

        found[boost] = flip_code(params, lambda c, b=boost: Controls(bias_en=1, boost=b, trim_de=c),
                                 lambda d, e: even(d) == 0x0F, range(-40, 10), offset)
        expected = -40.0 * front.dc_gain(boost) / params["trim_mv"][127 + 1]
        assert abs(found[boost] - expected) <= 1.5
    assert found[0] < found[3]


def test_no_valid_signal_until_the_wake_time(typical):
    wake_words = 20
    lane = LaneModel(quiet(typical, wake_s=wake_words * WORD_CLOCK), seed=1)
    lane.far_end = "data"
    words = run(lane, Controls(bias_en=0, boost=3), 10) + run(lane, Controls(bias_en=1, boost=3), 40)
    received = measure.serialize([[data >> bit & 1 for bit in range(8)] for data, _ in words])
    wrong = [index for index in range(len(words))
             if np.any(received[8 * index:8 * index + 8] != lane.sent_bits[8 * index:8 * index + 8])]
    assert wrong[-1] == 10 + wake_words + 3 - 1
    assert all(index in wrong for index in range(3, 10))


def test_held_far_end_decays_with_the_short_on(typical):
    front = FrontEnd(typical)

    # the plan gives about 9 us through the short and the board capacitors
    assert 8e-6 < front.coupling_tau(1) < 10e-6
    assert front.coupling_tau(0) > front.coupling_tau(1)
    with_short, _ = front.dc_transfer(1)
    without, _ = front.dc_transfer(0)
    assert 0.25 < with_short / without < 0.75


def test_noise_is_seeded(typical):
    def words(seed):
        lane = LaneModel(typical, seed=seed)
        return run(lane, Controls(bias_en=1), 200)

    assert words(3) == words(3)
    assert words(3) != words(4)


@pytest.mark.parametrize("changes", [{"boost": 4}, {"tap_e": 32}, {"trim_eo": -128}, {"bias_en": True},
                                     {"short": 0.5}])
def test_controls_out_of_range_fail(changes):
    with pytest.raises(ModelError):
        Controls(**changes)


def test_garbled_inputs_fail(typical):
    with pytest.raises(ModelError):
        LaneModel(typical, seed=None)
    lane = LaneModel(typical, seed=1)
    with pytest.raises(ModelError):
        lane.word({"bias_en": 1})
    lane.far_end = "live"
    with pytest.raises(ModelError, match="far_end"):
        lane.word(Controls())
    lane.far_end = "idle"
    lane.extra_offset_mv = {"de": 0.0}
    with pytest.raises(ModelError, match="extra_offset_mv"):
        lane.word(Controls())


def test_eye_grows_by_twice_the_tap(typical):
    flat = model_eye(typical, {"boost": 0, "tap_even": 0, "tap_odd": 0})
    tapped = model_eye(typical, {"boost": 0, "tap_even": 8, "tap_odd": 8})
    assert tapped["height_mv"] - flat["height_mv"] == pytest.approx(2 * typical["tap_mv"][31 + 8], rel=0.05)
    assert tapped["level_inner_mv"] <= tapped["level_median_mv"]
    assert 0 < flat["width_ui"] < tapped["width_ui"] < 1


def test_eye_against_the_transistor_sweep(typical):
    rows = [row for row in csv.reader(line for line in SWEEP.read_text().splitlines() if not line.startswith("#"))]
    header, rows = rows[0], rows[1:]
    column = {name: index for index, name in enumerate(header)}
    assert len(rows) == 16
    for row in rows:
        boost, tap = int(row[column["boost"]]), int(row[column["tap"]])
        transistor = float(row[column["eye_height_mv"]])
        model = model_eye(typical, {"boost": boost, "tap_even": tap, "tap_odd": tap})["height_mv"]
        assert abs(model - transistor) / transistor < 0.2, (boost, tap, model, transistor)


def test_eye_needs_codes_and_bits(typical):
    with pytest.raises(ModelError):
        model_eye(typical, {"boost": 0, "tap_even": 0, "tap_odd": 0}, bits=100)
    with pytest.raises(ModelError):
        model_eye(typical, {"tap_even": 0, "tap_odd": 0})


def test_held_bit_decays_through_the_short(typical):
    front = FrontEnd(typical)
    lane = LaneModel(quiet(typical), seed=1)
    lane.far_end = "data"
    run(lane, Controls(bias_en=1, short=1), 40)
    lane.far_end = "held"
    sign = lane.last_level
    run(lane, Controls(bias_en=1, short=1), 100)
    early = sign * lane.summer_mv[0]
    run(lane, Controls(bias_en=1, short=1), 1800)
    late = sign * lane.summer_mv[0]
    assert early > 20 and late > 0
    assert late / early == pytest.approx(math.exp(-1800 * WORD_CLOCK / front.coupling_tau(1)), rel=0.1)

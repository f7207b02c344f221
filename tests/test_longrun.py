import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import longrun  # noqa: E402
from longrun import LongrunError, Record  # noqa: E402
from model import params as model_params  # noqa: E402
from model.lane import (EYE_OVERSAMPLE, LAUNCH_PEAK, UI, Controls, FrontEnd, LaneModel, ModelError,  # noqa: E402
                        forward_wave)

# Q(x) at a few points, from tables of the normal distribution
Q_TABLE = ((0.0, 0.5), (1.0, 0.158655254), (2.0, 0.0227501319), (3.0, 1.34989803e-3), (5.0, 2.86651572e-7),
           (-1.0, 0.841344746))
Q_AT_1E12 = 7.03448383


def flat_record(levels, taps=None, settle=1.0):
    """A record whose wave holds each bit's level over its whole UI."""
    levels = np.asarray(levels, dtype=float)
    count = len(levels)
    return Record(wave=np.repeat(levels, EYE_OVERSAMPLE), sent=np.sign(levels),
                  taps=np.zeros(count) if taps is None else np.asarray(taps, dtype=float),
                  shift=np.zeros(count), settle=settle)


def cosine_record(amplitude, centre_ui=0.0, count=4):
    """Alternating bits on a cosine whose eye opens around centre_ui."""
    time = np.arange(count * EYE_OVERSAMPLE) / EYE_OVERSAMPLE
    wave = amplitude * np.cos(math.pi * (time - centre_ui))
    sent = np.where(np.arange(count) % 2 == 0, 1.0, -1.0)
    return Record(wave=wave, sent=sent, taps=np.zeros(count), shift=np.zeros(count), settle=1.0)


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


# gaussian tail

@pytest.mark.parametrize("x, expected", Q_TABLE)
def test_log_tail_against_the_table(x, expected):
    assert math.exp(float(longrun.log_tail(x))) == pytest.approx(expected, rel=2e-7)


def test_log_tail_reaches_1e12_at_the_standard_q():
    assert float(longrun.log_tail(Q_AT_1E12)) / math.log(10) == pytest.approx(-12, abs=1e-6)


def test_log_tail_far_beyond_underflow():
    # asymptotic series of Q(40), to well below the fit's error
    x = 40.0
    series = 1 - 1 / x ** 2 + 3 / x ** 4 - 15 / x ** 6
    expected = -x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log(series)
    assert float(longrun.log_tail(x)) == pytest.approx(expected, rel=1e-8)
    assert np.all(np.diff(longrun.log_tail(np.linspace(-10, 60, 701))) < 0)


def test_log_tail_refuses_nan():
    with pytest.raises(LongrunError):
        longrun.log_tail([1.0, float("nan")])


# estimate

def test_estimate_of_flat_levels_with_known_sigma():
    record = flat_record([4.0, -6.0, 4.0, -6.0])
    estimate = 10 ** longrun.estimate_log10_ber(record, 0.0, 0.0, 1.0, 0.0)
    assert estimate == pytest.approx((q(4.0) + q(6.0)) / 2, rel=1e-6)

    # doubling the noise takes it to (Q(2) + Q(3)) / 2, 2000 times higher
    doubled = 10 ** longrun.estimate_log10_ber(record, 0.0, 0.0, 2.0, 0.0)
    assert doubled == pytest.approx((q(2.0) + q(3.0)) / 2, rel=1e-6)


def test_positive_offset_fails_the_ones():
    record = flat_record([4.0, -6.0, 4.0, -6.0])
    up = 10 ** longrun.estimate_log10_ber(record, 0.0, 2.0, 1.0, 0.0)
    down = 10 ** longrun.estimate_log10_ber(record, 0.0, -2.0, 1.0, 0.0)
    assert up == pytest.approx((q(2.0) + q(8.0)) / 2, rel=1e-6)
    assert down == pytest.approx((q(6.0) + q(4.0)) / 2, rel=1e-6)


def test_estimate_with_jitter_on_a_cosine():
    # errors come from jitter past the crossing 0.2 UI away, where the cosine falls 0.503 mV a ps,
    # so the noise adds 1 ps to the 30 ps of jitter
    record = cosine_record(100.0)
    estimate = 10 ** longrun.estimate_log10_ber(record, 0.3, 0.0, 0.5, 30.0)
    sigma = math.hypot(30e-12, 0.5 / (100 * math.pi / UI))
    assert estimate == pytest.approx(q(0.2 * UI / sigma), rel=0.02)
    assert 10 ** longrun.estimate_log10_ber(record, 0.3, 0.0, 0.5, 60.0) > 5 * estimate


def test_estimate_needs_noise():
    with pytest.raises(LongrunError):
        longrun.estimate_log10_ber(flat_record([1.0, -1.0, 1.0, -1.0]), 0.0, 0.0, 0.0, 0.0)


# counting

def test_count_follows_the_gaussian():
    record = flat_record([2.0, -2.0, 2.0, -2.0])
    bits = 200_000
    errors = longrun.count_errors(record, bits, 0.0, 0.0, 1.0, 0.0, np.random.default_rng(3))
    expected = bits * q(2.0)
    assert abs(errors - expected) < 4 * math.sqrt(expected)


def test_count_with_jitter_on_a_cosine():
    # the crossings sit 0.5 UI either side of the centre at 0.1 UI, and 0.15 UI is 1.875 sigma of jitter
    record = cosine_record(100.0, centre_ui=0.1)
    bits = 100_000
    expected = bits * q(0.15 * UI / 50e-12)
    for seed, phase in ((4, 0.45), (5, -0.25)):
        errors = longrun.count_errors(record, bits, phase, 0.0, 0.01, 50.0, np.random.default_rng(seed))
        assert abs(errors - expected) < 4 * math.sqrt(expected)
    assert longrun.count_errors(record, bits, 0.1, 0.0, 0.01, 50.0, np.random.default_rng(6)) == 0


def test_offset_sign_in_the_count():
    record = flat_record([10.0, -30.0, 10.0, -30.0])
    assert longrun.count_errors(record, 400, 0.0, 15.0, 0.0, 0.0, None) == 200
    assert longrun.count_errors(record, 400, 0.0, -15.0, 0.0, 0.0, None) == 0
    assert longrun.count_errors(record, 400, 0.0, -35.0, 0.0, 0.0, None) == 200


def test_count_is_seeded():
    record = flat_record([2.0, -2.0, 2.0, -2.0])
    first = longrun.count_errors(record, 40_000, 0.0, 0.0, 1.0, 5.0, np.random.default_rng(7))
    again = longrun.count_errors(record, 40_000, 0.0, 0.0, 1.0, 5.0, np.random.default_rng(7))
    assert first == again


def test_wrong_decision_feeds_the_wrong_tap():
    # each level carries 30 mV of tap from the previous bit, 10 mV of margin once it is subtracted
    sent = np.array([1.0, 1.0, -1.0, -1.0])
    forward = 10 * sent + 30 * np.roll(sent, 1)
    record = Record(wave=np.repeat(forward, EYE_OVERSAMPLE), sent=sent, taps=np.full(4, 30.0),
                    shift=np.zeros(4), settle=1.0)
    level = longrun.draw_levels(record, 16, 0.0, 0.0, 0.0, None)
    assert longrun.decide_errors(record, level, 0.0) == 0

    # bit 5 forced wrong turns bit 6 over as well, and bit 7 holds
    level[5] = -100.0
    assert longrun.decide_errors(record, level, 0.0) == 2

    # on alternating bits the wrong tap outweighs the margin, so the run never recovers
    alternating = np.array([1.0, -1.0, 1.0, -1.0])
    forward = 10 * alternating + 30 * np.roll(alternating, 1)
    record = Record(wave=np.repeat(forward, EYE_OVERSAMPLE), sent=alternating, taps=np.full(4, 30.0),
                    shift=np.zeros(4), settle=1.0)
    level = longrun.draw_levels(record, 16, 0.0, 0.0, 0.0, None)
    level[5] = 100.0
    assert longrun.decide_errors(record, level, 0.0) == 11

    # with the tap still carrying bit k - 3 alone, the chain steps three bits at a time
    forward = 10 * alternating + 30 * np.roll(alternating, 3)
    record = Record(wave=np.repeat(forward, EYE_OVERSAMPLE), sent=alternating, taps=np.full(4, 30.0),
                    shift=np.zeros(4), settle=0.0)
    level = longrun.draw_levels(record, 16, 0.0, 0.0, 0.0, None)
    assert longrun.decide_errors(record, level, 0.0) == 0
    level[5] = 100.0
    assert longrun.decide_errors(record, level, 0.0) == 4

    # with no tap the forced bit stays alone
    quiet = Record(wave=np.repeat(10 * sent, EYE_OVERSAMPLE), sent=sent, taps=np.zeros(4), shift=np.zeros(4),
                   settle=1.0)
    level = longrun.draw_levels(quiet, 16, 0.0, 0.0, 0.0, None)
    level[5] = -100.0
    assert longrun.decide_errors(quiet, level, 0.0) == 1


@pytest.mark.parametrize("bits", [0, -254, 3, 2.5, True, None])
def test_count_refuses_bad_bit_counts(bits):
    with pytest.raises(LongrunError):
        longrun.count_errors(flat_record([1.0, -1.0, 1.0, -1.0]), bits, 0.0, 0.0, 1.0, 0.0, np.random.default_rng(1))


@pytest.mark.parametrize("point", [(float("nan"), 0.0, 1.0, 0.0), (0.0, float("inf"), 1.0, 0.0),
                                   (0.0, 0.0, -1.0, 0.0), (0.0, 0.0, 1.0, -2.0), (0.0, "1", 1.0, 0.0)])
def test_count_refuses_bad_points(point):
    with pytest.raises(LongrunError):
        longrun.count_errors(flat_record([1.0, -1.0, 1.0, -1.0]), 4, *point, np.random.default_rng(1))


@pytest.mark.parametrize("change", [{"wave": np.zeros(10)}, {"sent": np.array([1.0, 0.0, 1.0, -1.0])},
                                    {"wave": np.full(4 * EYE_OVERSAMPLE, np.nan)}, {"taps": np.zeros(3)},
                                    {"settle": 1.5}])
def test_garbled_record_fails(change):
    fields = {"wave": np.zeros(4 * EYE_OVERSAMPLE), "sent": np.array([1.0, -1.0, 1.0, -1.0]), "taps": np.zeros(4),
              "shift": np.zeros(4), "settle": 1.0}
    fields.update(change)
    with pytest.raises(LongrunError):
        Record(**fields)


# read-out

def test_opening_of_counts_takes_the_last_clean_points():
    x = np.arange(-5, 6, dtype=float)
    errors = [90, 12, 0, 0, 0, 0, 0, 0, 0, 3, 40]
    assert longrun.opening(x, errors, 0) == (-3.0, 3.0)
    assert longrun.opening(x, errors, 12) == (-4.0, 4.0)


def test_opening_interpolates_the_rate_in_log():
    x = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    rate = np.array([1e-4, 1e-8, 1e-20, 1e-14, 1e-10])
    low, high = longrun.opening(x, rate, 1e-12, interpolate=True)
    assert low == pytest.approx(-8 / 12)
    assert high == pytest.approx(1.5)


def test_opening_of_a_cosine_eye_with_known_sigma():
    # Q(A cos(pi (phase - 0.1)) / sigma) reaches 1e-12 where the cosine is 7.0345 sigma / A
    record = cosine_record(100.0, centre_ui=0.1)
    phases = longrun.phase_grid(193, 0.75)
    rates = [10 ** longrun.estimate_log10_ber(record, float(phase), 0.0, 5.0, 0.0) for phase in phases]
    low, high = longrun.opening(phases, rates, 1e-12, interpolate=True)
    half = math.acos(Q_AT_1E12 * 5.0 / 100.0) / math.pi
    assert low == pytest.approx(0.1 - half, abs=2e-3)
    assert high == pytest.approx(0.1 + half, abs=2e-3)


@pytest.mark.parametrize("values", [[5, 0, 3, 0, 5], [0, 0, 0, 0, 0], [0, 0, 0, 0, 4]])
def test_opening_closed_or_unbounded_fails(values):
    with pytest.raises(LongrunError):
        longrun.opening(np.arange(5, dtype=float) - 2, values, 0)


@pytest.mark.parametrize("x, values", [([0.0, 1.0], [0, 0]), ([0.0, 2.0, 1.0], [1, 0, 1]),
                                       ([-1.0, 0.0, 1.0], [1, float("nan"), 1]), ([-1.0, 0.0, 1.0], [1, 0])])
def test_opening_refuses_garbled_grids(x, values):
    with pytest.raises(LongrunError):
        longrun.opening(x, values, 0)


def test_voltage_margin_takes_the_smaller_side():
    assert longrun.voltage_margin(-236.0, 232.0) == 232.0
    assert longrun.voltage_margin(-220.0, 240.0) == 220.0


def test_voltage_margin_needs_zero_inside():
    with pytest.raises(LongrunError):
        longrun.voltage_margin(5.0, 30.0)


def test_figures_from_rows():
    phases = longrun.phase_grid(9, 0.5)
    rows = [{"scan": "phase", "phase_ui": float(phase), "offset_mv": 0.0, "bits": 1000, "errors": errors,
             "log10_estimate": estimate}
            for phase, errors, estimate in zip(phases, [500, 20, 0, 0, 0, 0, 0, 7, 900],
                                               [-1, -4, -10, -16, -30, -18, -14, -6, -1])]
    offsets = [-30.0, -20.0, -10.0, 0.0, 10.0, 20.0, 30.0]
    rows += [{"scan": "offset", "phase_ui": 0.0, "offset_mv": offset, "bits": 1000, "errors": errors,
              "log10_estimate": estimate}
             for offset, errors, estimate in zip(offsets, [40, 0, 0, 0, 0, 9, 300], [-2, -13, -40, -60, -20, -11, -1])]
    result = longrun.figures(rows)
    assert result["width_counted_ui"] == pytest.approx(0.5)
    assert result["phase_estimate_ui"][0] == pytest.approx(-0.125 - 0.125 * 4 / 6)
    assert result["phase_estimate_ui"][1] == pytest.approx(0.25 + 0.125 * 2 / 8)
    assert result["margin_counted_mv"] == pytest.approx(10.0)
    assert result["offset_counted_mv"] == (-20.0, 10.0)
    assert result["margin_estimate_mv"] == pytest.approx(10 + 10 * 8 / 9)
    assert result["centre_log10_estimate"] == -30
    assert result["estimate_ratio"] is None


def test_agreement_takes_tail_points_with_enough_errors():
    rows = [{"bits": 10**6, "errors": errors, "log10_estimate": math.log10(rate)}
            for errors, rate in ((150, 1.2e-4), (5000, 4e-3), (99, 1e-4), (20000, 2e-2), (0, 1e-9))]
    assert longrun.agreement(rows) == (pytest.approx(1.25), pytest.approx(1.25))
    rows[1]["errors"] = 2000
    assert longrun.agreement(rows) == (pytest.approx(0.5), pytest.approx(1.25))
    assert longrun.agreement(rows[::-1]) == (pytest.approx(0.5), pytest.approx(1.25))


# model equations behind the record

@pytest.fixture(scope="module")
def typical():
    return model_params.typical()


CODES = {"boost": 3, "tap_even": -1, "tap_odd": 2, "trim_de": 0, "trim_ee": 0, "trim_do": 1, "trim_eo": 0}


def test_record_levels_match_the_word_engine(typical):
    quiet = dict(typical)
    quiet.update(noise_mv=0.0, slicer_noise_mv=0.0, wake_s=0.0)
    quiet = model_params.Params(quiet)
    record = longrun.lane_record(quiet, CODES)
    levels = record.wave[::EYE_OVERSAMPLE] - record.ideal_feedback() + record.shift

    lane = LaneModel(quiet, seed=1)
    lane.far_end = "data"
    lane.cap_volts = 2 * LAUNCH_PEAK * float(record.sent.mean())
    controls = Controls(bias_en=1, boost=3, tap_e=-1, tap_o=2, trim_de=0, trim_do=1)
    engine = []
    for _ in range(600):
        lane.word(controls)
        engine.append(list(lane.summer_mv))
    engine = np.array(engine[200:]).reshape(-1)
    index = (8 * 200 + np.arange(len(engine))) % record.bits
    engine = engine - record.ideal_feedback()[index] + record.shift[index]
    assert np.abs(engine - levels[index]).max() < 1.5

    # the odd data slicer's trim code 1 and the taps reach the levels with their signs
    front = FrontEnd(quiet)
    odd = np.arange(record.bits) % 2 == 0
    assert record.shift[odd] == pytest.approx(front.summer_gain * front.trim(1))
    assert record.taps[odd] == pytest.approx(front.tap(2))
    assert record.taps[~odd] == pytest.approx(front.tap(-1))


def test_engine_errors_counts_a_misplaced_threshold(typical):
    errors, bits = longrun.engine_errors(typical, {**CODES, "tap_odd": -1}, 2000)
    assert errors == 0
    assert bits >= 2000

    # an even data trim far above every level turns each even zero into a one
    errors, bits = longrun.engine_errors(typical, {**CODES, "trim_de": 120}, 2000)
    assert bits // 4 - 20 < errors < bits // 4 + 20


def test_forward_wave_needs_whole_periods(typical):
    with pytest.raises(ModelError):
        forward_wave(FrontEnd(typical), 3, 200)


# inputs

def test_tt_comes_from_the_committed_fit():
    params, source = longrun.corner_params("tt", None)
    assert source.startswith("model/params_tt.json (sha256 ")
    assert params["corner"] == "tt"


def test_missing_fits_fail(tmp_path):
    with pytest.raises(LongrunError):
        longrun.corner_params("ss", None)
    with pytest.raises(LongrunError, match="missing"):
        longrun.corner_params("ss", tmp_path)


def test_garbled_fit_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "ff"
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "tests/cases/model_params_truncated.json", folder / "params.json")
    with pytest.raises(model_params.ParamsError):
        longrun.corner_params("ff", tmp_path)


def test_fit_of_another_corner_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "ss"
    folder.mkdir(parents=True)
    shutil.copy(model_params.TYPICAL, folder / "params.json")
    with pytest.raises(LongrunError, match="tt corner"):
        longrun.corner_params("ss", tmp_path)


def test_record_first_line_names_command_noise_jitter_and_sources(tmp_path):
    rows = [{"scan": "phase", "phase_ui": 0.0, "offset_mv": 0.0, "bits": 254, "errors": 0, "log10_estimate": -40.0},
            {"scan": "offset", "phase_ui": 0.0, "offset_mv": 200.0, "bits": 254, "errors": 3,
             "log10_estimate": -2.5}]
    result = {"width_counted_ui": 0.8, "width_estimate_ui": 0.7, "margin_counted_mv": 230.0,
              "margin_estimate_mv": 220.0}
    entry = {"corner": "tt", "source": "model/params_tt.json", "codes": CODES, "noise_mv": 1.31, "rows": rows,
             "figures": result, "engine_errors": 0, "engine_bits": 254}
    path = tmp_path / "longrun.csv"
    longrun.write_csv(path, "benches/longrun.py --fits x", [entry], 254, 10.0)
    lines = path.read_text().splitlines()
    first = lines[0]
    assert first.startswith("# generated by benches/longrun.py --fits x")
    for text in ("tt 1.310 mV", "10 ps rms", "tt model/params_tt.json", "estimates"):
        assert text in first
    assert lines[3] == "tt,phase,0,0,254,0,<1e-16"
    assert lines[4] == "tt,offset,0,200,254,3,0.00316"

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import modelbench  # noqa: E402
from modelbench import FitError  # noqa: E402

CASES = ROOT / "tests/cases"
VDD = 1.8
RISE = 1.005e-6


def enable(time):
    return np.where((time > 5e-9) & (time < RISE), 0.0, VDD)


def consumer(time, running, tau):
    """A load drop that collapses in the idle and returns as 1 - exp(-t / tau) after the enable rises."""
    since = np.clip(time - RISE, 0, None)
    value = np.where(time < RISE, running, running * (1 - np.exp(-since / tau)))
    return np.where(time < 5e-9, running, value)


def trace():
    return np.linspace(0, 1.405e-6, 28101)


def test_wake_time_of_one_consumer():
    time = trace()
    seconds, woke = modelbench.wake_time(time, enable(time), [consumer(time, 0.3, 20e-9)], VDD)
    assert woke
    assert seconds == pytest.approx(20e-9 * math.log(100), abs=0.2e-9)


def test_wake_time_takes_the_slowest_consumer_in_either_order():
    time = trace()
    fast, slow = consumer(time, 0.3, 10e-9), consumer(time, 0.1, 40e-9)
    first, _ = modelbench.wake_time(time, enable(time), [fast, slow], VDD)
    second, _ = modelbench.wake_time(time, enable(time), [slow, fast], VDD)
    assert first == second == pytest.approx(40e-9 * math.log(100), abs=0.2e-9)


def test_a_bias_that_never_wakes_gives_the_window():
    time = trace()
    dead = np.where(time < RISE, consumer(time, 0.3, 1e-9), 0.0)
    seconds, woke = modelbench.wake_time(time, enable(time), [consumer(time, 0.3, 5e-9), dead], VDD)
    assert not woke
    assert seconds == pytest.approx(time[-1] - RISE, abs=1e-10)


def test_a_bias_that_never_started_gives_the_window():
    time = trace()
    seconds, woke = modelbench.wake_time(time, enable(time), [np.zeros_like(time)], VDD)
    assert not woke
    assert seconds == pytest.approx(time[-1] - RISE, abs=1e-10)


def test_wake_without_an_enable_edge_fails():
    time = trace()
    with pytest.raises(FitError, match="never rises"):
        modelbench.wake_time(time, np.full_like(time, VDD), [consumer(time, 0.3, 5e-9)], VDD)
    with pytest.raises(FitError):
        modelbench.wake_time(time, enable(time), [consumer(time, 0.3, 5e-9)[:-1]], VDD)


def test_code_curve_reads_one_value_a_code():
    codes = range(-3, 4)
    table = np.column_stack([np.arange(-3, 4), 0.005 * np.arange(-3, 4)])
    assert modelbench.code_curve(table, codes).tolist() == pytest.approx([-0.015, -0.01, -0.005, 0, 0.005, 0.01, 0.015])


def test_code_curve_refuses_a_short_or_shuffled_sweep():
    codes = range(-3, 4)
    table = np.column_stack([np.arange(-3, 4), np.zeros(7)])
    with pytest.raises(FitError, match="rows"):
        modelbench.code_curve(table[:-1], codes)
    with pytest.raises(FitError, match="every code"):
        modelbench.code_curve(table[::-1], codes)
    with pytest.raises(FitError):
        modelbench.code_curve(table[:, :1], codes)


def test_code_sources_decode_sign_and_magnitude():
    lines = modelbench.code_sources("te", "tes", "tapcode", 5)
    assert len(lines) == 6
    assert lines[0].startswith("bte0 te0 0 v = vdd * (floor((abs(v(tapcode))+0.5)/1) - 2*floor(")
    assert "/16) - 2*floor((abs(v(tapcode))+0.5)/32))" in lines[4]
    assert lines[5] == "btes tes 0 v = v(tapcode) < -0.5 ? vdd : 0"


def test_pole_fit_recovers_gain_and_pole():
    frequency = np.logspace(6, 10.5, 200)
    ratio = 1.2 / (1 + 1j * frequency / 5e9)
    gain, pole = modelbench.pole_fit(frequency, ratio)
    assert gain == pytest.approx(1.2, rel=1e-3)
    assert pole == pytest.approx(5e9, rel=1e-2)


def test_pole_fit_refuses_a_rising_response():
    frequency = np.logspace(6, 10, 100)
    with pytest.raises(FitError):
        modelbench.pole_fit(frequency, 1.0 * (1 + 1j * frequency / 1e9))


def test_echoed_values():
    log = "noise = 1.5e-3\nother = 2\nnoise = 2.5e-3\n"
    assert modelbench.echoed(log, "noise") == [1.5e-3, 2.5e-3]
    with pytest.raises(FitError):
        modelbench.echoed(log, "missing")
    with pytest.raises(FitError):
        modelbench.echoed("noise = nan\n", "noise")
    with pytest.raises(FitError):
        modelbench.echoed("noise = lots\n", "noise")


def test_tables_must_be_whole(tmp_path):
    with pytest.raises(FitError, match="not numbers"):
        modelbench.read_table(CASES / "model_wake_garbled.txt", 3)
    with pytest.raises(FitError, match="not written"):
        modelbench.read_table(tmp_path / "none.txt", 3)
    good = tmp_path / "good.txt"
    good.write_text("time a b\n0 1 2\n1 2 3\n2 3 4\n")
    assert modelbench.read_table(good, 3)[:, 2].tolist() == [2, 3, 4]
    with pytest.raises(FitError, match="columns"):
        modelbench.read_table(good, 4)

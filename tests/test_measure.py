from pathlib import Path

import numpy as np
import pytest

from model import sources
from model.measure import (
    MeasureError, compare_prbs, edges, energy_pj_per_bit, eye, mean_pad_voltage,
    read_wrdata, sample_word_clock, serialize,
)

CASES = Path(__file__).parent / "cases"
UI = 625e-12


# wrdata reader

def test_read_sample():
    t, vectors = read_wrdata(CASES / "wrdata_sample.txt", ["v(ck)", "i(vdd)"])
    assert t == pytest.approx([0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9])
    assert vectors["v(ck)"] == pytest.approx([0, 1.8, 1.8, 1.8, 0, 0])
    assert vectors["i(vdd)"] == pytest.approx([-0.01] * 6)


def test_read_missing_file():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "no_such_file.txt", ["v(ck)"])


def test_read_missing_name():
    with pytest.raises(MeasureError, match="v\\(data0\\)"):
        read_wrdata(CASES / "wrdata_sample.txt", ["v(ck)", "v(data0)"])


@pytest.mark.parametrize("case", [
    "wrdata_text.txt", "wrdata_short_line.txt", "wrdata_backwards.txt",
    "wrdata_no_header.txt", "wrdata_two_scales.txt", "wrdata_one_row.txt",
    "wrdata_empty.txt",
])
def test_read_garbled(case):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / case, ["v(ck)"] if "two_scales" not in case else ["v(a)"])


# edges

def test_edges_rising_and_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert edges(t, v, 0.25) == pytest.approx([0.25, 2.25])
    assert edges(t, v, 0.25, rising=False) == pytest.approx([1.75, 3.75])


def test_edges_garbled():
    with pytest.raises(MeasureError):
        edges([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(MeasureError):
        edges([0.0, 1.0], [0.0, np.nan], 0.5)


# word clock sampling

def word_clock_bench(words, glitch=False):
    period = 5e-9
    t = np.arange(0.0, period * (len(words) - 1), 10e-12)
    ck200 = np.where((t % period) < period / 2, 1.8, 0.0)
    if glitch:
        ck200[(t > 2.7 * period) & (t < 2.71 * period)] = 1.8
    # the demux launches on the falling edge of ck200
    index = ((t + period / 2) // period).astype(int)
    data = [1.8 * words[index, bit] for bit in range(8)]
    return t, ck200, data


def test_sample_word_clock():
    words = np.random.default_rng(7).integers(0, 2, size=(7, 8))
    t, ck200, data = word_clock_bench(words)
    sampled = sample_word_clock(t, ck200, data, 0.9)
    assert sampled.shape == (5, 8)
    assert np.array_equal(sampled, words[1:6])


def test_sample_word_clock_glitch():
    words = np.random.default_rng(7).integers(0, 2, size=(7, 8))
    t, ck200, data = word_clock_bench(words, glitch=True)
    with pytest.raises(MeasureError):
        sample_word_clock(t, ck200, data, 0.9)
    with pytest.raises(MeasureError):
        sample_word_clock(t, ck200, data[:7], 0.9)


# serial order

def test_serialize_odd_bit_first():
    word = [1, 1, 0, 0, 0, 1, 1, 0]
    assert serialize([word]).tolist() == [0, 1, 1, 1, 1, 0, 0, 0]
    assert serialize([[0, 0, 0, 0, 1, 0, 0, 0]]).tolist() == [1, 0, 0, 0, 0, 0, 0, 0]
    assert serialize([[0, 0, 0, 1, 0, 0, 0, 0]]).tolist() == [0, 0, 0, 0, 0, 0, 0, 1]


def test_serialize_round_trip():
    stream = prbs7(64)
    words = np.zeros((8, 8), dtype=np.uint8)
    for place, column in enumerate((4, 0, 5, 1, 6, 2, 7, 3)):
        words[:, column] = stream[place::8]
    assert np.array_equal(serialize(words), stream)


def test_serialize_garbled():
    with pytest.raises(MeasureError):
        serialize([[0, 1, 0, 1, 0, 1, 0]])
    with pytest.raises(MeasureError):
        serialize([[0, 1, 0, 2, 0, 1, 0, 1]])


# PRBS7 comparison

def prbs7(count):
    return np.array(sources.prbs7(count), dtype=np.uint8)


@pytest.mark.parametrize("shift", [0, 1, 50, 126])
def test_compare_finds_shift(shift):
    sent = prbs7(127)
    received = prbs7(600)[shift:shift + 300]
    assert compare_prbs(received, sent) == (0, 300, shift)


def test_compare_skip_keeps_shift():
    received = prbs7(600)[5:305].copy()
    received[3] ^= 1
    assert compare_prbs(received, prbs7(254), skip=20) == (0, 280, 5)


def test_compare_counts_three_errors():
    received = prbs7(600)[10:310].copy()
    for position in (2, 30, 150, 299):
        received[position] ^= 1
    assert compare_prbs(received, prbs7(127), skip=8) == (3, 292, 10)


def test_compare_inverted_fails():
    received = 1 - prbs7(300)
    errors, compared, _ = compare_prbs(received, prbs7(127))
    assert compared == 300
    assert 0.4 * compared < errors < 0.6 * compared


def test_compare_too_short_or_garbled():
    sent = prbs7(127)
    with pytest.raises(MeasureError):
        compare_prbs(prbs7(140), sent, skip=7)
    with pytest.raises(MeasureError):
        compare_prbs([], sent)
    with pytest.raises(MeasureError):
        compare_prbs(np.full(300, 2), sent)
    with pytest.raises(MeasureError):
        compare_prbs(prbs7(300), sent[:100])
    broken = prbs7(254)
    broken[200] ^= 1
    with pytest.raises(MeasureError):
        compare_prbs(prbs7(300), broken)


# eye

TRACES = [
    (+1, 0.05, 0.40),
    (-1, 0.30, 0.45),
    (+1, 0.30, 0.25),
    (-1, 0.20, 0.35),
    (+1, 0.20, 0.45),
    (-1, 0.05, 0.30),
]


def triangle_eye(traces):
    # one triangle per even edge, edges 2 UI apart, zero between triangles
    instants = 2 * UI * np.arange(1, len(traces) + 1)
    times, values = [0.0], [0.0]
    for instant, (level, amplitude, half_width) in zip(instants, traces):
        times += [instant - UI, instant - half_width * UI, instant, instant + half_width * UI]
        values += [0.0, 0.0, level * amplitude, 0.0]
    times += [instants[-1] + UI, instants[-1] + 2 * UI]
    values += [0.0, 0.0]
    levels = [level for level, _, _ in traces]
    return np.array(times), np.array(values), instants, levels


@pytest.mark.parametrize("order", [1, -1])
def test_eye_known_height_and_width(order):
    t, vdiff, instants, levels = triangle_eye(TRACES[::order])
    height, width, fold_time, fold_traces = eye(t, vdiff, instants, levels)
    assert height == pytest.approx(0.100, abs=1e-9)
    assert width == pytest.approx(0.50, abs=0.01)
    assert fold_traces.shape == (6, len(fold_time))
    assert fold_time[0] == pytest.approx(-UI)
    assert fold_time[-1] == pytest.approx(UI)


def test_eye_offset_moves_instant():
    t, vdiff, instants, levels = triangle_eye(TRACES)
    height, width, _, _ = eye(t, vdiff, instants - 0.1 * UI, levels, offset=0.1 * UI)
    assert height == pytest.approx(0.100, abs=1e-9)
    assert width == pytest.approx(0.50, abs=0.01)
    height, width, _, _ = eye(t, vdiff, instants, levels, offset=0.1 * UI)
    assert height == pytest.approx(0.0375 + 0.05 / 1.5, abs=1e-9)
    assert width == pytest.approx(0.50, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_eye_closed(order):
    traces = TRACES + [(-1, -0.08, 0.30)]
    t, vdiff, instants, levels = triangle_eye(traces[::order])
    height, width, _, _ = eye(t, vdiff, instants, levels)
    assert height == pytest.approx(-0.030, abs=1e-9)
    assert width == 0.0


def test_eye_garbled():
    t, vdiff, instants, levels = triangle_eye(TRACES)
    with pytest.raises(MeasureError):
        eye(t, vdiff, instants, levels[:-1])
    with pytest.raises(MeasureError):
        eye(t, vdiff, instants, [1] * len(levels))
    with pytest.raises(MeasureError):
        eye(t, vdiff, instants, [0] * len(levels))
    with pytest.raises(MeasureError):
        eye(t, vdiff, instants + 2 * UI, levels)
    with pytest.raises(MeasureError):
        eye(t, vdiff, instants, levels, span=0.4)


# supply energy and pad voltage

def test_energy_from_sample():
    t, vectors = read_wrdata(CASES / "wrdata_sample.txt", ["i(Vdd)"])
    current = -vectors["i(Vdd)"]
    assert energy_pj_per_bit(t, current, 1.8, 0.0, 5e-9) == pytest.approx(11.25, rel=1e-9)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(t, vectors["i(Vdd)"], 1.8, 0.0, 5e-9)


def test_energy_window_and_supply_waveform():
    t = np.linspace(0.0, 10e-9, 11)
    ramp = 2e-3 / 1e-9 * t
    assert energy_pj_per_bit(t, ramp, 1.8, 2.5e-9, 7.5e-9) == pytest.approx(11.25, rel=1e-9)
    vdd = 1.0 + 0.16 / 1e-9 * t
    current = np.full_like(t, 10e-3)
    assert energy_pj_per_bit(t, current, vdd, 0.0, 10e-9) == pytest.approx(11.25, rel=1e-9)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(t, current, 1.8, 5e-9, 11e-9)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(t, np.zeros_like(t), 1.8, 0.0, 10e-9)


def test_mean_pad_voltage():
    t = np.linspace(0.0, 10e-9, 11)
    vdiff = -0.2 + 0.06 / 1e-9 * t
    assert mean_pad_voltage(t, vdiff, 0.0, 5e-9) == pytest.approx(-0.05, abs=1e-12)
    assert mean_pad_voltage(t, vdiff, 5e-9, 10e-9) == pytest.approx(0.25, abs=1e-12)
    with pytest.raises(MeasureError):
        mean_pad_voltage(t, vdiff, 6e-9, 4e-9)
    with pytest.raises(MeasureError):
        mean_pad_voltage(t, vdiff, -1e-9, 4e-9)

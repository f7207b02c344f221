import pytest

from model import sources


def levels_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise AssertionError(f"time {time} outside the pwl")


# prbs7

def test_prbs7_period_and_balance():
    bits = sources.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert all(bits[shift : shift + 127] != bits[:127] for shift in range(1, 127))


def test_prbs7_first_bits_from_seed():
    # 1111111 shifts in x7 ^ x6 = 0 six times before the first 1
    assert sources.prbs7(14) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert sources.prbs7(7, seed=0x01) != sources.prbs7(7)


def test_prbs7_runs():
    bits = sources.prbs7(127) * 2
    text = "".join(map(str, bits))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


@pytest.mark.parametrize("count, seed", [(0, 0x7F), (-3, 0x7F), (10, 0), (10, 0x80), (2.5, 0x7F)])
def test_prbs7_garbled(count, seed):
    with pytest.raises(ValueError):
        sources.prbs7(count, seed)


# nrz

def test_nrz_levels_and_hold():
    positive, negative = sources.nrz_pwl([1, 0, 0, 1], ui=625e-12, edge=60e-12, amplitude=0.4, hold=1e-9)
    for time in (0.0, 0.5e-9, 1.0e-9, 1.03e-9):
        assert levels_at(positive, time) == pytest.approx(0.0)
        assert levels_at(negative, time) == pytest.approx(0.0)

    # open circuit is twice the launched leg swing of 0.2 v
    assert levels_at(positive, 1.3e-9) == pytest.approx(0.4)
    assert levels_at(negative, 1.3e-9) == pytest.approx(-0.4)
    assert levels_at(positive, 2.0e-9) == pytest.approx(-0.4)
    assert levels_at(positive, 3.4e-9) == pytest.approx(0.4)
    assert positive[-1] == pytest.approx((1e-9 + 4 * 625e-12, 0.4))
    assert [t for t, _ in positive] == [t for t, _ in negative]


def test_nrz_edge_times():
    positive, _ = sources.nrz_pwl([1, 0, 1], ui=625e-12, edge=60e-12, amplitude=0.4, hold=1e-9)
    falling = 1e-9 + 625e-12
    rising = 1e-9 + 2 * 625e-12
    assert levels_at(positive, falling) == pytest.approx(0.4)
    assert levels_at(positive, falling + 30e-12) == pytest.approx(0.0, abs=1e-12)
    assert levels_at(positive, falling + 60e-12) == pytest.approx(-0.4)
    assert levels_at(positive, rising) == pytest.approx(-0.4)
    assert levels_at(positive, rising + 15e-12) == pytest.approx(-0.2)
    assert levels_at(positive, rising + 60e-12) == pytest.approx(0.4)

    # the step out of the hold crosses zero where a full edge would
    assert levels_at(positive, 1e-9 + 30e-12) == pytest.approx(0.0)
    assert levels_at(positive, 1e-9 + 45e-12) == pytest.approx(0.2)


def test_nrz_mean_is_common_mode():
    common = 0.9
    positive, negative = sources.nrz_pwl(sources.prbs7(20), common=common)
    for (_, p), (_, n) in zip(positive, negative):
        assert (p + n) / 2 == pytest.approx(common)
    assert positive[0][1] == negative[0][1] == common


@pytest.mark.parametrize(
    "bits, options",
    [
        ([], {}),
        ("1010", {}),
        ([1, 2, 0], {}),
        ([1, 0], {"ui": -625e-12}),
        ([1, 0], {"ui": 0.0}),
        ([1, 0], {"edge": 700e-12}),
        ([1, 0], {"edge": -1e-12}),
        ([1, 0], {"hold": -1e-9}),
        ([1, 0], {"amplitude": 0.0}),
        ([1, 0], {"ui": float("nan")}),
    ],
)
def test_nrz_garbled(bits, options):
    with pytest.raises(ValueError):
        sources.nrz_pwl(bits, **options)


# clock

def test_clock_period_phase_and_hold():
    positive, negative = sources.clock_pwl(frequency=800e6, phase=100e-12, edge=60e-12, amplitude=0.4, hold=1e-9, stop=5e-9)
    start = 1.1e-9
    assert levels_at(positive, start) == pytest.approx(0.0)
    assert levels_at(positive, start + 30e-12) == pytest.approx(0.0)
    assert levels_at(positive, start + 60e-12) == pytest.approx(0.4)
    assert levels_at(positive, start + 625e-12 + 30e-12) == pytest.approx(0.0)
    assert levels_at(positive, start + 1000e-12) == pytest.approx(-0.4)
    assert levels_at(positive, start + 1250e-12 + 60e-12) == pytest.approx(0.4)
    assert levels_at(negative, start + 1000e-12) == pytest.approx(0.4)
    assert positive[-1][0] >= 5e-9


@pytest.mark.parametrize(
    "options",
    [
        {"stop": None},
        {"stop": 0.5e-9},
        {"stop": 5e-9, "frequency": -800e6},
        {"stop": 5e-9, "phase": -1e-12},
        {"stop": 5e-9, "edge": 700e-12},
    ],
)
def test_clock_garbled(options):
    with pytest.raises(ValueError):
        sources.clock_pwl(**options)


# deck text

def test_pwl_text_round_trip():
    points = [(0.0, 0.0), (1e-9, 0.0), (1.06e-9, 0.4)]
    text = sources.pwl_text(points)
    assert text.startswith("pwl(") and text.endswith(")")
    numbers = [float(word) for word in text.replace("pwl(", " ").replace(")", " ").replace("+", " ").split()]
    assert numbers == pytest.approx([0.0, 0.0, 1e-9, 0.0, 1.06e-9, 0.4])


@pytest.mark.parametrize("points", [[], [(0.0, 0.0)], [(0.0, 0.0), (0.0, 1.0)], [(1e-9, 0.0), (0.5e-9, 1.0)]])
def test_pwl_text_garbled(points):
    with pytest.raises(ValueError):
        sources.pwl_text(points)


def test_driver_cards_use_50_ohm_a_leg():
    cards = sources.driver_cards("tx", "padp", "padn", sources.nrz_pwl([1, 0]))
    resistors = [line.split() for line in cards.splitlines() if line.startswith("r")]
    assert sorted((r[2], r[3]) for r in resistors) == [("padn", "50"), ("padp", "50")]

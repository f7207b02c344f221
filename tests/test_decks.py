import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "decks"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


# running a deck's own measurement on a stand-in

def control_block(bench):
    text = (ROOT / "benches" / bench).read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.M | re.S)
    assert match, f"benches/{bench} has no .control block"
    return match.group(0)


def may_fail(bench):
    config = tomllib.loads((ROOT / "signoff/grorx.toml").read_text())
    entry = next(item for item in config["bench"] if item.get("deck") == f"benches/{bench}")
    return [name.lower() for name in entry.get("may_fail", [])]


class Run:
    def __init__(self, bench, done):
        self.log = done.stdout + done.stderr
        self.figures = {}
        for name, word in FIGURE.findall(done.stdout):
            try:
                value = float(word)
            except ValueError:
                continue
            if math.isfinite(value):
                self.figures[name] = value

        # A failed search measure that the bench expects is no error, unless its node is missing.
        expected = may_fail(bench)
        self.errors = [] if done.returncode == 0 else [f"ngspice exit {done.returncode}"]
        for line in self.log.splitlines():
            measure = re.match(r"\s*(?:Error: measure\s+(\w+)\s|meas \w+ (\w+) .*failed!)", line)
            if measure and (measure[1] or measure[2]).lower() in expected and "no such vector" not in line:
                continue
            if line.startswith("Error") or measure:
                self.errors.append(line.strip())

    def value(self, name):
        assert not self.errors, f"ngspice errors: {self.errors[:3]}"
        assert name in self.figures, f"{name} not printed as a number"
        return self.figures[name]

    def fails(self, name):
        return bool(self.errors) or name not in self.figures


def simulate(tmp_path, bench, params=None, edits=(), extra=()):
    """The stand-in of tests/cases/decks with the bench's committed .control block."""
    title, body = (CASES / bench).read_text().split("\n", 1)
    circuit = "\n".join([body, *extra])
    for old, new in edits:
        assert old in circuit, f"{old!r} not in the stand-in"
        circuit = circuit.replace(old, new)
    lines = [title, *(f".param {name}={value:.10g}" for name, value in (params or {}).items()), circuit,
             control_block(bench), ".end", ""]
    (tmp_path / "deck.sp").write_text("\n".join(lines))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, HOME=str(tmp_path), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment, capture_output=True, text=True)
    return Run(bench, done)


def db(x):
    return 20 * np.log10(np.abs(x))


# ctle.sp

CTLE_CODES = {
    0: {"g": 1, "r1": 1e3, "c1": 1e-15, "r2": 1e3, "r3": 1e3, "c3": 0.4e-12},
    1: {"g": 2, "r1": 2e3, "c1": 0.1e-12, "r2": 1e3, "r3": 1e3, "c3": 0.1e-12},
    2: {"g": 5, "r1": 2e3, "c1": 0.2e-12, "r2": 1e3, "r3": 1e3, "c3": 0.1e-12},
    3: {"g": 4, "r1": 2e3, "c1": 0.2e-12, "r2": 1e3, "r3": 1e3, "c3": 0.05e-12},
}

# 174 points from 10 MHz to 30 GHz, so a corner read off the sweep may sit one ratio below the true one
CTLE_STEP = (30e9 / 10e6) ** (1 / 173)


def ctle_gain(f, g, r1, c1, r2, r3, c3):
    # r1 || c1 into r2, then g and the pole of r3 and c3
    s = 2j * np.pi * f
    return g * r2 / (r2 + r1 / (1 + s * r1 * c1)) / (1 + s * r3 * c3)


def ctle_params(codes):
    return {f"{key}_{code}": value for code, values in codes.items() for key, value in values.items()}


def ctle_curve(values):
    f = np.geomspace(10e6, 30e9, 400001)
    curve = db(ctle_gain(f, **values))
    top = np.argmax(curve)
    corner = f[top:][curve[top:] >= curve[top] - 3][-1]
    return curve[top], f[top], corner


def test_ctle_boost_and_dc_gain(tmp_path):
    run = simulate(tmp_path, "ctle.sp", ctle_params(CTLE_CODES))
    for code, values in CTLE_CODES.items():
        boost = db(ctle_gain(800e6, **values)) - db(ctle_gain(10e6, **values))
        assert run.value(f"boost_db_code{code}") == pytest.approx(boost, abs=0.01)
    assert run.value("boost_db") == run.value("boost_db_code3")
    assert run.value("dc_gain_db_code0") == pytest.approx(db(ctle_gain(10e6, **CTLE_CODES[0])), abs=0.01)
    assert run.value("dc_gain_db_code3") == pytest.approx(db(ctle_gain(10e6, **CTLE_CODES[3])), abs=0.01)


def test_ctle_peak_and_corner(tmp_path):
    run = simulate(tmp_path, "ctle.sp", ctle_params(CTLE_CODES))
    peak, peak_f, corner = ctle_curve(CTLE_CODES[3])
    assert run.value("peak_db_code3") == pytest.approx(peak, abs=0.05)
    assert peak_f / CTLE_STEP <= run.value("peak_ghz_code3") * 1e9 <= peak_f * CTLE_STEP
    assert corner / CTLE_STEP <= run.value("f3db_ghz_code3") * 1e9 <= corner


@pytest.mark.parametrize("edit", [
    (" outp3 ", " outq3 "),
    ("vsn3 inn3 0 dc 0.9 ac 0.3 180", "vsn3 inn3 0 dc 0.9 ac 0.3"),
], ids=["outp3_absent", "pads_in_phase"])
def test_ctle_garbled_fails(tmp_path, edit):
    run = simulate(tmp_path, "ctle.sp", ctle_params(CTLE_CODES), edits=[edit])
    for name in ("boost_db", "boost_db_code3", "dc_gain_db_code3", "peak_db_code3", "f3db_ghz_code3"):
        assert run.fails(name)


def test_ctle_no_corner_fails(tmp_path):
    # with no pole the shelf still rises at 30 GHz, so both the peak and the corner lie past the sweep
    codes = CTLE_CODES | {3: CTLE_CODES[3] | {"c3": 1e-18}}
    run = simulate(tmp_path, "ctle.sp", ctle_params(codes))
    assert run.fails("f3db_ghz_code3")
    assert run.fails("peak_ghz_code3")
    boost = db(ctle_gain(800e6, **codes[3])) - db(ctle_gain(10e6, **codes[3]))
    assert run.value("boost_db_code3") == pytest.approx(boost, abs=0.01)


def test_ctle_corner_past_sweep_fails(tmp_path):
    # a peak inside the sweep is still read when the response stays within 3 dB of it to 30 GHz
    codes = CTLE_CODES | {3: CTLE_CODES[3] | {"c3": 0.004e-12}}
    _, peak_f, corner = ctle_curve(codes[3])
    assert peak_f < 30e9 / CTLE_STEP and corner == 30e9
    run = simulate(tmp_path, "ctle.sp", ctle_params(codes))
    assert run.fails("f3db_ghz_code3")
    assert peak_f / CTLE_STEP <= run.value("peak_ghz_code3") * 1e9 <= peak_f * CTLE_STEP


# input.sp

INPUT_LOADS = {
    # worst at the low end, where c_series adds its reactance
    "series_c": {"r": 120, "c_series": 1e-9, "c_shunt": 1e-18},
    # worst at the high end, where c_shunt takes over
    "shunt_c": {"r": 110, "c_series": 1.0, "c_shunt": 0.7e-12},
}


def input_impedance(f, r, c_series, c_shunt):
    s = 2j * np.pi * f
    return 1 / (1 / (r + 1 / (s * c_series)) + s * c_shunt)


def return_loss(f, load):
    z = input_impedance(f, **load)
    return -db((z - 100) / (z + 100))


@pytest.mark.parametrize("name", INPUT_LOADS)
def test_input_return_loss(tmp_path, name):
    load = INPUT_LOADS[name]
    run = simulate(tmp_path, "input.sp", load)

    # both loads are monotonic, so the least return loss is at one end of the sweep
    low, high = return_loss(10e6, load), return_loss(800e6, load)
    assert (low < high) == (name == "series_c")
    assert abs(low - high) > 1
    assert run.value("return_loss_db") == pytest.approx(min(low, high), abs=0.01)
    assert run.value("zin_low_ohm") == pytest.approx(input_impedance(10e6, **load).real, rel=1e-4)


@pytest.mark.parametrize("edit", [(" inp ", " inq "), ("vport ", "vfeed ")], ids=["inp_absent", "port_absent"])
def test_input_garbled_fails(tmp_path, edit):
    run = simulate(tmp_path, "input.sp", INPUT_LOADS["series_c"], edits=[edit])
    assert run.fails("return_loss_db")
    assert run.fails("zin_low_ohm")


# tap_loop.sp

TAP_CASES = {
    "ck_o_late": {"gain": 4, "kick": 0.004, "skew": 20e-12, "duty_e": 0.46, "duty_o": 0.53,
                  "delay": 300e-12, "ramp": 200e-12, "v_start": 0.18, "v_end": -0.18},
    "ck_o_early": {"gain": 2.5, "kick": -0.003, "skew": -30e-12, "duty_e": 0.54, "duty_o": 0.47,
                   "delay": 150e-12, "ramp": 100e-12, "v_start": 0.05, "v_end": -0.25},
}
PERIOD = 1.25e-9


@pytest.mark.parametrize("name", TAP_CASES)
def test_tap_loop_figures(tmp_path, name):
    case = TAP_CASES[name]
    run = simulate(tmp_path, "tap_loop.sp", case)

    # The op sets vid to 20 mV over the gain. The transient then adds the kickback, and the
    # second run scales vid by 20 mV over the first run's 20 mV + kick.
    slicer_in = 0.02 * 0.02 / (0.02 + case["kick"]) + case["kick"]
    assert run.value("slicer_in_mv") == pytest.approx(1000 * slicer_in, abs=0.01)

    # the ramp starts a delay after the ck_o edge and is linear, so 90 % is 0.9 of the ramp later
    loop = case["delay"] + 0.9 * case["ramp"]
    assert run.value("tap_loop_ps") == pytest.approx(1e12 * loop, abs=0.5)
    assert run.value("tap_step_mv") == pytest.approx(1000 * (case["v_start"] - case["v_end"]), abs=0.01)

    # ck_o rises at 3.625 ns + skew and ck_e next at 4.25 ns
    window = PERIOD / 2 - case["skew"]
    assert run.value("ck_window_ps") == pytest.approx(1e12 * window, abs=0.5)
    assert run.value("tap_slack_ps") == pytest.approx(1e12 * (window - loop), abs=0.5)
    assert run.value("duty_e_pct") == pytest.approx(100 * case["duty_e"], abs=0.05)
    assert run.value("duty_o_pct") == pytest.approx(100 * case["duty_o"], abs=0.05)
    assert run.value("skew_ps") == pytest.approx(1e12 * case["skew"], abs=0.5)


@pytest.mark.parametrize("change", [{"v_end": 0.18}, {"v_end": 0.3}], ids=["no_step", "step_rises"])
def test_tap_loop_wrong_step_fails(tmp_path, change):
    run = simulate(tmp_path, "tap_loop.sp", TAP_CASES["ck_o_late"] | change)
    assert run.fails("tap_loop_ps")
    assert run.fails("tap_slack_ps")


def test_tap_loop_stopped_ck_o_fails(tmp_path):
    edit = ("vck_o ck_o 0 pulse(0 1.8 {1.105n+skew} 40p 40p {duty_o*1.25n-40p} 1.25n)",
            "vck_o ck_o 0 pulse(0 1.8 {1.105n+skew} 40p 40p {duty_o*1.25n-40p} 1.25n 2)")
    run = simulate(tmp_path, "tap_loop.sp", TAP_CASES["ck_o_late"], edits=[edit])
    for name in ("tap_loop_ps", "tap_step_mv", "tap_slack_ps", "duty_o_pct", "skew_ps"):
        assert run.fails(name)


def test_tap_loop_no_ck_e_after_loop_fails(tmp_path):
    # three ck_e pulses, the last at 3 ns, before the ck_o edge at 3.645 ns
    edit = ("40p {duty_e*1.25n-40p} 1.25n)", "40p {duty_e*1.25n-40p} 1.25n 3)")
    run = simulate(tmp_path, "tap_loop.sp", TAP_CASES["ck_o_late"], edits=[edit])
    for name in ("ck_window_ps", "tap_slack_ps", "duty_e_pct", "skew_ps"):
        assert run.fails(name)


@pytest.mark.parametrize("edit", [(" sep ", " sepx "), (" half ", " halfx ")],
                         ids=["sep_absent", "half_absent"])
def test_tap_loop_absent_node_fails(tmp_path, edit):
    run = simulate(tmp_path, "tap_loop.sp", TAP_CASES["ck_o_late"], edits=[edit])
    assert run.fails("tap_loop_ps")
    assert run.fails("tap_slack_ps")


# demux.sp

STREAMS = ["de", "ee", "do", "eo"]
FIRST_STAGE_INPUT = {"de": "l_de", "ee": "l_ee", "do": "s_do", "eo": "s_eo"}
HIGH = 1.8
RAMP = 20e-12


def clock_edge(n):
    """Rising edge n of the first stages: ck400 for even n, ck400b for odd n."""
    return 0.8e-9 + n * 1.25e-9


def word_clock_edge(n):
    return 1.55e-9 + n * 5e-9


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e9:.4f}n {v:g}" for t, v in points) + ")"


def steps(times, levels, start):
    points, level = [(0, start)], start
    for time, new in zip(times, levels):
        points += [(time - RAMP / 2, level), (time + RAMP / 2, new)]
        level = new
    return points


def first_stage_input(tight):
    """A stream that toggles 0.5 ns after every edge, with transitions moved next to chosen edges.

    tight maps an edge n to (margin, kind): "hold" moves the transition after the edge to
    edge + margin, "setup" moves the one before it to edge - margin.
    """
    times = [clock_edge(n) + 0.5e-9 for n in range(35)]
    moved = [n if kind == "hold" else n - 1 for n, (margin, kind) in tight.items()]
    assert len(set(moved)) == len(moved), "two tight edges share a transition"
    for n, (margin, kind) in tight.items():
        if kind == "hold":
            times[n] = clock_edge(n) + margin
        else:
            times[n - 1] = clock_edge(n) - margin
    return steps(times, [HIGH * ((k + 1) % 2) for k in range(len(times))], 0)


# Edges 7 (9.55 ns) to 32 (40.8 ns) lie inside the deck's window of 9 to 41.7 ns. Edges 6 and 33
# get a 50 ps margin that the deck must leave out.
OUTSIDE = {6: (50e-12, "hold"), 33: (50e-12, "setup")}

MARGIN_CASES = {
    # stream: {edge: (margin, kind)}, even edges for ck400 (stage a), odd for ck400b (stage b)
    "worst_first": {
        "de": {10: (200e-12, "hold"), 13: (230e-12, "setup")},
        "ee": {14: (250e-12, "hold"), 17: (270e-12, "setup")},
        "do": {20: (290e-12, "hold"), 23: (310e-12, "setup")},
        "eo": {26: (330e-12, "hold"), 31: (350e-12, "setup")},
    },
    "worst_last": {
        "de": {32: (350e-12, "setup"), 25: (330e-12, "hold")},
        "ee": {22: (310e-12, "setup"), 19: (290e-12, "hold")},
        "do": {16: (270e-12, "setup"), 11: (250e-12, "hold")},
        "eo": {10: (230e-12, "setup"), 7: (200e-12, "hold")},
    },
}

# words are read at word clock edges 2 to 8 (11.55 to 41.55 ns); each word is given from the fall before
WORDS = range(2, 9)


def sent_bits(stream):
    match = re.search(rf"^compose sent_{stream} values ([01 ]+)$", control_block("demux.sp"), re.M)
    return [int(bit) for bit in match[1].split()]


def words(stream, shift, flips):
    """Words that read sent[shift:] from the second word on, with (word, bit) pairs flipped.

    The first word is the complement of the second, which the deck must leave out.
    """
    sent = sent_bits(stream)
    got = [[sent[shift + 4 * (index - 1) + bit] if index else 1 - sent[shift + bit] for bit in range(4)]
           for index in range(len(WORDS))]
    for index, bit in flips:
        got[index][bit] ^= 1
    return got


def order_errors(stream, got):
    # fewest mismatches of words 1 on against the sent bits over every shift that fits
    sent, bits = sent_bits(stream), [bit for word in got for bit in word]
    return min(sum(bits[k] != sent[shift + k - 4] for k in range(4, len(bits)))
               for shift in range(len(sent) - len(bits) + 5))


def demux_sources(tight, got, stuck=()):
    lines = []
    for stream in STREAMS:
        node = FIRST_STAGE_INPUT[stream]
        points = [(0, 0)] if stream in stuck else first_stage_input(tight[stream] | OUTSIDE)
        lines.append(f"vin_{stream} {node} 0 {pwl(points)}")
        changes = [word_clock_edge(n) - 2.5e-9 for n in WORDS]
        for bit in range(4):
            levels = [HIGH * word[bit] for word in got[stream]]
            lines.append(f"vq{bit}_{stream} q{bit}_{stream} 0 {pwl(steps(changes, levels, 0))}")
    return lines


DEMUX_WORDS = {
    # stream: (shift, flipped (word, bit) pairs)
    "worst_first": {"de": (0, []), "ee": (0, [(3, 2)]), "do": (0, [(1, 0), (6, 3)]), "eo": (0, [(0, 1)])},
    "worst_last": {"de": (10, [(1, 0), (4, 1), (6, 3)]), "ee": (10, [(0, 2), (2, 2)]), "do": (10, []),
                   "eo": (10, [(5, 0)])},
}


@pytest.mark.parametrize("name", MARGIN_CASES)
def test_demux_margins_and_order(tmp_path, name):
    tight = MARGIN_CASES[name]
    got = {stream: words(stream, *DEMUX_WORDS[name][stream]) for stream in STREAMS}
    run = simulate(tmp_path, "demux.sp", extra=demux_sources(tight, got))

    # every other edge is 0.5 ns from its nearest transition, so each margin is the tight one
    for stream in STREAMS:
        for n, (margin, kind) in tight[stream].items():
            stage = "a" if n % 2 == 0 else "b"
            assert run.value(f"margin_{stream}_{stage}_ps") == pytest.approx(1e12 * margin, abs=0.5)
    least = min(margin for stream in STREAMS for margin, kind in tight[stream].values())
    assert run.value("demux_margin_ps") == pytest.approx(1e12 * least, abs=0.5)

    # flips in words 1 on each count once, a flip in word 0 not at all
    total = 0
    for stream in STREAMS:
        shift, flips = DEMUX_WORDS[name][stream]
        expected = sum(1 for index, bit in flips if index > 0)
        assert order_errors(stream, got[stream]) == expected
        assert run.value(f"order_errors_{stream}") == expected
        assert run.value(f"words_compared_{stream}") == len(WORDS) - 1
        total += expected
    assert run.value("demux_order_errors") == total


def test_demux_stuck_output_bit(tmp_path):
    got = {stream: words(stream, 3, []) for stream in STREAMS}
    for word in got["do"]:
        word[2] = 0
    expected = order_errors("do", got["do"])
    assert expected > 0
    run = simulate(tmp_path, "demux.sp", extra=demux_sources(MARGIN_CASES["worst_first"], got))
    assert run.value("order_errors_do") == expected
    assert run.value("demux_order_errors") == expected


def plain_words():
    return {stream: words(stream, 0, []) for stream in STREAMS}


@pytest.mark.parametrize("node", ["s_do", "q2_eo", "ck400b"])
def test_demux_absent_node_fails(tmp_path, node):
    extra = demux_sources(MARGIN_CASES["worst_first"], plain_words())
    run = simulate(tmp_path, "demux.sp", edits=[(f" {node} ", f" {node}x ")], extra=extra)
    assert run.fails("demux_margin_ps") or run.fails("demux_order_errors")


def test_demux_stuck_input_fails(tmp_path):
    extra = demux_sources(MARGIN_CASES["worst_first"], plain_words(), stuck=["do"])
    run = simulate(tmp_path, "demux.sp", extra=extra)
    assert run.fails("margin_do_a_ps")
    assert run.fails("margin_do_b_ps")
    assert run.fails("demux_margin_ps")
    assert run.value("margin_de_a_ps") == pytest.approx(200, abs=0.5)


def test_demux_stopped_clock_fails(tmp_path):
    edits = [("vck400 ck400 0 pulse(0 1.8 0.79n 20p 20p 1.23n 2.5n)", "vck400 ck400 0 0")]
    run = simulate(tmp_path, "demux.sp", edits=edits, extra=demux_sources(MARGIN_CASES["worst_first"], plain_words()))
    for stream in STREAMS:
        assert run.fails(f"margin_{stream}_a_ps")
    assert run.fails("demux_margin_ps")
    assert run.value("margin_de_b_ps") == pytest.approx(230, abs=0.5)


def test_demux_no_word_clock_fails(tmp_path):
    edits = [("vck200 ck200 0 pulse(0 1.8 1.54n 20p 20p 2.48n 5n)", "vck200 ck200 0 0")]
    run = simulate(tmp_path, "demux.sp", edits=edits, extra=demux_sources(MARGIN_CASES["worst_first"], plain_words()))
    for stream in STREAMS:
        assert run.fails(f"order_errors_{stream}")
        assert run.value(f"words_compared_{stream}") == 0
    assert run.fails("demux_order_errors")
    assert run.value("demux_margin_ps") == pytest.approx(200, abs=0.5)


def test_demux_one_word_read_fails(tmp_path):
    # ck200 rises once in the window, at 11.55 ns, so the only word read is the one left out
    edits = [("vck200 ck200 0 pulse(0 1.8 1.54n 20p 20p 2.48n 5n)",
              "vck200 ck200 0 pulse(0 1.8 11.54n 20p 20p 2.48n 5n 1)")]
    run = simulate(tmp_path, "demux.sp", edits=edits, extra=demux_sources(MARGIN_CASES["worst_first"], plain_words()))
    for stream in STREAMS:
        assert run.fails(f"order_errors_{stream}")
        assert run.value(f"words_compared_{stream}") == 0
    assert run.fails("demux_order_errors")

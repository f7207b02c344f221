import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lanelib  # noqa: E402
from model import measure, sources  # noqa: E402

VDD = 1.8
WORD = 5e-9
ARRIVAL = 10e-9
FIRST_CAPTURE = 22.5e-9
STEP = 50e-12
NAMES = ["v(en)", "v(ck200)"] + [f"v(d{bit})" for bit in range(8)]
CODES = {"boost": 3, "tap_even": -1, "tap_odd": -1, "trim_de": 0, "trim_ee": -80, "trim_do": 1, "trim_eo": -80}


def capture_time(index):
    return FIRST_CAPTURE + index * WORD


def lane_words(count, sent, start=3, idle=(), flips=()):
    """Words as the lane gives them: PRBS7 from sent bit `start`, zeros in the idle words, one flipped
    bit in each word of `flips`."""
    words = np.zeros((count, 8), dtype=np.uint8)
    for index in range(count):
        if index in idle:
            continue
        for slot, column in enumerate(measure.SERIAL_ORDER):
            words[index, column] = sent[start + 8 * index + slot]
    for index in flips:
        words[index, 0] ^= 1
    return words


def traces(words, fall, rise):
    """en, ck200 and data[7:0] sampled every STEP, each word held from half a word clock before its
    capture to half after."""
    count = len(words)
    t = np.arange(0, capture_time(count - 1) + WORD, STEP)
    phase = np.mod(t - FIRST_CAPTURE + 1e-15, WORD)
    ck200 = np.where(phase < WORD / 2, VDD, 0.0)
    held = np.clip(np.floor((t - FIRST_CAPTURE + WORD / 2) / WORD).astype(int), 0, count - 1)
    vec = {"v(ck200)": ck200}
    for bit in range(8):
        vec[f"v(d{bit})"] = VDD * words[held, bit].astype(float)
    vec["v(en)"] = np.where((t > fall) & (t < rise), 0.0, VDD)
    return t, vec


def write_wrdata(path, t, vec):
    rows = np.column_stack([t] + [vec[name] for name in NAMES])
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + NAMES) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")
    return path


def wake_case(wake, count=80, before=20, idle=10, rise_offset=1e-9, flips=()):
    """A run whose first error-free word after idle is `wake` word clocks after the rise."""
    sent = sources.prbs7(8 * count + 16)
    fall = capture_time(before - 1) + 1e-9
    rise = capture_time(before - 1 + idle) + rise_offset
    first_after = before + idle if rise_offset < WORD else before + idle + 1
    garbage = range(before, first_after + wake - 1)
    words = lane_words(count, sent, idle=garbage, flips=flips)
    return sent, words, fall, rise


# counting on captured words

@pytest.mark.parametrize("wake", [1, 5, 28, 40])
def test_known_wake_count(wake):
    sent, words, fall, rise = wake_case(wake, count=30 + wake + 20)
    capture = capture_time(np.arange(len(words)))
    result = lanelib.count_wake(words, capture, sent, fall, rise)
    assert result["wake_word_clocks"] == wake
    assert result["errors_before"] == 0
    assert result["bits_before"] == 20 * 8
    assert result["errors_after"] == 0
    assert result["bits_after"] == 8 * (len(words) - 30 - wake + 1)
    assert result["idle_ns"] == pytest.approx(50)


def test_capture_at_the_rise_is_not_counted():
    sent, words, fall, rise = wake_case(28)
    capture = capture_time(np.arange(len(words)))
    late = capture[30] + 10e-12
    assert lanelib.count_wake(words, capture, sent, fall, rise)["wake_word_clocks"] == 28
    assert lanelib.count_wake(words, capture, sent, fall, late)["wake_word_clocks"] == 27


def test_error_before_idle_is_reported():
    sent, words, fall, rise = wake_case(28, flips=(4, 11))
    capture = capture_time(np.arange(len(words)))
    result = lanelib.count_wake(words, capture, sent, fall, rise)
    assert result["errors_before"] == 2
    assert result["wake_word_clocks"] == 28


def test_late_error_moves_the_wake():
    sent, words, fall, rise = wake_case(28, flips=(65,))
    capture = capture_time(np.arange(len(words)))
    result = lanelib.count_wake(words, capture, sent, fall, rise)
    assert result["wake_word_clocks"] == 37
    assert result["wake_error_words"] == 28


def test_no_clean_word_fails():
    sent, words, fall, rise = wake_case(28, flips=(79,))
    capture = capture_time(np.arange(len(words)))
    with pytest.raises(RuntimeError, match="no error-free word"):
        lanelib.count_wake(words, capture, sent, fall, rise)


def test_run_too_short_after_the_wake_fails():
    sent, words, fall, rise = wake_case(35, count=70)
    capture = capture_time(np.arange(len(words)))
    with pytest.raises(RuntimeError, match="needed"):
        lanelib.count_wake(words, capture, sent, fall, rise)


def test_too_few_words_before_idle_fail():
    sent, words, fall, rise = wake_case(28, before=12, idle=18)
    capture = capture_time(np.arange(len(words)))
    with pytest.raises(measure.MeasureError):
        lanelib.count_wake(words, capture, sent, fall, rise)


def test_word_errors_follow_the_serial_order():
    sent = sources.prbs7(400)
    words = lane_words(10, sent, start=5, flips=(2, 7))
    errors = lanelib.prbs_word_errors(words, sent, 5)
    assert errors.tolist() == [0, 0, 1, 0, 0, 0, 0, 1, 0, 0]
    assert lanelib.prbs_word_errors(words, sent, 6).sum() > 10


# counting on waveforms

@pytest.mark.parametrize("wake", [5, 28])
def test_known_wake_from_waveforms(tmp_path, wake):
    sent, words, fall, rise = wake_case(wake)
    path = write_wrdata(tmp_path / "idle.dat", *traces(words, fall, rise))
    result = lanelib.measure_idle(path, VDD, sent, ARRIVAL)
    assert result["wake_word_clocks"] == wake
    assert result["errors_before"] == 0
    assert result["idle_ns"] == pytest.approx(50, abs=0.1)


def test_error_before_idle_from_waveforms(tmp_path):
    sent, words, fall, rise = wake_case(28, flips=(6,))
    path = write_wrdata(tmp_path / "idle.dat", *traces(words, fall, rise))
    assert lanelib.measure_idle(path, VDD, sent, ARRIVAL)["errors_before"] == 1


def test_missing_file_fails(tmp_path):
    sent = sources.prbs7(400)
    with pytest.raises(FileNotFoundError):
        lanelib.measure_idle(tmp_path / "idle.dat", VDD, sent, ARRIVAL)


def test_garbled_file_fails(tmp_path):
    sent, words, fall, rise = wake_case(28)
    path = write_wrdata(tmp_path / "idle.dat", *traces(words, fall, rise))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        lanelib.measure_idle(path, VDD, sent, ARRIVAL)


def test_missing_enable_vector_fails(tmp_path):
    sent, words, fall, rise = wake_case(28)
    t, vec = traces(words, fall, rise)
    vec["v(enable)"] = vec.pop("v(en)")
    path = tmp_path / "idle.dat"
    rows = np.column_stack([t] + [vec[name] for name in vec])
    path.write_text(" ".join(["time"] + list(vec)) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row)
                                                               for row in rows) + "\n")
    with pytest.raises(measure.MeasureError, match="v\\(en\\)"):
        lanelib.measure_idle(path, VDD, sent, ARRIVAL)


def test_enable_that_never_rises_fails(tmp_path):
    sent, words, fall, rise = wake_case(28)
    path = write_wrdata(tmp_path / "idle.dat", *traces(words, fall, 1.0))
    with pytest.raises(RuntimeError, match="rises 0 times"):
        lanelib.measure_idle(path, VDD, sent, ARRIVAL)


def test_stopped_word_clock_fails(tmp_path):
    sent, words, fall, rise = wake_case(28)
    t, vec = traces(words, fall, rise)
    vec["v(ck200)"] = np.where((t > fall) & (t < rise), 0.0, vec["v(ck200)"])
    path = write_wrdata(tmp_path / "idle.dat", t, vec)
    with pytest.raises(measure.MeasureError, match="spacing"):
        lanelib.measure_idle(path, VDD, sent, ARRIVAL)


# deck

def test_idle_timing_counts_word_clocks():
    fall, rise, stop = lanelib.idle_timing(12e-9, 20, 201, 72)
    assert fall == pytest.approx(lanelib.HOLD + 12e-9 + lanelib.PIPELINE + 20 * lanelib.WORD_CLOCK)
    assert rise - fall == pytest.approx(201 * 5e-9)
    assert stop - rise == pytest.approx(73 * 5e-9)
    with pytest.raises(ValueError):
        lanelib.idle_timing(12e-9, 20, 0, 72)


def test_idle_deck_drives_en_from_a_logic_buffer(tmp_path, monkeypatch):
    monkeypatch.setattr(lanelib, "std_cell", lambda name: f".subckt {name} A VGND VNB VPB VPWR X\n.ends")
    netlist = str(Path(__file__).parent / "cases/netlist_slice_extracted.spice")
    setup = lanelib.Setup.standalone("tt", netlist=netlist)
    deck = lanelib.lane_deck(setup, tmp_path, "idle", [1, 0] * 70, 1e-10, CODES, 300e-9, lanelib.IDLE_SAVES,
                             enable=(100e-9, 200e-9))
    lines = deck.read_text().splitlines()
    assert f".include {netlist}" in lines
    assert not any(line.endswith("circuits/slice.spice") for line in lines)
    lane = next(line.split() for line in lines if line.startswith("xlane "))
    assert lane[5] == "en"
    buffer = next(line.split() for line in lines if line.startswith("xenable "))
    assert buffer[1:] == ["en_in", "vss", "vss", "vlogic", "vlogic", "en", "sky130_fd_sc_hd__buf_2"]
    assert "sky130_fd_sc_hd__buf_2" in (tmp_path / "std_cells.spice").read_text()


@pytest.mark.parametrize("fall, rise", [(0.0, 100e-9), (100e-9, 100e-9), (100e-9, 50e-9)])
def test_enable_must_fall_then_rise(fall, rise):
    with pytest.raises(ValueError):
        lanelib.enable_lines(fall, rise)


def test_lane_deck_keeps_en_on_vdd_by_default(tmp_path, monkeypatch):
    monkeypatch.setattr(lanelib, "std_cell", lambda name: f".subckt {name} CLK D VGND VNB VPB VPWR Q\n.ends")
    setup = lanelib.Setup.standalone("tt")
    deck = lanelib.lane_deck(setup, tmp_path, "lane", [1, 0] * 70, 1e-10, CODES, 100e-9, lanelib.LANE_SAVES)
    lines = deck.read_text().splitlines()
    lane = next(line.split() for line in lines if line.startswith("xlane "))
    assert lane[5] == "vdd"
    assert not any(line.startswith("xenable") for line in lines)
    assert (tmp_path / "std_cells.spice").read_text().count(".subckt") == 1


# record

def fake_steps(monkeypatch, idle_module, wake=28, errors_before=0, idle_ns=1005.0):
    trained = {"codes": CODES, "wake_word_clocks": 28}
    monkeypatch.setattr(idle_module, "trained_codes", lambda setup, folder, choose: (choose(trained),
                                                                                     {"wake_s": 110e-9}, trained))
    monkeypatch.setattr(idle_module, "find_phase", lambda setup, folder, codes: {"latency": 12.9e-9})
    result = {"wake_word_clocks": wake, "errors_before": errors_before, "bits_before": 160, "errors_after": 0,
              "bits_after": 344, "wake_error_words": wake - 1, "words_after_rise": 73, "idle_ns": idle_ns,
              "shift": 3, "lane_cpu_s": 1.0, "lane_ns": 1500.0, "cpu_s_per_ns": 1 / 1500, "bits_sent": 2400,
              "phase_ps": 100.0, "latency_ps": 12900.0}
    monkeypatch.setattr(idle_module, "run_idle", lambda *args: dict(result))


def test_record_names_its_command_first(tmp_path, monkeypatch):
    import idle
    fake_steps(monkeypatch, idle)
    out = tmp_path / "idle_tt.json"
    argv = ["--schematic", "--folder", str(tmp_path / "run"), "--out", str(out)]
    assert idle.main(argv) == 0
    text = out.read_text()
    record = json.loads(text)
    assert list(record)[0] == "generated_by"
    assert record["generated_by"] == "benches/idle.py, with: python benches/idle.py " + " ".join(argv)
    assert record["passed"] is True
    assert record["slice"] == "schematic"
    assert record["wake_word_clocks"] == 28
    assert record["codes"] == CODES


@pytest.mark.parametrize("change", [{"wake": 65}, {"errors_before": 1}, {"idle_ns": 999.0}])
def test_record_fails_a_missed_check(tmp_path, monkeypatch, change):
    import idle
    fake_steps(monkeypatch, idle, **change)
    out = tmp_path / "idle_tt.json"
    assert idle.main(["--schematic", "--folder", str(tmp_path / "run"), "--out", str(out)]) == 1
    assert json.loads(out.read_text())["passed"] is False


def test_schematic_netlist_is_refused_as_an_extraction(tmp_path, monkeypatch):
    import idle
    fake_steps(monkeypatch, idle)
    netlist = str(Path(__file__).parent / "cases/netlist_slice_schematic.spice")
    with pytest.raises(SystemExit):
        idle.main(["--netlist", netlist, "--folder", str(tmp_path / "run")])
    with pytest.raises(FileNotFoundError):
        idle.main(["--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path / "run")])


def test_extracted_netlist_is_copied_into_the_run(tmp_path, monkeypatch):
    import idle
    fake_steps(monkeypatch, idle)
    netlist = Path(__file__).parent / "cases/netlist_slice_extracted.spice"
    out = tmp_path / "idle_tt.json"
    assert idle.main(["--netlist", str(netlist), "--folder", str(tmp_path / "run"), "--out", str(out)]) == 0
    assert (tmp_path / "run/slice_extracted.spice").read_text() == netlist.read_text()
    assert json.loads(out.read_text())["slice"] == "extracted"

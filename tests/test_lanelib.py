import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lanelib  # noqa: E402

CODES = {"boost": 2, "tap_even": 5, "tap_odd": -3, "trim_de": 1, "trim_ee": -64, "trim_do": 0, "trim_eo": 127}


def test_code_nets_follow_the_lane_port_order():
    nets = lanelib.code_nets(CODES)
    assert len(nets) == 3 + 2 * 6 + 4 * 8
    assert nets[:3] == ["vss", "vdd", "vss"]
    assert nets[3:9] == ["vdd", "vss", "vdd", "vss", "vss", "vss"]
    assert nets[9:15] == ["vdd", "vdd", "vss", "vss", "vss", "vdd"]
    assert nets[15:23] == ["vdd"] + ["vss"] * 7
    assert nets[23:31] == ["vss"] * 6 + ["vdd", "vdd"]
    assert nets[39:47] == ["vdd"] * 7 + ["vss"]


def test_clock_phase_puts_the_even_edge_on_the_peak():
    pulse = {"latency": 12.0e-9, "clock_delay": 250e-12}
    phase = lanelib.clock_phase(pulse)
    edge = lanelib.HOLD + phase + lanelib.EDGE / 2 + pulse["clock_delay"]
    peak = lanelib.HOLD + pulse["latency"]
    assert ((edge - peak) / (2 * lanelib.UI)) == pytest.approx(round((edge - peak) / (2 * lanelib.UI)), abs=1e-6)
    later = lanelib.clock_phase(dict(pulse, clock_delay=350e-12))
    assert (phase - later) % (2 * lanelib.UI) == pytest.approx(100e-12)


def test_load_codes_reads_the_chosen_row(tmp_path, monkeypatch):
    record = tmp_path / "sweep.csv"
    record.write_text("# generated\nboost,tap,errors,bits,eye_height_mv,eye_width_ui,result,pick\n"
                      "1,4,0,152,100,0.5,ok,\n3,8,0,152,300,0.9,ok,chosen\n")
    monkeypatch.setattr(lanelib, "CODE_FILE", record)
    codes = lanelib.load_codes()
    assert (codes["boost"], codes["tap_even"], codes["tap_odd"]) == (3, 8, 8)


@pytest.mark.parametrize("text", ["", "boost,tap\n1,4,ok,chosen\n2,4,ok,chosen\n"])
def test_load_codes_needs_exactly_one_choice(tmp_path, monkeypatch, text):
    record = tmp_path / "sweep.csv"
    record.write_text(text)
    monkeypatch.setattr(lanelib, "CODE_FILE", record)
    with pytest.raises(RuntimeError):
        lanelib.load_codes()


def test_load_codes_fails_without_the_record(tmp_path, monkeypatch):
    monkeypatch.setattr(lanelib, "CODE_FILE", tmp_path / "missing.csv")
    with pytest.raises(RuntimeError):
        lanelib.load_codes()


def test_signoff_setup_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError):
        lanelib.Setup.from_signoff()

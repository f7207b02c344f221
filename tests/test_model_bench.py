import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# the package model must win over benches/model.py
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import plot_training  # noqa: E402
from model import params as model_params  # noqa: E402

CODES = {"boost": 3, "tap_even": 0, "tap_odd": 0, "trim_de": 0, "trim_ee": -70, "trim_do": 0, "trim_eo": -70}


def test_model_speed_is_a_positive_rate(monkeypatch):
    import importlib.util

    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    monkeypatch.setattr(bench, "SPEED_WORDS", 200)
    rate = bench.model_speed(model_params.typical(), CODES)
    assert 1e3 < rate < 1e8
    with pytest.raises(KeyError):
        bench.model_speed(model_params.typical(), {"boost": 3})


def test_training_trace_is_read(tmp_path):
    entry = {"word_clock": 4, "boost": 0, "tap_even": 1, "tap_odd": 2, "threshold": 3, "level": 3.5}
    (tmp_path / "training.json").write_text(json.dumps({"trace": [entry], "codes": CODES}))
    result, trace = plot_training.read_trace(tmp_path)
    assert trace == [entry] and result["codes"]["boost"] == 3


@pytest.mark.parametrize("content", [None, {"trace": []}, {"trace": [{"word_clock": 1, "boost": 0}]}])
def test_a_missing_or_empty_trace_fails(tmp_path, content):
    if content is not None:
        (tmp_path / "training.json").write_text(json.dumps(content))
    with pytest.raises(SystemExit):
        plot_training.read_trace(tmp_path)

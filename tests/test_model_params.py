import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import params as model_params  # noqa: E402

CASES = ROOT / "tests/cases"


def typical_dict():
    return copy.deepcopy(dict(model_params.typical()))


def test_typical_parameters_load_and_name_their_command():
    params = model_params.typical()
    assert params["corner"] == "tt"
    assert params["generated_by"].startswith("python benches/modelbench.py --corner tt")
    assert len(params["tap_mv"]) == 63 and len(params["trim_mv"]) == 255


def test_typical_steps_have_the_contract_signs():
    params = model_params.typical()
    # a positive tap code subtracts, a positive trim code lowers the threshold
    assert params["tap_mv"][31 + 1] > 0 > params["tap_mv"][31 - 1]
    assert params["trim_mv"][127 + 1] > 0 > params["trim_mv"][127 - 1]
    assert abs(params["tap_mv"][31]) < 0.1 and params["trim_mv"][127] == 0


def test_save_and_load_round_trip(tmp_path):
    params = model_params.typical()
    model_params.save(params, tmp_path / "copy.json")
    assert model_params.load(tmp_path / "copy.json") == params


def test_missing_file_fails(tmp_path):
    with pytest.raises(model_params.ParamsError, match="missing"):
        model_params.load(tmp_path / "none.json")


def test_truncated_file_fails():
    with pytest.raises(model_params.ParamsError, match="not JSON"):
        model_params.load(CASES / "model_params_truncated.json")


def test_missing_key_fails(tmp_path):
    data = typical_dict()
    del data["summer_pole_hz"]
    (tmp_path / "no_pole.json").write_text(json.dumps(data))
    with pytest.raises(model_params.ParamsError, match="summer_pole_hz"):
        model_params.load(tmp_path / "no_pole.json")


@pytest.mark.parametrize("key, value, message", [
    ("tap_mv", [0.0] * 62, "tap_mv"),
    ("trim_mv", [0.0] * 254 + ["x"], "trim_mv"),
    ("summer_gain", -1.0, "summer_gain"),
    ("noise_mv", float("nan"), "noise_mv"),
    ("wake_s", -1e-9, "wake_s"),
    ("slicer_offset_mv", {"de": 0, "ee": 0, "do": 0}, "slicer_offset_mv"),
    ("format", 2, "format"),
])
def test_garbled_values_fail(key, value, message):
    data = typical_dict()
    data[key] = value
    with pytest.raises(model_params.ParamsError, match=message):
        model_params.Params(data)


def test_falling_summer_transfer_fails():
    data = typical_dict()
    data["summer_out_mv"] = list(reversed(data["summer_out_mv"]))
    with pytest.raises(model_params.ParamsError, match="rise"):
        model_params.Params(data)

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import training  # noqa: E402
from model.sources import prbs7  # noqa: E402

ORDER = (4, 0, 5, 1, 6, 2, 7, 3)


def prbs_words(count):
    bits = prbs7(8 * count)
    words = []
    for index in range(count):
        value = 0
        for position, bit in enumerate(bits[8 * index:8 * index + 8]):
            value |= bit << ORDER[position]
        words.append(value)
    return words


def test_replay_counts_every_flipped_bit(tmp_path):
    words = prbs_words(63)
    for index, bit in ((10, 3), (20, 0), (20, 7), (21, 4), (40, 5), (62, 3)):
        words[index] ^= 1 << bit
    result = training.replay(words, tmp_path)
    assert result["errors"] == 6

    # one word primes the checker and two lock it, so 60 words are checked
    assert result["bits"] == 480


def test_replay_clean(tmp_path):
    result = training.replay(prbs_words(200), tmp_path)

    # the last word waits for a partner that never comes
    assert result == {"errors": 0, "bits": 8 * 196, "words": 200}


def test_replay_takes_numpy_words(tmp_path):
    import numpy as np

    result = training.replay(np.array(prbs_words(63), dtype=np.uint8), tmp_path)
    assert (result["errors"], result["bits"]) == (0, 480)


def test_replay_halves_swapped_never_locks(tmp_path):
    words = [(word >> 4) | (word & 0xF) << 4 for word in prbs_words(100)]
    with pytest.raises(RuntimeError, match="never locked"):
        training.replay(words, tmp_path)


@pytest.mark.parametrize("words", [[], [0, 256], [1, "7"], [True, 3]])
def test_replay_refuses_bad_words(tmp_path, words):
    with pytest.raises(ValueError):
        training.replay(words, tmp_path)


def wake(tmp_path, blank, fail_after=None):
    environment = {"GRORX_BLANK": blank, "GRORX_RESULT": tmp_path / "wake.json"}
    if fail_after is not None:
        environment["GRORX_FAIL_AFTER"] = fail_after
    results = training.read_results(training.simulate(tmp_path, "measure_cases", "wake_known", environment,
                                                      paths=[ROOT / "tests" / "logic"]))
    if results["wake_known"]:
        raise RuntimeError(results["wake_known"])
    return json.loads((tmp_path / "wake.json").read_text())["wake_word_clocks"]


def test_wake_counts_blank_words(tmp_path):
    short = wake(tmp_path / "short", 10)
    long = wake(tmp_path / "long", 30)

    # the checker pairs two words, so the first clean pair closes one or two words after the blank ones
    assert short in (12, 13)
    assert long in (32, 33)


def test_wake_never_clean_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no error-free word"):
        wake(tmp_path, 10, fail_after=20)


def test_read_results_missing_and_empty(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        training.read_results(tmp_path / "none.xml")
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites><testsuite name='x'/></testsuites>\n")
    with pytest.raises(RuntimeError, match="no test case"):
        training.read_results(empty)


def test_train_refuses_bad_parameters(tmp_path):
    with pytest.raises(RuntimeError):
        training.train({"format": 1}, tmp_path)


def test_train_refuses_text_seed(tmp_path):
    with pytest.raises(ValueError):
        training.train({}, tmp_path, seed="1")


def test_train_typical(tmp_path):
    from model import params as model_params

    result = training.train(model_params.typical(), tmp_path)
    codes = result["codes"]
    assert set(codes) == {"boost", "tap_even", "tap_odd", "trim_de", "trim_ee", "trim_do", "trim_eo"}
    status = result["status"]
    assert status["state"] == "run" and status["trained"]
    kept = result["per_boost"][status["kept"]]
    levels = [entry["data_level"] for entry in result["per_boost"] if not entry["lvl_sat"]]
    assert kept["data_level"] == max(levels)

    # the error slicers carry their trim less the kept threshold
    assert codes["boost"] == status["kept"]
    assert (codes["tap_even"], codes["tap_odd"]) == (kept["tap_even"], kept["tap_odd"])
    assert (codes["trim_de"], codes["trim_do"]) == (kept["trim_de"], kept["trim_do"])
    assert codes["trim_ee"] == max(-127, min(127, kept["trim_ee"] - kept["threshold"]))
    assert codes["trim_eo"] == max(-127, min(127, kept["trim_eo"] - kept["threshold"]))
    assert kept["threshold"] > 20

    assert 0 < result["wake_word_clocks"] <= 64
    assert result["checker_errors"] == 0 and result["checker_bits"] >= 8000
    assert {point["boost"] for point in result["trace"]} == {0, 1, 2, 3}

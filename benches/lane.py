#!/usr/bin/env python3
import json
import os
import sys
from pathlib import Path

from lanelib import CODE_NAMES, Setup, cpu_seconds, require_drawn_slice, trained_lane

BITS = 312
FIGURES = ["errors", "bits", "own_bits", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit", "model_error_pct",
           "model_eye_height_mv", "pad_mean_first_mv", "pad_mean_last_mv", "cpu_s", "cpu_s_per_bit",
           "main_cursor_mv", "h1_mv", "phase_ps"]


def main():
    setup = Setup.from_signoff()
    require_drawn_slice(setup)
    folder = Path(os.environ["SIGNOFF_DIR"])
    result, _, trained = trained_lane(setup, folder, lambda trained: trained["codes"], BITS)
    codes = result["codes"]
    result["wake_word_clocks"] = trained["wake_word_clocks"]
    result["cpu_s"] = cpu_seconds()
    result.pop("words")
    (folder / "lane.json").write_text(json.dumps(result, indent=1))
    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")
    for name in CODE_NAMES:
        print(f"code_{name} = {codes[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

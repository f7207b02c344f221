#!/usr/bin/env python3
import json
import os
import sys
from pathlib import Path

from lanelib import Setup, load_codes, run_lane

BITS = 330
FIGURES = ["errors", "bits", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit",
           "pad_mean_first_mv", "pad_mean_last_mv", "cpu_s_per_bit", "main_cursor_mv", "phase_ps"]


def main():
    setup = Setup.from_signoff()
    codes = load_codes()
    folder = Path(os.environ["SIGNOFF_DIR"])
    result = run_lane(setup, folder, codes, BITS)
    result["codes"] = codes
    (folder / "lane.json").write_text(json.dumps(result, indent=1))
    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

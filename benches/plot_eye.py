#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from lanelib import KIT_CORNERS, LANE_SAVES, UI, lane_eye  # noqa: E402
from model import measure, sources  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a lane bench run, with lane.json and lane/lane.dat")
    parser.add_argument("--corner", required=True, choices=sorted(KIT_CORNERS))
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True)
    args = parser.parse_args()

    folder = Path(args.run)
    result = json.loads((folder / "lane.json").read_text())
    t, vec = measure.read_wrdata(folder / "lane" / "lane.dat", LANE_SAVES)
    latency = result["latency_ps"] * 1e-12
    bits = sources.prbs7(result["bits_sent"])

    vdd = KIT_CORNERS[args.corner]["vdd"]
    height, width, fold_time, traces, levels = lane_eye(t, vec, bits, latency, vdd)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for trace, level in zip(traces, levels):
        axes.plot(fold_time / UI, trace * 1e3, color="tab:blue" if level > 0 else "tab:orange", lw=0.5, alpha=0.4)
    axes.axvline(0, color="k", lw=0.8)
    axes.set_xlabel("time from the ck_e sampling edge (UI)")
    axes.set_ylabel("even summer output, differential (mV)")
    axes.set_title(f"{args.title}: height {height * 1e3:.0f} mV, width {width:.2f} UI", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

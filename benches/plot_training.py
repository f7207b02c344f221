#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIELDS = ("word_clock", "boost", "tap_even", "tap_odd", "threshold", "level")


def read_trace(path):
    path = Path(path)
    if path.is_dir():
        path = path / "training.json"
    if not path.exists():
        raise SystemExit(f"{path} is missing: run the model bench first")
    result = json.loads(path.read_text())
    trace = result.get("trace")
    if not trace:
        raise SystemExit(f"{path} holds no training trace")
    for entry in trace:
        missing = [name for name in FIELDS if name not in entry]
        if missing:
            raise SystemExit(f"{path}: a trace entry lacks {', '.join(missing)}")
    return result, trace


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a model bench run, or its training.json")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True)
    args = parser.parse_args()
    result, trace = read_trace(args.run)

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.4), dpi=100, sharex=True)
    colours = ["tab:blue", "tab:orange", "tab:green", "tab:red"]
    for boost in range(4):
        points = [entry for entry in trace if entry["boost"] == boost]
        if not points:
            continue
        clock = [entry["word_clock"] for entry in points]
        colour = colours[boost]
        axes[0].plot(clock, [entry["tap_even"] for entry in points], color=colour, lw=0.8, label=f"boost {boost}")
        axes[0].plot(clock, [entry["tap_odd"] for entry in points], color=colour, lw=0.8, ls="--")
        axes[1].plot(clock, [entry["threshold"] for entry in points], color=colour, lw=0.8)
        axes[2].plot(clock, [entry["level"] for entry in points], color=colour, lw=0.8)

    axes[0].set_ylabel("tap code\n(even solid, odd dashed)")
    axes[1].set_ylabel("error threshold\n(trim steps)")
    axes[2].set_ylabel("data level\n(trim steps)")
    axes[2].set_xlabel("word clock")
    axes[0].legend(fontsize=7, ncol=4)
    kept = result.get("codes", {}).get("boost")
    axes[0].set_title(f"{args.title}, boost code {kept} kept", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

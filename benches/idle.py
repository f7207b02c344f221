#!/usr/bin/env python3
import argparse
import json
import shutil
import sys
from pathlib import Path

from lanelib import (CODE_NAMES, ROOT, WAKE_LIMIT, WAKE_MARGIN, WORD_CLOCK, Setup, cpu_seconds, find_phase,
                     require_drawn_slice, run_idle, slice_is_drawn, trained_codes)

BEFORE_WORDS = 20
IDLE_WORDS = 201
AFTER_WORDS = WAKE_LIMIT + WAKE_MARGIN

FIGURES = ["wake_word_clocks", "errors", "errors_before", "bits_before", "errors_after", "bits_after",
           "wake_error_words", "idle_ns", "model_wake_word_clocks", "model_wake_ns", "lane_ns", "lane_cpu_s",
           "cpu_s_per_ns", "cpu_s"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/idle.py")
    parser.add_argument("--corner", choices=["tt", "ss", "ff"], default="tt")
    parser.add_argument("--netlist", default="build/extracted/slice.spice",
                        help="extracted slice, as signoff extract writes it")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic of slice")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--out", default=None, help="record file (json)")
    parser.add_argument("--before-words", type=int, default=BEFORE_WORDS)
    parser.add_argument("--idle-words", type=int, default=IDLE_WORDS)
    parser.add_argument("--after-words", type=int, default=AFTER_WORDS)
    args = parser.parse_args(argv)
    command = "python benches/idle.py " + " ".join(sys.argv[1:] if argv is None else argv)

    folder = Path(args.folder or ROOT / "build/idle" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # the run uses its own copy, so a redrawn cell cannot change the netlist between the fit and the lane
    if args.schematic:
        setup = Setup.standalone(args.corner)
    else:
        source = Path(args.netlist)
        if not slice_is_drawn(source.read_text()):
            raise SystemExit(f"{source} does not hold slice as an extraction")
        netlist = folder / "slice_extracted.spice"
        shutil.copyfile(source, netlist)
        setup = Setup.standalone(args.corner, netlist=str(netlist))
        require_drawn_slice(setup)

    codes, params, trained = trained_codes(setup, folder, lambda trained: trained["codes"])
    pulse = find_phase(setup, folder / "phase", codes)
    result = run_idle(setup, folder / "lane", codes, pulse, args.before_words, args.idle_words, args.after_words)

    result["errors"] = result["errors_before"] + result["errors_after"]
    result["model_wake_word_clocks"] = trained["wake_word_clocks"]
    result["model_wake_ns"] = params["wake_s"] * 1e9
    result["cpu_s"] = cpu_seconds()
    missed = []
    if result["errors"]:
        missed.append(f"{result['errors']} errors before idle")
    if result["idle_ns"] < 1000:
        missed.append(f"idle of {result['idle_ns']:.1f} ns, under 1 us")
    if result["wake_word_clocks"] > WAKE_LIMIT:
        missed.append(f"wake after {result['wake_word_clocks']} word clocks, over {WAKE_LIMIT}")
    passed = not missed

    record = {
        "generated_by": f"benches/idle.py, with: {command}",
        "corner": args.corner,
        "slice": "schematic" if args.schematic else "extracted",
        "passed": passed,
        "wake_limit_word_clocks": WAKE_LIMIT,
        "word_clock_ns": WORD_CLOCK * 1e9,
    }
    record.update({name: result[name] for name in FIGURES})
    record.update(words_after_rise=result["words_after_rise"], phase_ps=result["phase_ps"],
                  latency_ps=result["latency_ps"], bits_sent=result["bits_sent"],
                  codes={name: codes[name] for name in CODE_NAMES})
    (folder / "idle.json").write_text(json.dumps(record, indent=1) + "\n")
    if args.out:
        Path(args.out).write_text(json.dumps(record, indent=1) + "\n")

    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")
    print(f"slice = {record['slice']}")
    print("passed" if passed else "failed: " + ", ".join(missed))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

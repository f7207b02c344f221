import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import channel, measure, sources  # noqa: E402

UI = 625e-12
EDGE = 60e-12
LAUNCH_PEAK = 0.4
HOLD = 10e-9
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STD_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEAVES = ["bias", "ctle", "summer", "tap_dac", "slicer", "trim_dac", "sr_latch", "clkbuf", "dff"]
PARENTS = ["slice", "divider", "demux4", "lane"]
CODE_FILE = ROOT / "tests/cases/code_sweep.csv"
KIT_CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 105},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -40},
}


class Setup:
    """Models and cells for one corner: signoff's files, or the kit's library for a standalone run."""

    def __init__(self, corner, vdd, temp, header=None, netlist=None):
        self.corner = corner
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.header = header
        self.netlist = netlist

    @classmethod
    def from_signoff(cls):
        names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise RuntimeError("not run by signoff: " + ", ".join(missing) + " unset")
        env = os.environ
        return cls(env["SIGNOFF_CORNER"], env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"],
                   env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])

    @classmethod
    def standalone(cls, corner):
        kit = KIT_CORNERS[corner]
        return cls(corner, kit["vdd"], kit["temp"])

    def lines(self):
        if self.header:
            out = [f".include {self.header}", f".include {self.netlist}"]
        else:
            process = KIT_CORNERS[self.corner]["process"]
            out = [f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
                   f".temp {self.temp:g}", f".param vdd={self.vdd:g}"]
            out += [f".include {ROOT}/circuits/{leaf}.spice" for leaf in LEAVES]
        return out


def std_cell(name):
    text = STD_CELLS.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M)
    if not match:
        raise RuntimeError(f"{name} not found in {STD_CELLS}")
    return match.group(0)


def tie(value):
    return "vdd" if value else "vss"


def code_nets(codes):
    """Lane code pins in port order, tied to the lane's own supply nets."""
    boost = codes["boost"]
    nets = [tie(boost & 1), tie(boost >> 1 & 1), "vss"]
    for tap in (codes["tap_even"], codes["tap_odd"]):
        nets += [tie(abs(tap) >> bit & 1) for bit in range(5)] + [tie(tap < 0)]
    for name in ("trim_de", "trim_ee", "trim_do", "trim_eo"):
        trim = codes[name]
        nets += [tie(abs(trim) >> bit & 1) for bit in range(7)] + [tie(trim < 0)]
    return nets


def driver_lines(bits, hold):
    legs = sources.nrz_pwl(bits, ui=UI, edge=EDGE, amplitude=LAUNCH_PEAK, hold=hold)
    return [
        "* data driver, 100 ohm differential source",
        sources.driver_cards("data", "txp", "txn", legs),
        "xchannel txp txn chp chn channel",
        "ccouple_p chp rxp 100n",
        "ccouple_n chn rxn 100n",
        "xpad rxp rxn pad",
    ]


def clock_lines(phase, hold, stop):
    legs = sources.clock_pwl(frequency=1 / (2 * UI), phase=phase, edge=EDGE, amplitude=LAUNCH_PEAK,
                             hold=hold, stop=stop)
    return [
        "* bench clock, 100 ohm differential source",
        sources.driver_cards("clock", "clock_p", "clock_n", legs),
        "cclock_p clock_p ckp 100n",
        "cclock_n clock_n ckn 100n",
    ]


def run_ngspice(deck, folder):
    """Runs one deck on one thread; returns the CPU seconds ngspice used."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small", text, re.M):
        tail = "\n".join(text.splitlines()[-30:])
        raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode}):\n{tail}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def lane_codes(boost, tap):
    """One boost code, one tap code for both halves, and every trim and threshold at code 0."""
    return {"boost": boost, "tap_even": tap, "tap_odd": tap, "trim_de": 0, "trim_ee": 0, "trim_do": 0, "trim_eo": 0}


def load_codes():
    """The codes the sweep picked: the row marked as chosen in the sweep record."""
    if not CODE_FILE.exists():
        raise RuntimeError(f"{CODE_FILE} is missing: run make sweep")
    chosen = [line for line in CODE_FILE.read_text().splitlines() if line.endswith(",chosen")]
    if len(chosen) != 1:
        raise RuntimeError(f"{CODE_FILE} must mark exactly one chosen row, found {len(chosen)}")
    fields = chosen[0].split(",")
    return lane_codes(int(fields[0]), int(fields[1]))


def lane_deck(setup, folder, name, bits, phase, codes, stop, saves):
    folder = Path(folder)
    lines = [f"* grorx lane, {name}, {setup.corner}"]
    lines += setup.lines()
    lines += [f".include {ROOT}/circuits/{parent}.spice" for parent in PARENTS]
    lines += [f".include {ROOT}/benches/channel.spice"]
    (folder / "std_cells.spice").write_text(std_cell("sky130_fd_sc_hd__dfxtp_1") + "\n")
    lines += [f".include {folder}/std_cells.spice", ""]
    lines += ["vlane vdd 0 {vdd}", "vground vss 0 0", ""]
    lines += driver_lines(bits, HOLD) + [""]
    lines += clock_lines(phase, HOLD, stop) + [""]
    outputs = [f"d{bit}" for bit in range(8)] + [f"e{bit}" for bit in range(8)]
    ports = ["rxp", "rxn", "ckp", "ckn", "vdd"] + code_nets(codes) + outputs + ["ck200", "ck200b", "vdd", "vss"]
    lines += ["* lane and the logic's capture flops"]
    lines += ["xlane " + " ".join(ports) + " lane"]
    for out in outputs:
        lines += [f"xcapture_{out} ck200 {out} vss vss vdd vdd q_{out} sky130_fd_sc_hd__dfxtp_1"]
    # with its coupled inputs at the common mode the clock receiver rests at mid-rail, where the
    # divider's toggle loop has no operating point, so the operating point holds one of its states
    lines += ["", f".ic v(xlane.xclk.e2)={setup.vdd:g} v(xlane.xclk.o2)=0"]
    lines += ["", ".options method=gear", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              f"tran 10p {stop:.4e} 0 25p",
              f"wrdata {name}.dat " + " ".join(saves),
              "quit", ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def first_crossing(t, v, level, after, rising=True):
    times = measure.edges(t, v, level, rising=rising)
    times = times[times > after]
    if len(times) == 0:
        raise RuntimeError("no crossing found")
    return float(times[0])


PULSE_INDEX = 24
PIPELINE = 15e-9


def find_phase(setup, folder, codes):
    """Pulse response through channel, CTLE and summer, and the clock buffer's delay, at this corner."""
    folder = Path(folder)
    bits = [0] * PULSE_INDEX + [1] + [0] * 12
    stop = HOLD + len(bits) * UI + channel.delay() + 2e-9
    quiet = dict(codes, tap_even=0, tap_odd=0)
    saves = ["v(xlane.sep)", "v(xlane.sen)", "v(xlane.ck_e)", "v(ckp)", "v(ckn)", "v(clock_sp)", "v(clock_sn)"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = lane_deck(setup, folder, "pulse", bits, 0.0, quiet, stop, saves)
    run_ngspice(deck, folder)
    t, vec = measure.read_wrdata(folder / "pulse.dat", saves)
    summer = vec["v(xlane.sep)"] - vec["v(xlane.sen)"]
    launch = HOLD + PULSE_INDEX * UI
    arrival = launch + channel.delay()
    base_window = (t > arrival - 8 * UI) & (t < arrival - UI)
    reach = (t > arrival - 2 * UI) & (t < arrival + 8 * UI)
    base = float(summer[base_window].mean())
    peak_index = int((summer - base)[reach].argmax())
    t_peak = float(t[reach][peak_index])
    cursor = float((summer - base)[reach][peak_index])
    source = vec["v(clock_sp)"] - vec["v(clock_sn)"]
    t_source = first_crossing(t, source, 0.0, HOLD)
    t_ck = first_crossing(t, vec["v(xlane.ck_e)"], setup.vdd / 2, t_source)
    return {"latency": t_peak - launch, "clock_delay": t_ck - t_source, "main_cursor": cursor, "base": base}


def clock_phase(pulse, aperture=0.0):
    """Source phase that puts a rising ck_e edge on the pulse peak of every even bit."""
    return (pulse["latency"] + aperture - pulse["clock_delay"] - EDGE / 2) % (2 * UI)


LANE_SAVES = (["v(rxp)", "v(rxn)", "v(xlane.sep)", "v(xlane.sen)", "v(xlane.ck_e)", "v(ck200)", "i(vlane)"]
              + [f"v(d{bit})" for bit in range(8)])


def run_lane(setup, folder, codes, nbits, aperture=0.0, pulse=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if pulse is None:
        pulse = find_phase(setup, folder, codes)
    phase = clock_phase(pulse, aperture)
    bits = sources.prbs7(nbits)
    stop = HOLD + nbits * UI + channel.delay() + 8e-9
    deck = lane_deck(setup, folder, "lane", bits, phase, codes, stop, LANE_SAVES)
    cpu = run_ngspice(deck, folder)
    result = measure_lane(setup, folder / "lane.dat", bits, pulse, aperture)
    result["cpu_s_per_bit"] = cpu / nbits
    result["bits_sent"] = nbits
    result["phase_ps"] = phase * 1e12
    result["latency_ps"] = pulse["latency"] * 1e12
    result["clock_delay_ps"] = pulse["clock_delay"] * 1e12
    result["main_cursor_mv"] = pulse["main_cursor"] * 1e3
    return result


def lane_eye(t, vec, bits, latency, vdd, aperture=0.0):
    """The eye at the even summer output, folded on ck_e, with the sent level of every sampled bit."""
    clock_edges = measure.edges(t, vec["v(xlane.ck_e)"], vdd / 2, rising=True)
    first = HOLD + latency + 8 * UI
    last = HOLD + (len(bits) - 2) * UI + latency
    clock_edges = clock_edges[(clock_edges > first) & (clock_edges < last)]
    indices = [round((edge + aperture - HOLD - latency) / UI) for edge in clock_edges]
    levels = [1 if bits[index] else -1 for index in indices]
    summer = vec["v(xlane.sep)"] - vec["v(xlane.sen)"]
    height, width, fold_time, traces = measure.eye(t, summer, clock_edges + aperture, levels, ui=UI)
    return height, width, fold_time, traces, levels


def measure_lane(setup, path, bits, pulse, aperture):
    t, vec = measure.read_wrdata(path, LANE_SAVES)
    vdd = setup.vdd
    result = {}

    # bits through the demultiplexers
    # a word holds bits sampled up to PIPELINE before its capture edge, so only words whose bits all
    # left the driver inside the pattern are compared
    data = [vec[f"v(d{bit})"] for bit in range(8)]
    arrival = HOLD + pulse["latency"]
    inside = (t > arrival + PIPELINE) & (t < arrival + len(bits) * UI)
    words = measure.sample_word_clock(t[inside], vec["v(ck200)"][inside], [trace[inside] for trace in data], vdd / 2)
    received = measure.serialize(words)
    errors, compared, shift = measure.compare_prbs(received, bits)
    result.update(errors=errors, bits=compared, shift=shift)

    height, width, _, _, _ = lane_eye(t, vec, bits, pulse["latency"], vdd, aperture)
    result["eye_height_mv"] = height * 1e3
    result["eye_width_ui"] = width

    # energy over the PRBS window
    start = HOLD + pulse["latency"]
    stop = start + len(bits) * UI
    result["energy_pj_per_bit"] = measure.energy_pj_per_bit(t, -vec["i(vlane)"], vdd, start, stop)

    # pad mean over the first and last PRBS periods
    pad = vec["v(rxp)"] - vec["v(rxn)"]
    period = 127 * UI
    first = HOLD + channel.delay()
    last = first + (len(bits) // 127 - 1) * period
    result["pad_mean_first_mv"] = 1e3 * measure.mean_pad_voltage(t, pad, first, first + period)
    result["pad_mean_last_mv"] = 1e3 * measure.mean_pad_voltage(t, pad, last, last + period)
    return result

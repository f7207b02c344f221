import math

UNIT_INTERVAL = 625e-12
EDGE = 60e-12
AMPLITUDE = 0.4
HOLD = 1e-9
CLOCK_FREQUENCY = 800e6
SOURCE_RESISTANCE = 50.0


def prbs7(count=127, seed=0x7F):
    """PRBS7 bits (x^7 + x^6 + 1), oldest first."""
    if not isinstance(count, int) or count < 1:
        raise ValueError(f"count must be a positive integer, got {count!r}")
    if not isinstance(seed, int) or not 0 < seed < 0x80:
        raise ValueError(f"seed must be a nonzero 7-bit integer, got {seed!r}")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def _check_timing(ui, edge, hold):
    for name, value in (("ui", ui), ("edge", edge), ("hold", hold)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, got {value!r}")
    if ui <= 0:
        raise ValueError(f"ui must be > 0, got {ui}")
    if edge <= 0 or edge >= ui:
        raise ValueError(f"edge must be > 0 and < ui, got {edge}")
    if hold < 0:
        raise ValueError(f"hold must be >= 0, got {hold}")


def _legs(levels, start, ui, edge, amplitude, common):
    if not isinstance(amplitude, (int, float)) or not amplitude > 0 or not math.isfinite(amplitude):
        raise ValueError(f"amplitude must be > 0, got {amplitude!r}")
    swing = amplitude
    points = [(0.0, 0.0)]

    # leaving the mean level takes half an edge, so its mid-level crossing lines up with the others
    points.append((start + edge / 2, 0.0))
    points.append((start + edge, levels[0] * swing))
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge_start = start + index * ui
            points.append((edge_start, levels[index - 1] * swing))
            points.append((edge_start + edge, levels[index] * swing))
    end = start + len(levels) * ui
    if points[-1][0] < end:
        points.append((end, levels[-1] * swing))
    positive = [(time, common + value) for time, value in points]
    negative = [(time, common - value) for time, value in points]
    return positive, negative


def nrz_pwl(bits, ui=UNIT_INTERVAL, edge=EDGE, amplitude=AMPLITUDE, hold=HOLD, common=0.0):
    """Open-circuit PWL points (time, volts) of the positive and negative legs for an NRZ pattern.

    Each leg drives its pad through its own 50 ohm, so the pair launches a differential
    peak of `amplitude` into 100 ohm (0.4 gives 800 mVppd) and each leg's open-circuit
    voltage swings common +- amplitude, twice the launched leg swing. Both legs sit at
    `common` until `hold`. Bit k's edge starts at hold + k * ui and is linear over `edge`
    (0 to 100 %).
    """
    if isinstance(bits, (str, bytes)) or len(bits) == 0:
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    if any(bit not in (0, 1) or isinstance(bit, float) for bit in bits):
        raise ValueError("bits must hold only 0 and 1")
    _check_timing(ui, edge, hold)
    levels = [1 if bit else -1 for bit in bits]
    return _legs(levels, hold, ui, edge, amplitude, common)


def clock_pwl(frequency=CLOCK_FREQUENCY, phase=0.0, edge=EDGE, amplitude=AMPLITUDE, hold=HOLD, stop=None, common=0.0):
    """Open-circuit PWL points of a differential clock, with the same levels and hold as nrz_pwl.

    The first rising edge starts at hold + phase (seconds) and the clock runs to `stop`.
    """
    if not isinstance(frequency, (int, float)) or not frequency > 0 or not math.isfinite(frequency):
        raise ValueError(f"frequency must be > 0, got {frequency!r}")
    half = 0.5 / frequency
    _check_timing(half, edge, hold)
    if not isinstance(phase, (int, float)) or not math.isfinite(phase) or phase < 0:
        raise ValueError(f"phase must be >= 0, got {phase!r}")
    start = hold + phase
    if stop is None or not math.isfinite(stop) or stop <= start:
        raise ValueError(f"stop must be after hold + phase, got {stop!r}")
    count = math.ceil((stop - start) / half)
    levels = [1 if index % 2 == 0 else -1 for index in range(count)]
    return _legs(levels, start, half, edge, amplitude, common)


def pwl_text(points, per_line=4):
    """Inline ngspice source text pwl(t v ...) with '+' continuation lines."""
    if len(points) < 2:
        raise ValueError("a pwl needs at least two points")
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])) or times[0] < 0:
        raise ValueError("pwl times must start at >= 0 and increase")
    pairs = [f"{time:.6g} {value:.6g}" for time, value in points]
    rows = [" ".join(pairs[index : index + per_line]) for index in range(0, len(pairs), per_line)]
    return "pwl(\n+ " + "\n+ ".join(rows) + ")"


def driver_cards(name, outp, outn, legs, ground="0"):
    """Deck cards for a differential driver, a pwl source and 50 ohm per leg."""
    positive, negative = legs
    return "\n".join(
        [
            f"v{name}_p {name}_sp {ground} {pwl_text(positive)}",
            f"r{name}_p {name}_sp {outp} {SOURCE_RESISTANCE:g}",
            f"v{name}_n {name}_sn {ground} {pwl_text(negative)}",
            f"r{name}_n {name}_sn {outn} {SOURCE_RESISTANCE:g}",
        ]
    )

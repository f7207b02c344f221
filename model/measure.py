import numpy as np

PRBS7_PERIOD = 127

# data[n] columns in time order within one word clock, oldest first
SERIAL_ORDER = (4, 0, 5, 1, 6, 2, 7, 3)


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Return (time, {name: values}) from an ngspice wrdata file.

    The file must be written with wr_singlescale and wr_vecnames set.
    Names match the header without regard to case, as in ngspice.
    """
    if isinstance(names, str):
        names = [names]
    with open(path) as handle:
        lines = handle.read().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path}: no header line (set wr_vecnames)")
    folded = [name.lower() for name in header]
    if folded.count("time") > 1:
        raise MeasureError(f"{path}: more than one time column (set wr_singlescale)")
    if len(set(folded)) != len(folded):
        raise MeasureError(f"{path}: repeated vector name in header")

    columns = {}
    for name in names:
        if name.lower() not in folded:
            raise MeasureError(f"{path}: no vector {name!r} in header {header[1:]}")
        columns[name] = folded.index(name.lower())

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    time = data[:, 0]
    # ngspice can repeat a time point at a breakpoint, so only a step back is refused
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return time, {name: data[:, index] for name, index in columns.items()}


def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value arrays differ in shape")
    if len(t) < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time goes backwards")
    return t, v


def edges(t, v, threshold, rising=True):
    """Return the times at which v crosses threshold, linearly interpolated."""
    t, v = _check_trace(t, v)
    before, after = v[:-1], v[1:]
    if rising:
        index = np.nonzero((before < threshold) & (after >= threshold))[0]
    else:
        index = np.nonzero((before > threshold) & (after <= threshold))[0]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample_word_clock(t, ck200, data_vectors, threshold):
    """Return an (n, 8) array of bits, one row per rising ck200 edge.

    data_vectors holds the data[0] to data[7] waveforms in that order, and
    every row keeps that column order.
    """
    t, ck200 = _check_trace(t, ck200)
    if len(data_vectors) != 8:
        raise MeasureError(f"expected 8 data vectors, got {len(data_vectors)}")
    data = [_check_trace(t, vector)[1] for vector in data_vectors]

    capture = edges(t, ck200, threshold, rising=True)
    if len(capture) < 2:
        raise MeasureError(f"{len(capture)} rising ck200 edges, need at least 2")
    # a runt or a glitch on the word clock would shift every later word
    period = np.diff(capture)
    nominal = np.median(period)
    if np.any(np.abs(period - nominal) > 0.2 * nominal):
        raise MeasureError("ck200 edge spacing varies by more than 20 percent")

    levels = np.column_stack([np.interp(capture, t, vector) for vector in data])
    return (levels > threshold).astype(np.uint8)


def serialize(words):
    """Return the bits of every word in time order as one stream."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != 8:
        raise MeasureError(f"words must have shape (n, 8), got {words.shape}")
    if not np.all((words == 0) | (words == 1)):
        raise MeasureError("words hold values other than 0 and 1")
    return words[:, list(SERIAL_ORDER)].reshape(-1).astype(np.uint8)


def _as_bits(bits, label):
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise MeasureError(f"{label} must be one stream")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError(f"{label} holds values other than 0 and 1")
    return bits.astype(np.uint8)


def compare_prbs(received_bits, sent_bits, skip=0):
    """Return (errors, bits_compared, shift) of a received PRBS7 stream.

    received[i] is compared with sent[(i + shift) % 127] for every i from
    skip on, and the shift with the fewest errors is taken. Inverted
    polarity is not searched.
    """
    received = _as_bits(received_bits, "received stream")
    sent = _as_bits(sent_bits, "sent stream")
    if len(sent) < PRBS7_PERIOD:
        raise MeasureError(f"sent stream has {len(sent)} bits, less than one period")
    period = sent[:PRBS7_PERIOD]
    tail = sent[PRBS7_PERIOD:]
    if np.any(tail != np.resize(period, len(tail))):
        raise MeasureError("sent stream does not repeat every 127 bits")
    if skip < 0:
        raise MeasureError("skip must not be negative")

    # a full period plus the register length, so that every wrong shift
    # disagrees in about half of the compared bits
    compared = received[skip:]
    needed = PRBS7_PERIOD + 7
    if len(compared) < needed:
        raise MeasureError(
            f"{len(compared)} bits after skipping {skip}, need at least {needed}")

    position = np.arange(skip, len(received))
    counts = [int(np.count_nonzero(compared != period[(position + shift) % PRBS7_PERIOD]))
              for shift in range(PRBS7_PERIOD)]
    shift = int(np.argmin(counts))
    return counts[shift], len(compared), shift


def eye(t, vdiff, clock_edges, sent_levels, ui=625e-12, span=2.0, offset=0.0,
        points_per_ui=200):
    """Return (height, width, fold_time, fold_traces) of the eye on vdiff.

    Each trace is vdiff around one sampling instant (clock edge plus offset),
    over span UI centred on it, and sent_levels gives +1 or -1 for every edge.
    Height in volts is the least 1 minus the greatest 0 at the instant, and is
    negative when the eye is closed. Width in UI is the interval around the
    instant in which every 1 stays above zero and every 0 below zero.
    fold_time is relative to the instant, in seconds.
    """
    t, vdiff = _check_trace(t, vdiff)
    instants = np.asarray(clock_edges, dtype=float) + offset
    levels = np.asarray(sent_levels)
    if instants.ndim != 1 or levels.shape != instants.shape:
        raise MeasureError("clock_edges and sent_levels differ in length")
    if not np.all((levels == 1) | (levels == -1)):
        raise MeasureError("sent_levels must be +1 or -1")
    ones = levels == 1
    if not ones.any() or ones.all():
        raise MeasureError("eye needs both 1 and 0 samples")

    half = 0.5 * span * ui
    if instants.min() - half < t[0] or instants.max() + half > t[-1]:
        raise MeasureError("eye span runs outside the simulated time")

    steps = int(round(0.5 * span * points_per_ui))
    fold_time = np.linspace(-half, half, 2 * steps + 1)
    fold_traces = np.array([np.interp(instant + fold_time, t, vdiff) for instant in instants])

    at_instant = np.interp(instants, t, vdiff)
    height = float(at_instant[ones].min() - at_instant[~ones].max())

    # worst-trace margin from zero, positive where open
    margin = np.minimum(fold_traces[ones].min(axis=0), -fold_traces[~ones].max(axis=0))
    margin[steps] = min(at_instant[ones].min(), -at_instant[~ones].max())
    if margin[steps] <= 0:
        return height, 0.0, fold_time, fold_traces

    right = _open_edge(fold_time[steps:], margin[steps:])
    left = _open_edge(-fold_time[steps::-1], margin[steps::-1])
    if right is None or left is None:
        raise MeasureError("eye is open across the whole span; widen span")
    return height, float((left + right) / ui), fold_time, fold_traces


def _open_edge(distance, margin):
    closed = np.nonzero(margin <= 0)[0]
    if len(closed) == 0:
        return None
    index = closed[0]
    fraction = margin[index - 1] / (margin[index - 1] - margin[index])
    return distance[index - 1] + fraction * (distance[index] - distance[index - 1])


def _window(t, v, t_start, t_stop):
    t, v = _check_trace(t, v)
    if not t_start < t_stop:
        raise MeasureError("window start must precede its stop")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(
            f"window {t_start:.4g} to {t_stop:.4g} s runs outside {t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    return times, np.interp(times, t, v)


def _mean(t, v, t_start, t_stop):
    times, values = _window(t, v, t_start, t_stop)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t_stop - t_start))


def energy_pj_per_bit(t, i_supply, vdd, t_start, t_stop, bit_rate=1.6e9):
    """Return mean supply power over the window divided by bit_rate, in pJ/bit.

    i_supply is positive for current flowing from the supply into the
    circuit. ngspice reports the current of a voltage source the other way
    round, so pass -i(vdd) for a source that feeds the lane.
    vdd is a constant or a waveform on the same time points.
    """
    t = np.asarray(t, dtype=float)
    power = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape) * np.asarray(i_supply, dtype=float)
    energy = _mean(t, power, t_start, t_stop) / bit_rate * 1e12
    if energy <= 0:
        raise MeasureError(f"supply energy {energy:.4g} pJ/bit is not positive; check the current sign")
    return energy


def mean_pad_voltage(t, vdiff, t_start, t_stop):
    """Return the time average of vdiff over the window, in volts."""
    return _mean(t, vdiff, t_start, t_stop)

"""Waveform measurements"""

import math
from pathlib import Path

import numpy as np


def _samples(name, values, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _increasing(name, values):
    if np.any(np.diff(values) <= 0):
        index = int(np.argmax(np.diff(values) <= 0)) + 1
        raise ValueError(f"{name} is not strictly increasing at index {index}")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _edges(edges, minimum):
    array = _samples("edges", edges, minimum)
    _increasing("edges", array)
    return array


def _trapezoid(time, values):
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1])) / 2)


def _window(time, values, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, values)


def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames

    Lines that start with # are skipped. Any damage to the file raises
    ValueError rather than returning part of it.
    """
    path = Path(path)
    text = path.read_text()

    # check for a cut-off write
    if not text.strip():
        raise ValueError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line has no newline, so the file may be truncated")

    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ValueError(f"{path}: no header or data")
    names = lines[0].split()

    # check the header
    if all(_is_number(name) for name in names):
        raise ValueError(f"{path}: no header of vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header {names} (set wr_singlescale)")
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no data")

    # parse the rows
    rows = [line.split() for line in lines[1:]]
    for number, fields in enumerate(rows, start=1):
        if len(fields) != len(names):
            raise ValueError(f"{path}: data row {number} has {len(fields)} fields, header has {len(names)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric field in the data ({error})") from None

    # check values and scale
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value in the data")
    _increasing(f"{path}: {names[0]}", data[:, 0])

    return {name: data[:, column] for column, name in enumerate(names)}


def read_raw(path):
    """Real vectors of an ngspice ASCII raw file (set filetype=ascii), first of each name

    A vector name can appear twice in a noise plot (two noise sources of one
    device that share a label), so a repeated name keeps its first vector.
    Any damage to the file raises ValueError.
    """
    path = Path(path)
    text = path.read_text()
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line has no newline, so the file may be truncated")
    lines = text.splitlines()

    # read the header
    header = {}
    position = 0
    while position < len(lines) and lines[position].strip() not in ("Variables:", "Values:"):
        key, _, value = lines[position].partition(":")
        header[key.strip()] = value.strip()
        position += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count in the header") from None
    if header.get("Flags", "").split() != ["real"]:
        raise ValueError(f"{path}: flags {header.get('Flags')!r}, only real data is read")
    if position >= len(lines) or lines[position].strip() != "Variables:":
        raise ValueError(f"{path}: no list of variables")

    # read the names
    names = []
    for line in lines[position + 1:position + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise ValueError(f"{path}: bad variable line {line!r}")
        names.append(fields[1])
    position += 1 + count
    if len(names) != count or position >= len(lines) or lines[position].strip() != "Values:":
        raise ValueError(f"{path}: {len(names)} of {count} variables, then no values")

    # read the values, one point after another
    fields = " ".join(lines[position + 1:]).split()
    if len(fields) != points * (count + 1):
        raise ValueError(f"{path}: {len(fields)} fields for {points} points of {count} variables")
    try:
        table = np.array(fields, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: non-numeric value") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path}: points are not numbered in order")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite value")
    vectors = {}
    for column, name in enumerate(names, start=1):
        vectors.setdefault(name, table[:, column])
    return vectors


def edge_times(time, voltage, level, edge="rising"):
    """Linearly interpolated times at which voltage crosses level"""
    time = _samples("time", time, 2)
    voltage = _samples("voltage", voltage, 2)
    if time.shape != voltage.shape:
        raise ValueError(f"time has {time.size} samples, voltage has {voltage.size}")
    _increasing("time", time)
    if not math.isfinite(level):
        raise ValueError("level must be finite")

    # find the intervals that cross
    below = voltage < level
    if edge == "rising":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    elif edge == "falling":
        index = np.flatnonzero(~below[:-1] & below[1:])
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', got {edge!r}")

    # interpolate within each one
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(edges):
    return np.diff(_edges(edges, 2))


def frequency(edges):
    """Mean frequency from the first to the last edge"""
    edges = _edges(edges, 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(reference_edges, feedback_edges):
    """Feedback edge time minus reference edge time, positive when feedback is late

    Every reference edge must find a feedback edge within half the mean
    reference period, and no feedback edge is used twice. Feedback edges
    that pair with no reference edge are ignored.
    """
    reference = _edges(reference_edges, 2)
    feedback = _edges(feedback_edges, 1)
    half_period = (reference[-1] - reference[0]) / (reference.size - 1) / 2

    used = np.zeros(feedback.size, dtype=bool)
    errors = np.empty(reference.size)
    for index, edge in enumerate(reference):
        distance = np.where(used, np.inf, np.abs(feedback - edge))
        nearest = int(np.argmin(distance))
        if not distance[nearest] < half_period:
            raise ValueError(
                f"reference edge {index} at {edge:.6e} s has no feedback edge within {half_period:.3e} s"
            )
        used[nearest] = True
        errors[index] = feedback[nearest] - edge
    return errors


def duty_percent(time, voltage, level):
    """Mean high time over whole periods, rising edge to rising edge, in percent"""
    rising = edge_times(time, voltage, level, "rising")
    falling = edge_times(time, voltage, level, "falling")
    if rising.size < 2:
        raise ValueError(f"duty needs two rising edges, found {rising.size}")

    # pair each period with its falling edge
    inside = (falling > rising[0]) & (falling < rising[-1])
    falls = falling[inside]
    if falls.size != rising.size - 1:
        raise ValueError(f"{rising.size - 1} whole periods but {falls.size} falling edges")

    high = falls - rising[:-1]
    return 100 * np.sum(high) / (rising[-1] - rising[0])


def cycle_duty_percent(time, voltage, level):
    """Start and duty in percent of every whole cycle, rising edge to rising edge"""
    rising = edge_times(time, voltage, level, "rising")
    falling = edge_times(time, voltage, level, "falling")
    if rising.size < 2:
        raise ValueError(f"cycle duty needs two rising edges, found {rising.size}")
    duties = np.empty(rising.size - 1)
    for index, (start, end) in enumerate(zip(rising[:-1], rising[1:])):
        inside = falling[(falling > start) & (falling < end)]
        if inside.size != 1:
            raise ValueError(f"cycle at {start:.6g} s has {inside.size} falling edges")
        duties[index] = 100 * (inside[0] - start) / (end - start)
    return rising[:-1], duties


def settle_time(starts, values, final, band):
    """Start of the first sample after which every value stays within band of final"""
    starts = _samples("starts", starts, 1)
    values = _samples("values", values, 1)
    if starts.shape != values.shape:
        raise ValueError(f"{starts.size} starts but {values.size} values")
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return float(starts[0])
    if outside[-1] == values.size - 1:
        raise ValueError("the last value is still outside the band")
    return float(starts[outside[-1] + 1])


def window_average(time, values, start):
    """Time average of values from start to the end of the record"""
    time = _samples("time", time, 2)
    values = _samples("values", values, 2)
    if time.shape != values.shape:
        raise ValueError(f"time has {time.size} samples, values has {values.size}")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start} lies outside the record")
    grid, level = _window(time, values, start, time[-1])
    return _trapezoid(grid, level) / (time[-1] - start)


def rise_fall_times(time, voltage, low, high, lower=0.2, upper=0.8):
    """Mean rise and fall times between the lower and upper fractions of the swing"""
    if not high > low:
        raise ValueError(f"high ({high}) must be above low ({low})")
    if not 0 <= lower < upper <= 1:
        raise ValueError(f"need 0 <= lower < upper <= 1, got {lower} and {upper}")
    level_lower = low + lower * (high - low)
    level_upper = low + upper * (high - low)

    def transitions(starts, ends):
        # Take the last start crossing before each end crossing, so ringing
        # that crosses a level twice counts once and partial edges drop out.
        durations = []
        previous = -np.inf
        for end in ends:
            index = np.searchsorted(starts, end) - 1
            if index >= 0 and starts[index] > previous:
                durations.append(end - starts[index])
            previous = end
        return np.array(durations)

    rises = transitions(
        edge_times(time, voltage, level_lower, "rising"),
        edge_times(time, voltage, level_upper, "rising"),
    )
    falls = transitions(
        edge_times(time, voltage, level_upper, "falling"),
        edge_times(time, voltage, level_lower, "falling"),
    )
    if rises.size == 0 or falls.size == 0:
        raise ValueError(f"found {rises.size} whole rising and {falls.size} whole falling edges")
    return float(np.mean(rises)), float(np.mean(falls))


def ripple_amplitude(time, values, frequency_hz):
    """Amplitude of the component at frequency_hz over the last whole periods"""
    time = _samples("time", time, 2)
    values = _samples("values", values, 2)
    if time.shape != values.shape:
        raise ValueError(f"time has {time.size} samples, values has {values.size}")
    _increasing("time", time)
    if not frequency_hz > 0:
        raise ValueError("frequency must be positive")

    period = 1 / frequency_hz
    # allow for rounding when the record spans exactly whole periods
    count = int(np.floor((time[-1] - time[0]) * frequency_hz + 1e-9))
    if count < 2:
        raise ValueError(f"record holds {count} whole periods, at least 2 are needed")
    start = time[-1] - count * period

    # Remove the drift first, because a ramp of s V/s reads as a ripple of
    # s T / pi. Its slope is fitted to the mean of each period.
    centres = []
    means = []
    for index in range(count):
        begin = start + index * period
        grid, level = _window(time, values, begin, begin + period)
        centres.append(begin + period / 2)
        means.append(_trapezoid(grid, level) / period)
    slope = np.polyfit(centres, means, 1)[0]

    # project onto the fundamental
    grid, level = _window(time, values, start, time[-1])
    level = level - slope * (grid - start)
    phase = 2 * np.pi * frequency_hz * (grid - start)
    span = count * period
    cosine = 2 / span * _trapezoid(grid, level * np.cos(phase))
    sine = 2 / span * _trapezoid(grid, level * np.sin(phase))
    return math.hypot(cosine, sine)


def reference_spur_dbc(time, vctrl, reference_hz, kvco_hz_per_v):
    """Reference sideband of the oscillator from the control ripple, narrow-band FM"""
    if not kvco_hz_per_v > 0:
        raise ValueError("kvco_hz_per_v must be positive")
    beta = kvco_hz_per_v * ripple_amplitude(time, vctrl, reference_hz) / reference_hz
    return 20 * math.log10(beta / 2)


def period_jitter_rms(edges):
    """RMS deviation of each period from the mean period"""
    return float(np.std(np.diff(_edges(edges, 3))))


def tie_rms(edges):
    """RMS time-interval error against the best-fit line of edge time on edge count"""
    edges = _edges(edges, 3)
    edges = edges - edges[0]
    count = np.arange(edges.size)
    slope, offset = np.polyfit(count, edges, 1)
    return float(np.sqrt(np.mean((edges - (offset + slope * count)) ** 2)))


def worst(values, kind="max"):
    """Worst value and its index, or its key for a dict"""
    if kind not in ("max", "min"):
        raise ValueError(f"kind must be 'max' or 'min', got {kind!r}")
    if isinstance(values, dict):
        keys = list(values)
        numbers = [values[key] for key in keys]
    else:
        numbers = list(values)
        keys = list(range(len(numbers)))
    array = _samples("values", numbers, 1)
    index = int(np.argmax(array) if kind == "max" else np.argmin(array))
    return float(array[index]), keys[index]


def interval_average(time, values, start, stop):
    """Time average of values from start to stop, both inside the record"""
    time = _samples("time", time, 2)
    values = _samples("values", values, 2)
    if time.shape != values.shape:
        raise ValueError(f"time has {time.size} samples, values has {values.size}")
    _increasing("time", time)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"interval {start} to {stop} lies outside the record {time[0]} to {time[-1]}")
    grid, level = _window(time, values, start, stop)
    return _trapezoid(grid, level) / (stop - start)


def crossing_slopes(time, voltage, level, edge="rising", span=2e-12):
    """Slope of the voltage at each crossing of level, from the samples span either side"""
    if not span > 0:
        raise ValueError("span must be positive")
    crossings = edge_times(time, voltage, level, edge)
    crossings = crossings[(crossings - span > time[0]) & (crossings + span < time[-1])]
    if crossings.size == 0:
        raise ValueError(f"no whole {edge} crossing of {level}")
    after = np.interp(crossings + span, time, voltage)
    before = np.interp(crossings - span, time, voltage)
    return (after - before) / (2 * span)

import os

import numpy as np


class MeasureError(ValueError):
    """Input that cannot give a trustworthy figure."""


class Waveforms:
    """Time axis and named vectors of one transient run.

    Names are the ones ngspice writes (v(out), i(vdd)) and are looked up
    without regard to case, because ngspice lowercases them on output.
    """

    def __init__(self, time, vectors, source="", title=""):
        self.time = time
        self.vectors = dict(vectors)
        self.source = source
        self.title = title

    @property
    def names(self):
        return list(self.vectors)

    def _key(self, name):
        if name in self.vectors:
            return name
        for key in self.vectors:
            if key.lower() == name.lower():
                return key
        return None

    def __contains__(self, name):
        return self._key(name) is not None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            raise MeasureError(
                f"{self.source}: no vector {name!r}, present are {', '.join(self.vectors)}"
            )
        return self.vectors[key]


# shared input checks

def _series(t, v, what="signal"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError(f"{what}: time and values must be 1-D")
    if t.size != v.size:
        raise MeasureError(f"{what}: {t.size} time points but {v.size} values")
    if t.size < 2:
        raise MeasureError(f"{what}: fewer than 2 points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError(f"{what}: NaN or infinity in data")
    _increasing(t, what)
    return t, v


def _increasing(t, what):
    steps = np.diff(t)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(
            f"{what}: time is not increasing at index {index + 1} "
            f"({t[index]!r} then {t[index + 1]!r})"
        )


def _edges(edges, least, what="edges"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{what}: must be 1-D")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{what}: NaN or infinity in edge times")
    if edges.size < least:
        raise MeasureError(f"{what}: {edges.size} edges, at least {least} needed")
    _increasing(edges, what)
    return edges


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be positive, got {value!r}")
    return value


# ngspice raw files

def read_raw(path, plot=None):
    """Read a real transient plot from an ngspice raw file, binary or ASCII.

    A file written with appendwrite can hold several plots. By default the
    file must hold exactly one plot with a time scale; otherwise give the
    plot index, counted over every plot in the file.
    """
    path = os.fspath(path)
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob.strip():
        raise MeasureError(f"{path}: empty raw file")

    plots = _raw_plots(blob, path)
    if plot is None:
        transient = [p for p in plots if p["names"][0].lower() == "time"]
        if len(transient) != 1:
            raise MeasureError(
                f"{path}: {len(transient)} transient plots, give the plot index"
            )
        chosen = transient[0]
    else:
        if not -len(plots) <= plot < len(plots):
            raise MeasureError(f"{path}: no plot {plot}, the file holds {len(plots)}")
        chosen = plots[plot]

    names, data = chosen["names"], chosen["data"]
    if names[0].lower() != "time":
        raise MeasureError(
            f"{path}: plot {chosen['plotname']!r} has scale {names[0]!r}, not time"
        )
    return _waveforms(data[:, 0], dict(zip(names[1:], data[:, 1:].T)), path, chosen["title"])


def read_operating_point(path):
    """Node voltages and branch currents of a raw file holding one operating point, by name."""
    path = os.fspath(path)
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob.strip():
        raise MeasureError(f"{path}: empty raw file")
    plots = _raw_plots(blob, path)
    if len(plots) != 1 or plots[0]["data"].shape[0] != 1:
        raise MeasureError(f"{path}: {len(plots)} plots, one plot of one point expected")
    values = dict(zip(plots[0]["names"], plots[0]["data"][0]))
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasureError(f"{path}: NaN or infinity in the operating point")
    return values


def _raw_plots(blob, path):
    plots = []
    position = 0
    while True:
        while position < len(blob) and blob[position:position + 1].isspace():
            position += 1
        if position == len(blob):
            break
        if not blob.startswith(b"Title:", position):
            raise MeasureError(f"{path}: garbled raw file at byte {position}")
        plot, position = _raw_plot(blob, position, path)
        plots.append(plot)
    return plots


def _raw_line(blob, position, path):
    end = blob.find(b"\n", position)
    if end < 0:
        raise MeasureError(f"{path}: raw header ends early")
    return blob[position:end].decode("latin-1").rstrip("\r"), end + 1


def _raw_plot(blob, position, path):
    fields = {}
    names = []
    while True:
        line, position = _raw_line(blob, position, path)
        label = line.strip()
        if label in ("Binary:", "Values:"):
            break
        if label == "Variables:":
            count = _raw_count(fields, "no. variables", path)
            for _ in range(count):
                line, position = _raw_line(blob, position, path)
                parts = line.split()
                if len(parts) < 3:
                    raise MeasureError(f"{path}: garbled variable line {line!r}")
                names.append(parts[1])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path}: garbled raw header line {line!r}")
        fields[key.strip().lower()] = value.strip()

    variables = _raw_count(fields, "no. variables", path)
    points = _raw_count(fields, "no. points", path)
    if len(names) != variables or variables < 1:
        raise MeasureError(f"{path}: header lists {len(names)} of {variables} variables")
    flags = fields.get("flags", "").lower().split()
    if "complex" in flags or "real" not in flags:
        raise MeasureError(f"{path}: flags {fields.get('flags')!r}, only real data is read")

    if label == "Binary:":
        size = points * variables * 8
        chunk = blob[position:position + size]
        if len(chunk) < size:
            raise MeasureError(
                f"{path}: truncated, {len(chunk)} of {size} data bytes present"
            )
        data = np.frombuffer(chunk, dtype="<f8").reshape(points, variables).copy()
        position += size
    else:
        end = blob.find(b"\nTitle:", position)
        end = len(blob) if end < 0 else end + 1
        data = _raw_values(blob[position:end], points, variables, path)
        position = end

    plot = {
        "title": fields.get("title", ""),
        "plotname": fields.get("plotname", ""),
        "names": names,
        "data": data,
    }
    return plot, position


def _raw_count(fields, key, path):
    if key not in fields:
        raise MeasureError(f"{path}: raw header has no {key!r} line")
    try:
        count = int(fields[key])
    except ValueError:
        raise MeasureError(f"{path}: bad {key!r} value {fields[key]!r}") from None
    if count < 0:
        raise MeasureError(f"{path}: bad {key!r} value {count}")
    return count


def _raw_values(text, points, variables, path):
    tokens = text.split()
    if len(tokens) != points * (variables + 1):
        raise MeasureError(
            f"{path}: truncated or garbled values, {len(tokens)} numbers "
            f"for {points} points of {variables} variables"
        )
    try:
        table = np.array([float(token) for token in tokens]).reshape(points, variables + 1)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled value ({error})") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: point indices out of sequence")
    return table[:, 1:]


# ngspice wrdata text files

def read_wrdata(path, names=None):
    """Read a wrdata text file.

    Both layouts are read: a time column in front of every vector (the
    default) and a single time column (wr_singlescale). Names come from the
    header line that wr_vecnames adds; without it they must be given, in the
    order of the wrdata command.
    """
    path = os.fspath(path)
    with open(path, "r", encoding="latin-1") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty wrdata file")

    header = None
    try:
        float(lines[0][0])
    except ValueError:
        header = lines.pop(0)
    if not lines:
        raise MeasureError(f"{path}: no data rows")

    columns = len(header) if header else len(lines[0])
    for number, row in enumerate(lines):
        if len(row) != columns:
            raise MeasureError(
                f"{path}: data row {number + 1} has {len(row)} columns, expected {columns}"
            )
    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled number ({error})") from None

    # layout
    if header:
        scale = header[0]
        paired = columns % 2 == 0 and all(
            header[i].lower() == scale.lower() for i in range(0, columns, 2)
        )
        found = header[1::2] if paired else header[1:]
        if names is not None and [n.lower() for n in names] != [n.lower() for n in found]:
            raise MeasureError(f"{path}: header names {found} differ from {list(names)}")
        names = found
    else:
        if names is None:
            raise MeasureError(f"{path}: no header line, the vector names must be given")
        names = list(names)
        if columns == 2 * len(names):
            paired = True
        elif columns == len(names) + 1:
            paired = False
        else:
            raise MeasureError(f"{path}: {columns} columns do not fit {len(names)} names")

    if paired:
        time = table[:, 0]
        for index in range(2, columns, 2):
            if not np.array_equal(table[:, index], time):
                raise MeasureError(f"{path}: time columns differ ({names[index // 2]})")
        values = table[:, 1::2]
    else:
        time = table[:, 0]
        values = table[:, 1:]
    return _waveforms(time, dict(zip(names, values.T)), path)


def _waveforms(time, vectors, path, title=""):
    if time.size < 2:
        raise MeasureError(f"{path}: {time.size} time points")
    if not np.all(np.isfinite(time)):
        raise MeasureError(f"{path}: NaN or infinity in time")
    _increasing(time, path)
    for name, values in vectors.items():
        if values.size != time.size:
            raise MeasureError(f"{path}: {name} has {values.size} points, time has {time.size}")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: NaN or infinity in {name}")
    return Waveforms(time, vectors, path, title)


# edges

def crossings(t, v, level, edge="rise", hysteresis=0.0):
    """Times where v crosses level, linearly interpolated.

    With a hysteresis band (full width, centred on level) a rising edge is
    counted once the signal has been below level - hysteresis/2 and then
    reaches level + hysteresis/2. Its time is the last crossing of level
    before the upper threshold, so ringing inside the band gives one edge.
    Falling edges mirror this.
    """
    t, v = _series(t, v)
    level = float(level)
    hysteresis = float(hysteresis)
    if not np.isfinite(level):
        raise MeasureError(f"level must be finite, got {level!r}")
    if not hysteresis >= 0:
        raise MeasureError(f"hysteresis must be zero or positive, got {hysteresis!r}")
    if edge == "fall":
        v, level = -v, -level
    elif edge != "rise":
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")

    # arm below the band, fire at its top
    low = level - hysteresis / 2
    high = level + hysteresis / 2
    state = np.zeros(v.size, dtype=np.int8)
    state[v < low] = -1
    state[v >= high] = 1
    marked = np.flatnonzero(state)
    steps = state[marked]
    turns = np.flatnonzero((steps[:-1] == -1) & (steps[1:] == 1))
    fired = marked[turns + 1]

    upward = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    segment = upward[np.searchsorted(upward, fired, side="left") - 1]
    fraction = (level - v[segment]) / (v[segment + 1] - v[segment])
    return t[segment] + fraction * (t[segment + 1] - t[segment])


def periods(edges):
    edges = _edges(edges, 2)
    return np.diff(edges)


def frequency(edges, start=None, stop=None):
    """Mean frequency of the whole cycles between the edges in [start, stop]."""
    edges = _edges(edges, 0)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} edges in the window, at least 2 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def moving_frequency(edges, cycles):
    """Frequency averaged over every run of `cycles` whole cycles.

    Returns (times, frequencies). Each value is stamped with the last edge
    of its run, as a counter would report it.
    """
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, got {cycles!r}")
    cycles = int(cycles)
    edges = _edges(edges, cycles + 1)
    return edges[cycles:], cycles / (edges[cycles:] - edges[:-cycles])


# jitter and phase

def tie(edges, period, phase=None):
    """Time-interval error of consecutive edges against an ideal clock.

    The ideal clock has edges at phase + k * period. Without a phase it is
    fitted so that the mean error is zero. With a phase, the first edge is
    paired with the nearest ideal edge and the rest follow by count, so a
    missed edge shows up as a jump of one period.
    """
    edges = _edges(edges, 2)
    period = _positive(period, "period")
    count = np.arange(edges.size)
    if phase is None:
        origin = np.mean(edges - count * period)
    else:
        phase = float(phase)
        origin = phase + np.round((edges[0] - phase) / period) * period
    return edges - (origin + count * period)


def tie_peak_to_peak(edges, period, phase=None):
    return float(np.ptp(tie(edges, period, phase)))


def phase_error(reference, feedback, max_distance=None):
    """Feedback edge time minus reference edge time, for each reference edge.

    Each reference edge is paired with the nearest feedback edge, so the
    error is negative when feedback leads. A pair further apart than
    max_distance (by default half the median reference period), or a
    feedback edge claimed by two reference edges, raises.
    """
    reference = _edges(reference, 1, "reference")
    feedback = _edges(feedback, 1, "feedback")
    if max_distance is None:
        if reference.size < 2:
            raise MeasureError("one reference edge, give max_distance")
        max_distance = 0.5 * np.median(np.diff(reference))
    max_distance = _positive(max_distance, "max_distance")

    after = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    before = np.clip(after - 1, 0, feedback.size - 1)
    nearest = np.where(
        np.abs(feedback[before] - reference) <= np.abs(feedback[after] - reference),
        before,
        after,
    )
    error = feedback[nearest] - reference

    far = np.flatnonzero(np.abs(error) > max_distance)
    if far.size:
        raise MeasureError(
            f"{far.size} reference edges have no feedback edge within {max_distance:g} s, "
            f"the first at t = {reference[far[0]]:g} s"
        )
    shared = np.flatnonzero(np.diff(nearest) == 0)
    if shared.size:
        raise MeasureError(
            f"feedback edge at t = {feedback[nearest[shared[0]]]:g} s pairs with two "
            f"reference edges, feedback edges are missing"
        )
    return error


# supply power

def average_power(t, voltage, current, start=None, stop=None):
    """Mean power delivered by a supply source over [start, stop].

    `current` is the branch current ngspice reports for the source, i(vdd),
    which flows into its + terminal. A supply that delivers power therefore
    reports a negative current, and the function returns the delivered
    power as a positive number.
    """
    t, voltage = _series(t, voltage, "voltage")
    _, current = _series(t, current, "current")
    start = t[0] if start is None else float(start)
    stop = t[-1] if stop is None else float(stop)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(
            f"window {start:g} s to {stop:g} s is empty or outside the record "
            f"({t[0]:g} s to {t[-1]:g} s)"
        )

    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))

    def clip(values):
        ends = np.interp([start, stop], t, values)
        return np.concatenate(([ends[0]], values[inner], [ends[1]]))

    power = -clip(voltage) * clip(current)
    energy = 0.5 * np.sum((power[1:] + power[:-1]) * np.diff(times))
    return energy / (stop - start)


# settling

def settle_time(t, values, target, tolerance):
    """First time after which |values - target| <= tolerance to the end.

    The entry into the band is interpolated between the last sample outside
    and the next one. Returns None when the last sample is outside.
    """
    t, values = _series(t, values)
    target = float(target)
    tolerance = float(tolerance)
    if not tolerance >= 0:
        raise MeasureError(f"tolerance must be zero or positive, got {tolerance!r}")

    inside = np.abs(values - target) <= tolerance
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return float(t[0])

    last = int(outside[-1])
    bound = target + tolerance if values[last] > target else target - tolerance
    fraction = (bound - values[last]) / (values[last + 1] - values[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]))



def limit_cycle(errors, degree=1):
    """Peak-to-peak of a settled loop's phase error, one value a reference cycle, less its mean trajectory (a
    least-squares polynomial of the given degree over the window). The window must start after any injected
    step has settled."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 4 * (degree + 1):
        raise MeasureError(f"{errors.size} phase errors, at least {4 * (degree + 1)} needed")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("NaN or infinity in phase errors")
    cycles = np.arange(errors.size) - (errors.size - 1) / 2
    return float(np.ptp(errors - np.polyval(np.polyfit(cycles, errors, degree), cycles)))


def within_cycle_jitter(output, feedback, n, start, stop):
    """Peak-to-peak error of the output edges against their places between the feedback edges around them.

    Between two feedback edges the n output edges of an ideal loop are evenly spaced, so the place of the j-th
    edge after feedback edge k is f_k + j (f_k+1 - f_k) / n + d, with d the mean delay between the two. This removes the loop's
    phase trajectory at the reference rate, its step response and limit cycle included, and leaves what moves
    edges within a reference cycle: code switching, supply and kickback.
    """
    output = _edges(output, 2, "output")
    feedback = _edges(feedback, 2, "feedback")
    if int(n) != n or n < 1:
        raise MeasureError(f"n must be a positive whole number, got {n!r}")
    cycles = [(a, b) for a, b in zip(feedback[:-1], feedback[1:]) if a >= start and b <= stop]
    if len(cycles) < 2:
        raise MeasureError(f"{len(cycles)} whole feedback cycles between {start:g} s and {stop:g} s")
    errors = []
    for a, b in cycles:
        inside = output[(output >= a) & (output < b)]
        if inside.size != n:
            raise MeasureError(f"{inside.size} output edges in the feedback cycle at {a:g} s, {n} expected")
        errors.append(inside - a - np.arange(n) * (b - a) / n)
    return float(np.ptp(np.concatenate(errors)))

"""Edge times and line delays from sampled waveforms."""
import numpy as np


class WaveformError(ValueError):
    pass


def check_wave(t, v, name="waveform"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError(f"{name}: time and value differ in shape")
    if t.size < 2:
        raise WaveformError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError(f"{name}: not a number in the data")
    if np.any(np.diff(t) < 0):
        raise WaveformError(f"{name}: time runs backwards")
    return t, v


def crossings(t, v, level, direction):
    """Times at which v crosses level, rising for direction +1 and falling for -1."""
    t, v = check_wave(t, v)
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = v > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_delays(t, start, end, level, direction):
    """Delay of each edge from node start to node end, paired by edge count.

    Every cell of the line inverts exactly once per edge, so the k-th crossing of the end
    node belongs to the k-th crossing of the start node of the same direction."""
    first = crossings(t, start, level, direction)
    last = crossings(t, end, level, direction)
    if last.size > first.size:
        raise WaveformError("the end node has more edges than the start node")
    delays = last - first[:last.size]
    if np.any(delays <= 0):
        raise WaveformError("an end edge comes before its start edge")
    return first[:last.size], delays


def calibrated_total(t, start, end, level, after, edges=8):
    """Mean start-to-end delay over the last `edges` edges of each direction after time `after`.

    Returns the mean and the means of the rising and falling edges alone."""
    means = {}
    for direction, name in ((1, "rise"), (-1, "fall")):
        begin, delays = edge_delays(t, start, end, level, direction)
        keep = delays[begin >= after]
        if keep.size < edges:
            raise WaveformError(f"only {keep.size} {name} edges after {after:g} s, {edges} needed")
        means[name] = float(np.mean(keep[-edges:]))
    return 0.5 * (means["rise"] + means["fall"]), means["rise"], means["fall"]


def read_table(path, columns):
    """Reads an ngspice wrdata file with one time column and the named vectors after it."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise WaveformError(f"{path}: empty file")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise WaveformError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
            try:
                rows.append([float(x) for x in fields])
            except ValueError as error:
                raise WaveformError(f"{path}:{number}: {error}") from None
    if not rows:
        raise WaveformError(f"{path}: no data")
    data = np.array(rows)
    names = [name.lower() for name in header]
    out = {"time": data[:, names.index("time")] if "time" in names else data[:, 0]}
    for column in columns:
        key = column.lower()
        if key not in names:
            raise WaveformError(f"{path}: no column {column}")
        out[column] = data[:, names.index(key)]
    return out

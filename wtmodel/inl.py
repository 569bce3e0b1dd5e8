"""Integral nonlinearity of a line's taps, end-point fit."""
import numpy as np

from wtmodel.edges import WaveformError


def tap_inl(times):
    """INL of each tap in units of the mean stage, from tap arrival times tap0 to tapN.

    The end-point fit draws a straight line from tap0 to tapN, so both ends read zero."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 3:
        raise WaveformError("INL needs tap0, tapN and at least one tap between")
    if not np.all(np.isfinite(times)):
        raise WaveformError("a tap time is not a number")
    steps = np.diff(times)
    if np.any(steps <= 0):
        raise WaveformError("tap times are not in order")
    count = times.size - 1
    lsb = (times[-1] - times[0]) / count
    ideal = times[0] + lsb * np.arange(count + 1)
    return (times - ideal) / lsb


def worst_tap_inl(rows):
    """The largest INL magnitude of each row of tap arrival times (rows by taps), end-point fit.

    The same fit as tap_inl, taken over every row at once for the model's Monte Carlo."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] < 3:
        raise WaveformError("INL needs rows of tap0, tapN and at least one tap between")
    if not np.all(np.isfinite(rows)):
        raise WaveformError("a tap time is not a number")
    if np.any(np.diff(rows, axis=1) <= 0):
        raise WaveformError("tap times are not in order")
    count = rows.shape[1] - 1
    lsb = (rows[:, -1:] - rows[:, :1]) / count
    ideal = rows[:, :1] + lsb * np.arange(count + 1)
    return np.max(np.abs((rows - ideal) / lsb), axis=1)


def worst_inl(times):
    """The largest INL magnitude over the taps, in taps, and the tap where it falls."""
    inl = tap_inl(times)
    index = int(np.argmax(np.abs(inl)))
    return float(abs(inl[index])), index


def worst_of_edges(edges):
    """The worst INL over several edges, each a list of tap times; returns (value, edge, tap)."""
    if len(edges) == 0:
        raise WaveformError("no edges")
    results = [worst_inl(times) for times in edges]
    edge = int(np.argmax([value for value, _ in results]))
    return results[edge][0], edge, results[edge][1]

#!/usr/bin/env python3
"""Figures of the comparison bench, from the tap waveforms that benches/compare.sp writes."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from wtmodel.edges import WaveformError, crossings, read_table  # noqa: E402

TAPS = 17
LINES = {"osi": "tap", "csi": "ctap"}
MIDDLE = 8
STOP = 12.8e-9


def edge_times(t, taps, level):
    """Crossing times of the two edges at every tap, one row for each edge.

    Row 0 is the edge that the reference's rising edge launches, which falls at tap0 and so rises
    at every odd tap. Row 1 is the following edge of the other direction. Each tap must cross
    exactly once each way."""
    times = np.empty((2, len(taps)))
    for k, wave in enumerate(taps):
        first_direction = 1 if k % 2 else -1
        for row, direction in ((0, first_direction), (1, -first_direction)):
            found = crossings(t, wave, level, direction)
            if found.size != 1:
                raise WaveformError(f"tap{k}: {found.size} crossings of direction {direction:+d}")
            times[row, k] = found[0]
    if np.any(np.diff(times, axis=1) <= 0):
        raise WaveformError("a tap crosses before the tap ahead of it")
    if np.any(times[1] <= times[0]):
        raise WaveformError("the second edge reaches a tap before the first")
    return times


def stage_delays(times):
    """Delays of cells c1 to c16 split by output direction, each in the order of the cells.

    Cell k drives tap k, so it rises on the first edge at odd k and on the second at even k."""
    steps = np.diff(times, axis=1)
    odd = np.arange(1, steps.shape[1] + 1) % 2 == 1
    rise = np.where(odd, steps[0], steps[1])
    fall = np.where(odd, steps[1], steps[0])
    return rise, fall


def worst_inl(tap_times):
    """Worst tap INL of one edge, in taps, against the straight line through tap0 and the last tap."""
    tap_times = np.asarray(tap_times, dtype=float)
    steps = tap_times.size - 1
    lsb = (tap_times[-1] - tap_times[0]) / steps
    if not lsb > 0:
        raise WaveformError("the last tap does not trail tap0")
    inl = (tap_times - tap_times[0]) / lsb - np.arange(steps + 1)
    return float(np.max(np.abs(inl)))


def residual_variance(times):
    """Pooled variance over mean squared of the stage delays about straight lines, and its degrees
    of freedom.

    The delays fall into four groups of eight, by edge and by the parity of the cell: every cell
    of a group switches in the same direction on the same edge, and alternate cells of the drawn
    line differ by a few percent. Each group is fitted with a straight line over its cells,
    because the first edge after the operating point still drifts along the line as vp and vn
    move, and the residuals are pooled, each scaled by its group's mean."""
    steps = np.diff(times, axis=1)
    squares = 0.0
    freedom = 0
    for edge in steps:
        for parity in (0, 1):
            delays = edge[parity::2]
            cells = np.arange(delays.size)
            fit = np.polyval(np.polyfit(cells, delays, 1), cells)
            squares += np.sum((delays - fit) ** 2) / np.mean(delays) ** 2
            freedom += delays.size - 2
    return squares / freedom, freedom


def figures(table, level):
    """The bench's figures from a table of tap waveforms, keyed by name."""
    if table["time"][-1] < 0.999 * STOP:
        raise WaveformError(f"the run stopped at {table['time'][-1]:g} s")
    out = {}
    variance = {}
    freedom = {}
    mean = {}
    for line, prefix in LINES.items():
        taps = [table[f"v({prefix}{k})"] for k in range(TAPS)]
        times = edge_times(table["time"], taps, level)
        rise, fall = stage_delays(times)
        out[f"{line}_rise_ps"] = rise[MIDDLE - 1] * 1e12
        out[f"{line}_fall_ps"] = fall[MIDDLE - 1] * 1e12
        mean[line] = np.mean(np.concatenate([rise, fall]))
        out[f"{line}_stage_ps"] = mean[line] * 1e12
        variance[line], freedom[line] = residual_variance(times)
        out[f"{line}_sigma"] = np.sqrt(variance[line])
        out[f"{line}_inl_tap"] = worst_inl(times[0])
    out["mean_offset_pct"] = (mean["csi"] / mean["osi"] - 1) * 100
    if not variance["csi"] > 0:
        raise WaveformError("the current-starved line's stages show no spread")
    # A ratio of two variance estimates reads high on average, by nu/(nu - 2) for nu degrees of
    # freedom in the denominator, and the row takes the mean over samples, so we scale it back.
    bias = freedom["csi"] / (freedom["csi"] - 2)
    out["variance_ratio"] = variance["osi"] / variance["csi"] / bias
    return out


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("compare: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = Path(os.environ["SIGNOFF_DIR"])
    columns = ["v(vdd)"] + [f"v({prefix}{k})" for prefix in LINES.values() for k in range(TAPS)]
    try:
        table = read_table(work / "taps.txt", columns)
        result = figures(table, table["v(vdd)"][0] / 2)
    except (WaveformError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

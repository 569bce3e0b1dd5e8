"""Needs matplotlib. Draws a calibration run's trim code and line delay against time."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from wtmodel.edges import WaveformError, crossings, edge_delays, read_table  # noqa: E402

TAP0 = "v(xtop.xcore.tap0)"
TAP16 = "v(xtop.xcore.tap16)"
DONE = "v(done)"
TRIM = [f"v(trim{bit})" for bit in range(5, -1, -1)]
PERIODS_NS = (5.0, 20.0)
TOLERANCE = 0.03


def load_run(path):
    path = Path(path)
    if path.is_dir():
        path = path / "waves.txt"
    waves = read_table(path, [TAP0, TAP16, DONE] + TRIM)
    t = waves["time"]

    # thresholds at mid-supply, from the line's own swing
    vdd = float(np.max(waves[TAP0]))
    half = vdd / 2

    # reference period from the spacing of tap0's rising edges
    rises = crossings(t, waves[TAP0], half, 1)
    if rises.size < 3:
        raise WaveformError(f"{path}: fewer than three edges on tap0")
    spacing_ns = float(np.median(np.diff(rises))) * 1e9
    period = min(PERIODS_NS, key=lambda p: abs(p - spacing_ns))
    if abs(spacing_ns - period) > 0.1 * period:
        raise WaveformError(f"{path}: tap0 edges {spacing_ns:.2f} ns apart, neither range")

    # The trim outputs start at 0 V and reach their reset code within the first 0.1 ns, so the
    # code trace leaves out the first nanosecond.
    code = np.zeros(t.size, dtype=int)
    for weight, name in zip((32, 16, 8, 4, 2, 1), TRIM):
        code += weight * (waves[name] > half)
    settled = t >= 1e-9

    done = crossings(t, waves[DONE], half, 1)
    if done.size == 0:
        raise WaveformError(f"{path}: done never rose")

    edges = {}
    for direction, name in ((1, "rise"), (-1, "fall")):
        begin, delays = edge_delays(t, waves[TAP0], waves[TAP16], half, direction)
        edges[name] = (begin, delays)

    return {"code_t": t[settled], "code": code[settled], "done": done[0], "period": period,
            "edges": edges}


def draw(runs, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, len(runs), figsize=(5.0 * len(runs), 5.6), dpi=100,
                                sharex="col", squeeze=False,
                                gridspec_kw={"height_ratios": [1, 1.4]})
    for column, run in enumerate(runs):
        top, bottom = axes[0, column], axes[1, column]
        done_us = run["done"] * 1e6
        period = run["period"]

        # code against time, drawn only where it changes
        code_us = run["code_t"] * 1e6
        change = np.concatenate(([0], np.nonzero(np.diff(run["code"]))[0] + 1))
        top.step(np.append(code_us[change], code_us[-1]),
                 np.append(run["code"][change], run["code"][-1]), where="post", color="C0")
        top.set_title(f"{period:g} ns range, lock at code {run['code'][-1]}")
        top.set_ylabel("trim code")
        top.set_ylim(-2, 65)
        top.set_yticks([0, 16, 32, 48, 63])

        # total delay of each edge, with the 3% band
        low, high = period * (1 - TOLERANCE), period * (1 + TOLERANCE)
        bottom.axhspan(low, high, color="C2", alpha=0.2, lw=0, label=f"{low:g} to {high:g} ns")
        bottom.axhline(period, color="C2", lw=0.8)
        for name, marker, color in (("rise", "^", "C3"), ("fall", "v", "C1")):
            begin, delays = run["edges"][name]
            bottom.plot(begin * 1e6, delays * 1e9, marker, ms=3, color=color, ls="none",
                        label=f"{name} edges")
        bottom.set_ylabel("tap0 to tap16 (ns)")
        bottom.set_xlabel("time (us)")
        bottom.legend(loc="lower right", fontsize=7, frameon=False)

        for axis in (top, bottom):
            axis.axvline(done_us, color="k", ls="--", lw=0.8)
            axis.grid(alpha=0.3)
        top.annotate("done", (done_us, 63), xytext=(-4, 0), textcoords="offset points",
                     ha="right", va="top", fontsize=8)

    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("runs", nargs="+", help="a calibration run's folder or its waves.txt")
    arguments = parser.parse_args()
    try:
        runs = [load_run(path) for path in arguments.runs]
    except (OSError, WaveformError) as error:
        print(f"plot_cal_trace: {error}", file=sys.stderr)
        return 1
    draw(runs, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())

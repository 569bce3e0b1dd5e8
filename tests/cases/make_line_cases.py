#!/usr/bin/env python3
"""Writes the synthetic line waveforms of tests/test_model.py into this folder."""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.2
RAMP = 100e-12
PERIOD = 5e-9
FIRST = 2e-9
# stage k (c1 to c16, and c17) takes 300 ps, 10 ps more when its output rises, and c5 20 ps more
STAGE = 300e-12
RISE_EXTRA = 10e-12
SLOW_CELL, SLOW_EXTRA = 5, 20e-12


def stage_delay(k, output_rises):
    return STAGE + (RISE_EXTRA if output_rises else 0.0) + (SLOW_EXTRA if k == SLOW_CELL else 0.0)


def edges(count):
    """Crossing times at mid-supply of every tap for each edge; tap0 rises first."""
    rows = []
    for n in range(count):
        tap0_rises = n % 2 == 0
        t = FIRST + n * PERIOD / 2
        times = [t]
        for k in range(1, 18):
            output_rises = (k % 2 == 0) == tap0_rises
            t += stage_delay(k, output_rises)
            times.append(t)
        rows.append(times)
    return np.array(rows)


def write(path, count, cut=None):
    crossings = edges(count)
    points = sorted({0.0, *(crossings.flatten() - RAMP / 2), *(crossings.flatten() + RAMP / 2),
                     crossings.max() + 1e-9})
    lines = ["time " + " ".join(f"v(xtop.xcore.tap{k})" for k in range(18))]
    for t in points:
        values = []
        for k in range(18):
            level = 0.0 if k % 2 == 0 else VDD
            for n in range(count):
                rising = (k % 2 == 0) == (n % 2 == 0)
                x = np.clip((t - crossings[n, k] + RAMP / 2) / RAMP, 0, 1)
                if t >= crossings[n, k] - RAMP / 2:
                    level = VDD * x if rising else VDD * (1 - x)
            values.append(level)
        lines.append(f"{t:.6e} " + " ".join(f"{v:.6e}" for v in values))
    if cut is not None:
        lines = lines[:cut] + [lines[cut][: len(lines[cut]) // 2]]
    (HERE / path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write("line_known.txt", 6)
    write("line_truncated.txt", 6, cut=150)
    write("line_one_edge.txt", 1)

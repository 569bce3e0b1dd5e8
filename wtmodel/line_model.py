"""The line's delay model: stage delay against current, per-tap error, mismatch, search and INL.

A stage takes a fixed part plus the time its limiter current needs to swing the output node to
mid-supply,

    t(code) = t_fixed + C V / I(code),    I(code) = I_unit (55 + code),

so the C V / I part at code 0 is scaled by 55 / (55 + code). Each cell's delay is that times its
tap's systematic error (rise and fall alternation, the ends of the line, the kicks on vp and vn)
and its own random draw."""
from dataclasses import dataclass, field

import numpy as np

from wtmodel.edges import WaveformError
from wtmodel.inl import worst_tap_inl

FIXED_UNITS = 55
STAGES = 16
BITS = 6

# The 22 cells of delays(): cs, c0, c1..c16, c17, then rs, r1, r2. Cell k of c0..c17 has output
# tap k and rises with tap0 when k is even; rs, r1 and r2 switch as cs, c0 and c17 do.
_POSITIONS = np.arange(-1, 18)
_RISES_WITH_TAP0 = np.concatenate([_POSITIONS % 2 == 0, (_POSITIONS % 2 == 0)[[0, 1, 18]]])


@dataclass
class StageDelay:
    fixed: float        # t_fixed, s
    charge_time: float  # C V / I at code 0, s

    def at(self, code):
        return self.fixed + self.charge_time * FIXED_UNITS / (FIXED_UNITS + np.asarray(code))

    def total(self, code):
        return STAGES * self.at(code)


def fit_stage(codes, totals):
    """Least-squares fit of the stage delay to line totals (tap0 to tap16) at two or more codes."""
    codes = np.asarray(codes, dtype=float)
    totals = np.asarray(totals, dtype=float)
    if codes.size < 2 or np.unique(codes).size != codes.size or totals.shape != codes.shape:
        raise WaveformError("the fit needs totals at two or more different codes")
    x = FIXED_UNITS / (FIXED_UNITS + codes)
    slope, intercept = np.polyfit(x, totals / STAGES, 1)
    if slope <= 0:
        raise WaveformError("the delay does not fall as the code rises")
    return StageDelay(fixed=intercept, charge_time=slope)


def stage_from_slope(code, total, slope, vdd):
    """The stage delay from one code: the C V / I part is half the supply over the output slope."""
    charge = (vdd / 2) / slope
    return StageDelay(fixed=total / STAGES - charge,
                      charge_time=charge * (FIXED_UNITS + code) / FIXED_UNITS)


def settled_total(edges):
    """The settled total of a line run, the mean of its rising and falling edges' settled totals."""
    return float(np.mean([settled(edges[edge]) for edge in ("rise", "fall")]))


def settled(totals, limit=0.9):
    """The total that a run of edges settles to, from its last three edges.

    From the operating point the kicks on vp and vn pull the total down over 100 ns or more, at
    first by a nearly constant step an edge. Once the steps shrink, the last three totals are
    taken as a geometric sequence and its tail is added. Before that, and for a sequence that
    alternates, the last edges are the best estimate, and the model carries the rest of the
    settling as an error of its own."""
    totals = np.asarray(totals, dtype=float)
    if totals.size < 3:
        raise WaveformError("three edges are needed to find the settled total")
    first, second = np.diff(totals[-3:])
    if abs(second) < 1e-5 * abs(totals[-1]):
        return float(totals[-1])
    ratio = second / first if first != 0 else np.inf
    if ratio < 0:
        return float(np.mean(totals[-2:]))
    if ratio >= limit:
        return float(totals[-1])
    return float(totals[-1] + second * ratio / (1 - ratio))


@dataclass
class LineModel:
    stage: StageDelay
    period: float
    pattern: dict = field(default_factory=lambda: {"rise": np.zeros(STAGES), "fall": np.zeros(STAGES)})
    sigma: dict = field(default_factory=lambda: {"rise": 0.0, "fall": 0.0})
    offset: float = 0.0  # latch offset, s: early when tap17 leads rep by more than this

    def delays(self, code, draws):
        """Delays of every cell for each draw and each kind of edge at tap0.

        draws holds the random parts, shape (n, 22, 2): cells cs, c0, c1..c16, c17, rs, r1, r2,
        each with a rising-output and a falling-output draw. Returns a dict by tap0 edge of arrays
        (n, 22)."""
        base = self.stage.at(np.asarray(code))[..., None]
        out = {}
        for edge, tap0_rises in (("rise", True), ("fall", False)):
            rises = _RISES_WITH_TAP0 == tap0_rises
            systematic = np.ones(22)
            systematic[2:18] += self.pattern[edge]
            random = np.where(rises, draws[:, :, 0], draws[:, :, 1])
            out[edge] = base * systematic * (1 + random)
        return out

    def early(self, code, draws):
        """The arbiter's decision: tap17 of one edge against rep of the next, both edges averaged."""
        lead = 0.0
        for cells in self.delays(code, draws).values():
            line = cells[:, :19].sum(axis=1)
            reference = cells[:, 19:].sum(axis=1) + self.period
            lead = lead + (line - reference) / 2
        return lead < self.offset

    def search(self, draws):
        """The 6-bit successive approximation from code 32: a bit is cleared when the line is early."""
        code = np.zeros(draws.shape[0], dtype=int)
        for bit in range(BITS - 1, -1, -1):
            code |= 1 << bit
            code = np.where(self.early(code, draws), code & ~(1 << bit), code)
        return code

    def draws(self, count, rng):
        out = np.empty((count, 22, 2))
        out[:, :, 0] = rng.standard_normal((count, 22)) * self.sigma["rise"]
        out[:, :, 1] = rng.standard_normal((count, 22)) * self.sigma["fall"]
        return out

    def calibrate(self, draws):
        """Final code, calibrated total (mean of both edges) and worst-tap INL for each draw."""
        code, total, worst, _ = self._calibrated_cells(draws)
        return code, total, worst

    def _calibrated_cells(self, draws):
        """calibrate's figures and the cells' delays at each draw's final code."""
        code = self.search(draws)
        cells = self.delays(code, draws)
        total = 0.0
        worst = np.zeros(draws.shape[0])
        for edge_cells in cells.values():
            line = edge_cells[:, 2:18]
            total = total + line.sum(axis=1) / 2
            taps = np.concatenate([np.zeros((line.shape[0], 1)), np.cumsum(line, axis=1)], axis=1)
            worst = np.maximum(worst, worst_tap_inl(taps))
        return code, total, worst, cells

    def path_difference(self, code, draws):
        """rs + r1 + r2 minus cs + c0 + c17, both edges averaged: what the trim cannot see."""
        return _path_difference(self.delays(code, draws))

    def nominal(self):
        code, total, worst = self.calibrate(np.zeros((1, 22, 2)))
        return int(code[0]), float(total[0]), float(worst[0])

    def monte_carlo(self, count=4000, seed=20261226):
        """Final code, calibrated total, worst-tap INL and unshared-cell difference of each draw."""
        rng = np.random.default_rng(seed)
        draws = self.draws(count, rng)
        code, total, worst, cells = self._calibrated_cells(draws)
        return code, total, worst, _path_difference(cells)


def _path_difference(cells):
    difference = 0.0
    for edge_cells in cells.values():
        difference = difference + (edge_cells[:, 19:].sum(axis=1) - edge_cells[:, [0, 1, 18]].sum(axis=1)) / 2
    return difference


def pattern_from_stages(stages):
    """Each stage's systematic error against the line's mean stage, for each edge of tap0."""
    return {edge: np.asarray(values) / np.mean(values) - 1 for edge, values in stages.items()}


def jitter(noise_rms, slope, stages=STAGES):
    """Accumulated jitter of independent stages: each stage's output noise over its slew."""
    return np.sqrt(stages) * noise_rms / slope

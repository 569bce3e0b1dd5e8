#!/usr/bin/env python3
"""Model bench: block runs at one corner, then the model's Monte Carlo after trim and the jitter."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from wtmodel import blocks, line_model  # noqa: E402
from wtmodel.edges import WaveformError  # noqa: E402
from wtmodel.spice import SimulationError, check_kit_cells, nominal_header, run  # noqa: E402

# one code a range, near the middle of the locks found at the three corners
CODES = {"fast": 40, "slow": 16}
DRAWS = 4000
SEED = 20261226


def stage_draws(work, header, nominal, netlist, code, span, vdd):
    """Each short-line cell's delay on its own draw against its delay on the plain models."""
    cpu = 0.0
    delays = {}
    for name, models in (("plain", nominal), ("drawn", header)):
        deck = work / f"short_{span}_{name}.sp"
        table, probes = blocks.short_lines_deck(deck, models, netlist, code, span)
        cpu += run(deck, work)
        delays[name] = blocks.short_line_stages(table, probes, vdd / 2, 0.5e-9)
    sigma = {}
    for edge in ("rise", "fall"):
        ratio = delays["drawn"][edge] / delays["plain"][edge]
        # the bias's own draw moves every cell alike and is taken out
        sigma[edge] = float(np.std(ratio / np.mean(ratio) - 1, ddof=1))
    return sigma, cpu


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    nominal = work / "nominal_header.spice"
    nominal.write_text(nominal_header(header.read_text()))
    check_kit_cells(netlist)

    cpu = 0.0
    figures = {}
    slopes = {}
    for span, code in CODES.items():
        deck = work / f"line_{span}.sp"
        table = blocks.line_deck(deck, nominal, netlist, code, span)
        cpu += run(deck, work)
        stages, totals, slope = blocks.line_edges(table, vdd / 2, blocks.PERIOD[span])
        total = line_model.settled_total(totals)
        slopes[span] = np.mean(list(slope.values()))
        stage = line_model.stage_from_slope(code, total, slopes[span], vdd)
        sigma, seconds = stage_draws(work, header, nominal, netlist, code, span, vdd)
        cpu += seconds

        model = line_model.LineModel(stage=stage, period=blocks.PERIOD[span],
                                     pattern=line_model.pattern_from_stages(stages), sigma=sigma)
        nominal_code, nominal_total, nominal_inl = model.nominal()
        _, calibrated, worst, unshared = model.monte_carlo(DRAWS, SEED)
        figures.update({
            f"inl_{span}_p99_tap": np.percentile(worst, 99),
            f"inl_{span}_systematic_tap": nominal_inl,
            f"spread_{span}_3sigma_pct": 300 * np.std(calibrated) / blocks.PERIOD[span],
            f"unshared_{span}_3sigma_pct": 300 * np.std(unshared) / blocks.PERIOD[span],
            f"sigma_{span}_rise_pct": 100 * sigma["rise"],
            f"sigma_{span}_fall_pct": 100 * sigma["fall"],
            f"code_{span}": nominal_code,
            f"total_{span}_ns": nominal_total * 1e9,
            f"untrimmed_{span}_ns": total * 1e9,
            f"fixed_{span}_ps": stage.fixed * 1e12,
            f"charge_{span}_ps": stage.charge_time * 1e12,
        })

    deck = work / "noise.sp"
    blocks.noise_deck(deck, nominal, netlist, CODES["fast"])
    cpu += run(deck, work)
    noise = blocks.noise_result(work / "noise.log")
    figures["stage_noise_mv"] = noise * 1e3
    figures["jitter_ps"] = line_model.jitter(noise, slopes["fast"]) * 1e12
    figures["inl_p99_tap"] = max(figures["inl_fast_p99_tap"], figures["inl_slow_p99_tap"])

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, WaveformError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

"""The model's calibrated total from line runs at two codes of one range."""

from wtmodel import blocks, line_model
from wtmodel.spice import run

# codes either side of the locks found at the three corners (26 to 54 and 9 to 18); the runs
# settle faster at higher codes
CODES = {"fast": (32, 56), "slow": (12, 36)}


def fit_range(span, work, header, netlist, vdd):
    """Line runs at the range's two codes on the plain models; returns the stage fit and CPU s."""
    totals = []
    cpu = 0.0
    for code in CODES[span]:
        deck = work / f"model_line_{span}_{code}.sp"
        table = blocks.line_deck(deck, header, netlist, code, span)
        cpu += run(deck, work)
        _, edges, _ = blocks.line_edges(table, vdd / 2, blocks.PERIOD[span])
        totals.append(line_model.settled_total(edges))
    return line_model.fit_stage(CODES[span], totals), cpu


def calibrated(span, stage):
    """The nominal search's final code and calibrated total on the fitted line."""
    code, total, _ = line_model.LineModel(stage=stage, period=blocks.PERIOD[span]).nominal()
    return code, total

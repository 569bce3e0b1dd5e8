#!/usr/bin/env python3
"""The arbiter's offset with the kit cells of wt_dac and wt_arbiter from the kit's layout.

usage: python3 scripts/arbiter_cells.py OUT_DIR [fast|slow ...]

The sign-off benches take the kit cells that the DAC and the arbiter place (sg13g2_inv_1,
sg13g2_nor2_1, sg13g2_buf_1) from the kit's SPICE netlist, which has none of a cell's wiring
(signoff/pending, arbiter_dac_kit_cells). This check runs the arbiter bench at tt twice from
decks of its own: once with those three cells from the kit's SPICE netlist, once with them
extracted from the kit's layout by `signoff extract`, and prints both offsets. Every other block
is the extracted one in both runs. Not part of CI (about 12 minutes of CPU a run).
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from wtmodel import spice  # noqa: E402

# the kit's start-up file names its models through PDK
os.environ.setdefault("PDK", "ihp-sg13g2")
PDK = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
KIT_SPICE = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODELS = PDK / "libs.tech/ngspice/models"
CONFIG = "signoff/wharf_taps.toml"
# placed by wt_top and the line: extracted in both runs
EXTRACTED = ["wt_line", "wt_bias", "sg13g2_dfrbpq_1", "sg13g2_buf_2", "sg13g2_nand2_1",
             "sg13g2_tiehi", "sg13g2_tielo"]
# placed by the DAC and the arbiter: the kit's SPICE netlist in one run, extracted in the other
INNER = ["sg13g2_inv_1", "sg13g2_nor2_1", "sg13g2_buf_1"]

HEADER = f"""* tt, 1.2 V, 25 C
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerHBT.lib hbt_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.temp 25
.param vdd=1.2
.options rshunt=1e12
"""


def kit_subckt(name):
    """One cell's subcircuit as the kit's SPICE netlist writes it."""
    text = KIT_SPICE.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends[^\n]*", text, flags=re.S | re.M | re.I)
    if not match:
        sys.exit(f"arbiter_cells: {name} is not in {KIT_SPICE}")
    return match.group(0) + "\n"


def write_deck(work, span, inner_from_layout, cells):
    """The bench deck with its includes made absolute and its cells defined first."""
    bench = (ROOT / f"benches/arb_{span}.sp").read_text()
    common = (ROOT / "benches/arb_common.inc").read_text()
    # the extracted line stands for the schematic one
    common = common.replace(".include ../spice/wt_line.spice\n", "")
    common = common.replace("../spice/", f"{ROOT}/spice/")
    title, body = bench.split("\n", 1)
    body = body.replace(".include arb_common.inc\n", common)
    parts = [f"{title}, kit cells of the DAC and arbiter from {'layout' if inner_from_layout else 'SPICE'}\n",
             HEADER]
    parts += [f".include {cells}/{name}.spice\n" for name in EXTRACTED]
    if inner_from_layout:
        parts += [f".include {cells}/{name}.spice\n" for name in INNER]
    else:
        parts += [kit_subckt(name) for name in INNER]
    parts += [f".include {ROOT}/spice/wt_dac.spice\n", f".include {ROOT}/spice/wt_arbiter.spice\n", body]
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text("".join(parts))
    # the kit's start-up file loads its device models; one thread a run, as in the sign-off
    init = (PDK / "libs.tech/ngspice/.spiceinit").read_text()
    (work / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    return work / "run.sp"


def offset(deck):
    """The deck's offset in ps from wtmodel's ngspice runner, or None where the run failed."""
    try:
        spice.run(deck, deck.parent)
    except spice.SimulationError:
        return None
    text = deck.with_suffix(".log").read_text(errors="replace")
    figure = re.findall(r"^offset_ps\s*=\s*(\S+)", text, flags=re.M)
    if not figure or "arbiter:" in text:
        return None
    return float(figure[-1])


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    out = Path(sys.argv[1]).resolve()
    spans = sys.argv[2:] or ["fast", "slow"]
    cells = out / "cells"
    subprocess.run(["signoff", "extract", CONFIG, *EXTRACTED, *INNER, "--to", str(cells)], cwd=ROOT,
                   check=True)
    for name in EXTRACTED + INNER:
        if not (cells / f"{name}.spice").exists():
            sys.exit(f"arbiter_cells: signoff extract wrote no {name}")
    decks = [(span, source, write_deck(out / f"{span}_{source}", span, source == "layout", cells))
             for span in spans for source in ("spice", "layout")]
    with ThreadPoolExecutor(len(decks)) as pool:
        figures = list(pool.map(lambda item: offset(item[2]), decks))
    failed = False
    for (span, source, deck), figure in zip(decks, figures):
        if figure is None:
            print(f"arbiter_cells: arb_{span} with the {source} cells gave no offset, see {deck.with_suffix('.log')}")
            failed = True
        else:
            print(f"arb_{span} tt, DAC and arbiter kit cells from {source}: offset {figure:.3f} ps")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

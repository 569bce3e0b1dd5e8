#!/usr/bin/env python3
"""The model's stage fit in both ranges at one corner, for the search bench's line table."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from wtmodel import predict  # noqa: E402
from wtmodel.edges import WaveformError  # noqa: E402
from wtmodel.spice import SimulationError, check_kit_cells, nominal_header  # noqa: E402


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = work / "nominal_header.spice"
    header.write_text(nominal_header(Path(os.environ["SIGNOFF_HEADER"]).read_text()))
    check_kit_cells(netlist)
    cpu = 0.0
    for span in ("fast", "slow"):
        stage, seconds = predict.fit_range(span, work, header, netlist, vdd)
        cpu += seconds
        code, total = predict.calibrated(span, stage)
        print(f"fixed_{span}_ps = {stage.fixed * 1e12:.3f}")
        print(f"charge_{span}_ps = {stage.charge_time * 1e12:.3f}")
        print(f"code_{span} = {code}")
        print(f"total_{span}_ns = {total * 1e9:.4f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, WaveformError) as error:
        print(f"line_fit: {error}", file=sys.stderr)
        sys.exit(1)

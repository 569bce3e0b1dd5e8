"""Decks and ngspice runs of the model's block simulations."""
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TRIM = [f"trim{bit}" for bit in range(5, -1, -1)]


class SimulationError(RuntimeError):
    pass


def nominal_header(text):
    """The corner's header with the kit's plain sections in place of its mismatch sections.

    The line transients give the per-tap systematic error, which must carry no draw of its own,
    because the Monte Carlo adds the random part from the mismatch run."""
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".lib"):
            line = re.sub(r"_mismatch\s*$", "", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def kit_cells(netlist, work, users=("wt_line", "wt_top", "wt_cal_dig")):
    """Copies the kit cells that the named blocks use and the netlist lacks into the run folder."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    used = set()
    for name in users:
        used |= set(re.findall(r"\b(sg13g2_\w+)\s*$", (ROOT / "spice" / f"{name}.spice").read_text(), re.M))
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = kit.read_text()
    out = []
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends[^\n]*$", text, re.M | re.S | re.I):
        if match.group(1) in used - defined:
            out.append(match.group(0))
    missing = used - defined - set(re.findall(r"^\.subckt\s+(\S+)", "\n".join(out), re.M))
    if missing:
        raise SimulationError(f"kit cells not found: {sorted(missing)}")
    path = Path(work) / "kit_cells.spice"
    path.write_text("* kit cells used by the macro, copied from the PDK\n" + "\n".join(out) + "\n")
    return path


def run(deck, work):
    """Runs one deck in batch mode and returns the CPU seconds that it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = Path(work) / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    text = log.read_text(errors="replace").lower()
    if result.returncode != 0 or "simulation interrupted" in text or "timestep too small" in text:
        raise SimulationError(f"ngspice failed on {deck}, see {log}")
    return cpu


def ibias_source():
    """The bias input, 10 uA or the run's parameter ibias (signoff sim --at ibias=9.4u), which
    runs out of compliance at the supply like a real source."""
    current = os.environ.get("SIGNOFF_IBIAS", "10u").strip()
    if not re.fullmatch(r"[0-9.]+(e-?[0-9]+)?[munp]?", current, re.I):
        raise SimulationError(f"ibias parameter {current!r} is not a current")
    return f"bref vdd ibias i={current}*tanh((v(vdd)-v(ibias))/0.1)"


def bias_sources(code, fast, vdd="{vdd}"):
    """The ibias source, the trim and range drives and the static controls of a bias at a code."""
    lines = [
        "* bias input with 10 MOhm source impedance",
        ibias_source(),
        "rsource vdd ibias 10meg",
        "* trim and range through 1 kOhm",
    ]
    for position, name in enumerate(TRIM):
        level = vdd if (code >> (5 - position)) & 1 else "0"
        lines.append(f"v{name} {name}_drive 0 {level}")
        lines.append(f"r{name} {name}_drive {name} 1k")
    lines.append(f"vrange range_drive 0 {vdd if fast else '0'}")
    lines.append("rrange range_drive range 1k")
    return "\n".join(lines)

"""The model's block runs: line transients, the mismatch run of short lines, and the stage's noise."""
from pathlib import Path

import numpy as np

from wtmodel.edges import WaveformError, crossings, read_table
from wtmodel.spice import bias_sources, run

PERIOD = {"fast": 5e-9, "slow": 20e-9}
RANGE_PIN = {"fast": True, "slow": False}

# Line transients: the run length and print step of each range. From the operating point the
# kicks on vp and vn pull the total down for 100 ns or more (0.2% an edge at tt and code 39 in
# the 5 ns range, 1% at ss_cold and code 24, 2% at ss_cold and code 0 in the 20 ns range), so
# each run keeps its last edges (line_model.settled).
LINE_RUN = {"fast": (52e-9, 50e-12), "slow": (112e-9, 100e-12)}
TAPS = [f"v(xtop.xcore.tap{k})" for k in range(18)]

# Mismatch run: short lines of the line's cell, each with its own draw. Each line is a gate, a
# shaping pair (cs, c0), the measured cells c1 to c5 and c6 as their last load, every output
# loaded by a kit flip-flop and a tap route as in wt_top. The same deck runs once on the plain
# models, and each cell's draw is its delay against its own plain delay.
SHORT_LINES = 4
SHORT_MEASURED = 5
SHORT_RUN = {"fast": (11e-9, 50e-12), "slow": (40e-9, 100e-12)}
ROUTE_F = 0.96e-15

# The stage's noise is integrated from the reference frequency up. Slower noise moves every edge
# of a period alike, a wander of the calibrated delay rather than jitter between edges; from
# 1 MHz the same stage reads about eight times more, most of it below 200 MHz, where the output
# node at the switching point has its pole.
NOISE_FROM = 200e6


def _preamble(title, header, netlist, top=True):
    lines = [title, f".include {header}", f".include {netlist}"]
    if top:
        lines.append(f".include {Path(__file__).resolve().parent.parent / 'spice' / 'wt_top.spice'}")
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0"]
    return "\n".join(lines)


def _transient(probes, step, stop, out):
    """The trapezoidal transient that every timing deck runs, its probes written to out."""
    names = " ".join(probes)
    return f""".options method=trap reltol=1e-3
.control
save {names}
tran {step:.6g} {stop:.6g}
set wr_singlescale
set wr_vecnames
wrdata {out} {names}
quit
.endc
.end
"""


def line_deck(path, header, netlist, code, span):
    """wt_top at a fixed code with the reference path off and the sampling clock held."""
    stop, step = LINE_RUN[span]
    period = PERIOD[span]
    out = Path(path).with_suffix(".txt").name
    text = f"""{_preamble(f"wharf-taps line at code {code}, {span} range", header, netlist)}
{bias_sources(code, RANGE_PIN[span])}
* reference through 1 kOhm with 30 ps edges
vref ref_source 0 pulse(0 {{vdd}} 2n 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})
rref ref_source ref 1k
rcal cal_en 0 1k
rrst rst_n vdd 1k
rsample sample 0 1k
xtop ref sample rst_n range cal_en trim5 trim4 trim3 trim2 trim1 trim0 ibias early
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss wt_top
.nodeset v(ibias)=0.5 v(xtop.xcore.vbn)=0.32 v(xtop.xcore.vp)=0.48 v(xtop.xcore.vn)=0.74
{_transient(TAPS, step, stop, out)}"""
    Path(path).write_text(text)
    return Path(path).parent / out


def follow_edge(t, waves, names, level, start, first_direction):
    """Crossing times along a chain of inverting nodes for the edge that leaves names[0] at start.

    Each node's crossing is the first one after its driver's, in the opposite direction."""
    times = []
    direction = first_direction
    after = start
    for name in names:
        found = crossings(t, waves[name], level, direction)
        found = found[found >= after]
        if found.size == 0:
            raise WaveformError(f"no edge on {name} after {after:g} s")
        after = found[0]
        times.append(after)
        direction = -direction
    return np.array(times)


def line_edges(table_path, level, period, settle=1e-9):
    """Stage delays c1 to c16 of the last whole edge of each kind, and every edge's total.

    Returns (stages, totals, slopes): stages[edge] holds 16 delays in s for tap0 rising ("rise")
    and falling ("fall"); totals[edge] is tap16 minus tap0 for each whole edge in order; slopes
    holds tap8's slope at the level for its rising and falling edges, in V/s."""
    waves = read_table(table_path, TAPS)
    t = waves["time"]
    stages, totals, slopes = {}, {}, {"rise": [], "fall": []}
    for edge, direction in (("rise", 1), ("fall", -1)):
        launches = crossings(t, waves[TAPS[0]], level, direction)
        launches = launches[launches >= settle]
        rows = []
        for launch in launches:
            try:
                rows.append(follow_edge(t, waves, TAPS, level, launch, direction))
            except WaveformError:
                break
        if len(rows) < 2:
            raise WaveformError(f"{table_path}: fewer than two whole {edge} edges")
        matrix = np.array(rows).T
        delays = np.diff(matrix, axis=0)
        if np.any(delays > period):
            raise WaveformError(f"{table_path}: a stage took longer than a period")
        stages[edge] = delays[:16, -1]
        totals[edge] = matrix[16] - matrix[0]
    for name, direction in (("rise", 1), ("fall", -1)):
        v = waves[TAPS[8]]
        times = crossings(t, v, level, direction)
        if times.size == 0:
            raise WaveformError(f"{table_path}: tap8 has no {name} edge")
        # the slope of the sampled segment that holds the last crossing
        index = np.searchsorted(t, times[-1])
        slopes[name] = abs((v[index] - v[index - 1]) / (t[index] - t[index - 1]))
    return stages, totals, slopes


def short_lines_deck(path, header, netlist, code, span):
    """Several short lines in one netlist at one code, every cell its own instance and draw.

    Each line has its own reference and buffer, launched a quarter period after the one before.
    Launched together, four lines kicked vp and vn four times as hard as the line does, and odd
    cells ran 25% slower than even ones; staggered, about two edges are in flight at a time, as
    in the line at lock."""
    stop, step = SHORT_RUN[span]
    period = PERIOD[span]
    out = Path(path).with_suffix(".txt").name
    body, probes = [], []
    for line in range(SHORT_LINES):
        prefix = f"l{line}"
        delay = 1e-9 + line * period / 4
        body.append(f"* short line {line}")
        body.append(f"v{prefix} {prefix}_source 0 pulse(0 {{vdd}} {delay:.6g} 30p 30p "
                    f"{period / 2 - 30e-12:.6g} {period:.6g})")
        body.append(f"r{prefix} {prefix}_source {prefix}_ref 1k")
        body.append(f"xb{prefix} {prefix}_refb {prefix}_ref vdd vss sg13g2_buf_2")
        body.append(f"xg{prefix} {prefix}g {prefix}_refb one vdd vss sg13g2_nand2_1")
        body.append(f"cg{prefix} {prefix}g vss 0.22f")
        nodes = [f"{prefix}g", f"{prefix}s"] + [f"{prefix}t{k}" for k in range(SHORT_MEASURED + 2)]
        for index in range(len(nodes) - 1):
            body.append(f"xc{prefix}_{index} {nodes[index]} {nodes[index + 1]} vp vn vdd vss wt_osi")
        for k in range(SHORT_MEASURED + 1):
            body.append(f"xff{prefix}_{k} nc{prefix}_{k} zero {prefix}t{k} one vdd vss sg13g2_dfrbpq_1")
            body.append(f"cr{prefix}_{k} {prefix}t{k} vss {ROUTE_F:.4g}")
        probes += [f"v({prefix}t{k})" for k in range(SHORT_MEASURED + 1)]
    text = f"""{_preamble(f"wharf-taps short lines at code {code}, {span} range", header, netlist, top=False)}
{bias_sources(code, RANGE_PIN[span])}
xbias ibias vbn vcn vp vn range vdd vss wt_bias
xdac vp vbn vcn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss wt_dac
cvp vp vss 1.57f
cvn vn vss 1.57f
xtie one vdd vss sg13g2_tiehi
xtie_off zero vdd vss sg13g2_tielo

{chr(10).join(body)}
.nodeset v(ibias)=0.5 v(vbn)=0.32 v(vp)=0.48 v(vn)=0.74
{_transient(probes, step, stop, out)}"""
    Path(path).write_text(text)
    return Path(path).parent / out, probes


def short_line_stages(table_path, probes, level, start):
    """Delays of every measured cell of the short lines, by output direction.

    The first edge of each kind on tap0 after start is followed down each line."""
    waves = read_table(table_path, probes)
    t = waves["time"]
    delays = {"rise": [], "fall": []}
    for line in range(SHORT_LINES):
        names = [f"v(l{line}t{k})" for k in range(SHORT_MEASURED + 1)]
        for direction in (1, -1):
            launch = crossings(t, waves[names[0]], level, direction)
            launch = launch[launch >= start]
            if launch.size == 0:
                raise WaveformError(f"{table_path}: no edge on {names[0]}")
            times = follow_edge(t, waves, names, level, launch[0], direction)
            for k in range(1, len(names)):
                output_rises = (direction == 1) == (k % 2 == 0)
                delays["rise" if output_rises else "fall"].append(times[k] - times[k - 1])
    return {edge: np.array(value) for edge, value in delays.items()}


def noise_deck(path, header, netlist, code):
    """One stage held at its switching point with its load, fast range, then .noise at its output."""
    text = f"""{_preamble(f"wharf-taps stage noise at code {code}", header, netlist, top=False)}
{bias_sources(code, True)}
xbias ibias vbn vcn vp vn range vdd vss wt_bias
xdac vp vbn vcn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss wt_dac
xtie one vdd vss sg13g2_tiehi
xtie_off zero vdd vss sg13g2_tielo

* the stage's input is a bias point for the small-signal analysis; its load is the line's
vin in 0 dc 0.6 ac 1
xdut in out vp vn vdd vss wt_osi
xnext out next vp vn vdd vss wt_osi
xff nc zero out one vdd vss sg13g2_dfrbpq_1
cr out vss {ROUTE_F:.4g}
.nodeset v(ibias)=0.5 v(vbn)=0.32 v(vp)=0.48 v(vn)=0.74
.control
dc vin 0.3 0.9 1m
let half = v(vdd)[0] / 2
meas dc vswitch when v(out)=$&half
let vsw = vswitch
echo "vswitch = $&vsw"
alter vin dc = $&vsw
op
let vout = v(out)
echo "vout = $&vout"
noise v(out) vin dec 20 {NOISE_FROM:.6g} 100g
setplot noise2
let vnoise = onoise_total
echo "onoise_total = $&vnoise"
quit
.endc
.end
"""
    Path(path).write_text(text)


def noise_result(log_path):
    """The integrated output noise, V rms, from a noise deck's log."""
    text = Path(log_path).read_text(errors="replace")
    found = [line.split("=")[1] for line in text.splitlines() if line.startswith("onoise_total = ")]
    if not found:
        raise WaveformError(f"{log_path}: no integrated noise")
    try:
        value = float(found[-1])
    except ValueError:
        raise WaveformError(f"{log_path}: unreadable noise figure {found[-1]!r}") from None
    if not np.isfinite(value) or value <= 0:
        raise WaveformError(f"{log_path}: noise figure {value}")
    return value

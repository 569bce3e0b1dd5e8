#!/usr/bin/env python3
"""Calibration bench: wt_top with wt_cal acting through d_cosim, from reset to done."""
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from wtmodel import predict  # noqa: E402
from wtmodel.edges import WaveformError, calibrated_total, crossings, read_table  # noqa: E402
from wtmodel.spice import SimulationError, ibias_source, kit_cells, nominal_header  # noqa: E402

# The search takes start's edge at the third reference edge after start rises (50 and 150 ns),
# and done rises 7 waits of 44 or 14 cycles later (1590 and 2110 ns). The run stops 12 periods
# after done, which leaves the 8 edge pairs that the calibrated total needs two periods to spare.
#
# The print step caps ngspice's time step, and the trapezoidal method at reltol 1e-3 needs the
# cap. 100 ps moved the line's delay by 1.4% in the fast range but by 0.05% in the slow range,
# whose edges are four times slower.
RANGES = {
    "fast": {"period": 5e-9, "range": 1, "stop": 1.65e-6, "step": 50e-12},
    "slow": {"period": 20e-9, "range": 0, "stop": 2.35e-6, "step": 100e-12},
}
TRIM = [f"trim{bit}" for bit in range(5, -1, -1)]
PROBES = ["v(xtop.xcore.tap0)", "v(xtop.xcore.tap16)", "v(done)"] + [f"v({name})" for name in TRIM]
# sample is held low: the search needs only early, and a held clock saves a fifth of the CPU
# time. start rises four and a half reference cycles after reset, because the start synchroniser
# leaves reset high and must see start low before it can take an edge.
RESET_NS = 15
START_CYCLES = 4.5


def write_deck(path, setting, header, netlist, cells):
    period = setting["period"]
    half = period / 2
    start_ns = RESET_NS + START_CYCLES * period * 1e9
    q = " ".join(f"q{k}" for k in range(16))
    trims = " ".join(TRIM)
    text = f"""wharf-taps calibration, {period * 1e9:g} ns range
.include {header}
.include {netlist}
.include {cells}
.include {ROOT}/spice/wt_top.spice
.include {ROOT}/spice/wt_cal_dig.spice

vdd vdd 0 {{vdd}}
vss vss 0 0

* bias input with 10 MOhm source impedance; like a real source it runs out of compliance at
* the supply, which keeps the operating-point search away from 100 V at ibias
{ibias_source()}
rsource vdd ibias 10meg

* control inputs through 1 kOhm with 30 ps edges
vref ref_source 0 pulse(0 {{vdd}} 10n 30p 30p {half - 30e-12:.6g} {period:.6g})
rref ref_source ref 1k
vrst rst_source 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS}.03n {{vdd}})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 {start_ns:g}n 0 {start_ns + 0.03:g}n {{vdd}})
rstart start_source start 1k
vrange range_source 0 {{vdd*{setting['range']}}}
rrange range_source range 1k
rsample sample 0 1k

xcal ref rst_n start range early {trims} cal_en done vdd vss wt_cal_dig
xtop ref sample rst_n range cal_en {trims} ibias early {q} vdd vss wt_top

* a hint for the operating point, which some mismatch draws miss without it
.nodeset v(ibias)=0.5 v(xtop.xcore.vbn)=0.32 v(xtop.xcore.vp)=0.48 v(xtop.xcore.vn)=0.74
* xmu just under 0.5 damps the trapezoidal method a little. Undamped, the 20 ns search at ss_cold
* stopped on "timestep too small" 3.7 ns after a reference edge (doc/design_notes.md).
.options method=trap reltol=1e-3 xmu=0.49
.control
* d_cosim is an XSPICE device, and with one in the circuit ngspice cuts trtol from 7 to 1 for the
* whole run, which took the time step below the print step's cap and cost 40% more CPU time;
* xtrtol keeps ngspice's default, under which the time step was studied (doc/design_notes.md).
set xtrtol=7
save {' '.join(PROBES)}
tran {setting['step']:.6g} {setting['stop']:.6g}
set wr_singlescale
set wr_vecnames
wrdata waves.txt {' '.join(PROBES)}
quit
.endc
.end
"""
    path.write_text(text)


def main():
    span = sys.argv[1]
    setting = RANGES[span]
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    library = ROOT / "build" / "cosim" / "wt_cal_cosim.so"
    if not library.exists():
        print(f"cal: {library} is missing, run make cal-so", file=sys.stderr)
        return 1
    link = work / "wt_cal_cosim.so"
    if link.exists() or link.is_symlink():
        link.unlink()
    link.symlink_to(library)

    deck = work / "cal.sp"
    cells = kit_cells(os.environ["SIGNOFF_NETLIST"], work)
    header = work / "model_header.spice"
    header.write_text(nominal_header(Path(os.environ["SIGNOFF_HEADER"]).read_text()))
    try:
        write_deck(deck, setting, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], cells)
    except SimulationError as error:
        print(f"cal: {error}", file=sys.stderr)
        return 1

    # the model's prediction first, from short line runs at two codes
    try:
        stage, model_cpu = predict.fit_range(span, work, header, Path(os.environ["SIGNOFF_NETLIST"]),
                                             cells, vdd)
        model_code, model_total = predict.calibrated(span, stage)
    except (SimulationError, WaveformError) as error:
        print(f"cal: model: {error}", file=sys.stderr)
        return 1

    with open(work / "ngspice.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=log,
                             stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    if run.returncode != 0:
        print(f"cal: ngspice exited with {run.returncode}, see {work}/ngspice.log", file=sys.stderr)
        return 1
    text = (work / "ngspice.log").read_text(errors="replace")
    if "error" in text.lower() and "simulation interrupted" in text.lower():
        print("cal: the simulation was interrupted", file=sys.stderr)
        return 1

    try:
        waves = read_table(work / "waves.txt", PROBES)
        t = waves["time"]
        if t[-1] < 0.999 * setting["stop"]:
            raise WaveformError(f"the run stopped at {t[-1]:g} s")
        done = crossings(t, waves["v(done)"], vdd / 2, 1)
        if done.size == 0:
            raise WaveformError("done never rose")
        total, rise, fall = calibrated_total(t, waves["v(xtop.xcore.tap0)"],
                                             waves["v(xtop.xcore.tap16)"], vdd / 2, done[0])
    except WaveformError as error:
        print(f"cal: {error}", file=sys.stderr)
        return 1
    code = sum(int(waves[f"v({name})"][-1] > vdd / 2) << (5 - i) for i, name in enumerate(TRIM))

    print(f"total_ns = {total * 1e9:.4f}")
    print(f"total_rise_ns = {rise * 1e9:.4f}")
    print(f"total_fall_ns = {fall * 1e9:.4f}")
    print(f"code = {code}")
    print(f"done_ns = {done[0] * 1e9:.1f}")
    print(f"model_total_ns = {model_total * 1e9:.4f}")
    print(f"model_code = {model_code}")
    print(f"model_error_pct = {100 * abs(model_total - total) / total:.3f}")
    print(f"model_fixed_ps = {stage.fixed * 1e12:.2f}")
    print(f"model_charge_ps = {stage.charge_time * 1e12:.2f}")
    print(f"model_cpu_s = {model_cpu:.0f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

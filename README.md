# wharf-taps

wharf-taps is a calibrated 16-tap delay line, a hard macro on IHP SG13G2 (sg13_lv devices, 1.08 to
1.32 V, -20 to 85 C) for the time-to-digital converter of an all-digital synthesizer. Sixteen
output-split inverter stages span one reference period, 5 ns against a 200 MHz reference or 20 ns
against 50 MHz, after a 6-bit successive-approximation trim of their bias current.

```
 ibias 10 uA        trim[5:0]                 range
    |                  |                        |
 +--v--------+ vbn +---v-----------+ into vp +--v-------------------+
 | wt_bias   |---->| wt_dac        |-------->| wt_bias              |--> vp, vn to every cell
 | cascode   | vcn | 55 + code     |         | vp and vn diodes,    |
 | input     |     | units steered |         | four legs each, 4:1  |
 +-----------+     +---------------+         +----------------------+

 ref -+-> nand -> cs -> c0 -tap0-> c1 -tap1-> ... -> c16 -tap16-> c17 -tap17--+
      |                             |                  |                      | inp
      |                             v                  v                      v
      |                           q[0]     ...       q[15]  (sg13g2_dfrbpq_1) +------------+
      |                                                                       | wt_arbiter |--> early
      +-> nand(cal_en) -> rs -> r1 -> r2 -rep-------------------------------->| StrongARM  |
                                                                        inm   +------------+

 wt_cal (SystemVerilog, clocked by ref): early -> search -> trim[5:0], cal_en, done
```

The cell's switching pair sits at the rails and its current limiters next to the output, so each
edge ramps from the rail at the limiter current. wt_cal compares tap17 of one reference edge with
rep of the next through the arbiter and sets the trim code bit by bit, judging each code by an
edge launched 200 ns after the code was applied. The design and its budgets are explained in
`doc/`, and the faults found in the plan are in `doc/design_review.rst`.

## Results

Every row of the specification runs on the extracted line and bias, with the kit cells that wt_top
and the line place (the tap and dummy flip-flops, buffers, gates and ties) extracted from the kit's
own layout, and the DAC and the arbiter on their schematics. The kit cells inside the DAC and the
arbiter (sg13g2_inv_1, sg13g2_nor2_1, sg13g2_buf_1) are listed with the kit's layout as well, but
signoff takes them from the kit's SPICE netlist, which has none of their wiring; that stands open
in `signoff/pending` (arbiter_dac_kit_cells) with its own check, `make arbiter-cells`, whose
figures are in doc/design_notes.md. Every locked transistor row is met at every corner. The limits
are the specification's, rows marked "own" are the project's, and the rows marked pending are
listed in `signoff/pending` with their reasons.

The figures are from `bash .ci/run` on a clean clone of 7387d23, at tt (1.2 V, 25 C), ss_cold
(1.08 V, -20 C) and ff_hot (1.32 V, 85 C). It runs `signoff run` on signoff/wharf_taps.toml,
signoff/wt_bias.toml and signoff/wt_line.toml. wt_top carries the routes between the blocks as
capacitors from the floorplan in doc/layout.md. The model's figures come from its block runs at
each corner (doc/model.md): the line runs are extracted, its mismatch run's short lines schematic.

| Row | Limit | Source | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_tt, calibrated total, 5 ns range | 4.85 to 5.15 ns | extracted | 4.974 (code 36) |  |  | met |
| cal_fast, calibrated total, 5 ns range | 4.85 to 5.15 ns | extracted | 4.974 (code 36) | 4.986 (code 55) | 5.020 (code 24) | met |
| cal_slow, calibrated total, 20 ns range | 19.4 to 20.6 ns | extracted | 20.013 (code 8) | 20.157 (code 18) | 20.180 (code 11) | met |
| lock_fast (own), final code, 5 ns range | 8 to 59 | extracted | 36 | 55 | 24 | met |
| lock_slow (own), final code, 20 ns range | 8 to 59 | extracted | 8 | 18 | 11 | met |
| stage_sigma_fall, sigma over mean, 40 mismatch samples, code 36 | 0.03 | extracted | 0.0181 |  |  | met |
| stage_sigma_rise, sigma over mean, 40 mismatch samples, code 36 | 0.03 | extracted | 0.0177 |  |  | met |
| arb_fast, decision offset (latch part), code 36 | -10 to 10 ps | extracted | 1.11 (0.85) | -0.46 (-0.21) | -0.33 (-0.62) | met |
| arb_slow, decision offset (latch part), code 9 | -10 to 10 ps | extracted | 1.42 (1.27) | -1.97 (-0.31) | -1.45 (-25.37) | met |
| inl, worst-tap INL after trim, 99th percentile, worse range, 2 samples | 0.5 tap | model | 0.287, 0.325 | 0.204, 0.243 | 0.305, 0.340 | met |
| settle_code, error 200 ns after a full-scale step | 1% | extracted | 0.604 | 0.930 | 0.455 | met |
| settle_range, error 200 ns after a range step, code 36 | 1% | extracted | 0.159 | 0.258 | 0.139 | met |
| power, 5 ns range, 200 MHz, code 36 | 360 uW | extracted | 352.59 |  |  | met |
| model_fast, model against transistors, calibrated total (model's code) | 2% | model | 0.584% (36) | 0.339% (55) | 0.257% (25) | met |
| model_slow, the same, 20 ns range | 2% | model | 0.315% (8) | 0.292% (19) | 0.010% (11) | met |
| jitter (stretch), accumulated, 5 ns range, rms, estimate | 5 ps | model | 1.75 | 1.28 | 2.17 | met |
| sar_bench, Icarus bench failures | 0 | RTL | 0 |  |  | met |
| sar_reset, unknown outputs from reset on | 0 | RTL | 0 |  |  | met |
| sar_route, routing violations of wt_cal | 0 | flow | 0 |  |  | met |
| sar_setup, worst setup slack, slow and fast, 5% derate | 0 ns | flow | 0.929 |  |  | met |
| sar_hold, worst hold slack, slow and fast, 5% derate | 0 ns | flow | 0.115 |  |  | met |
| bias_ratio (own), limiter current ratio, error | 4.0 within 5% | extracted bias | 2.77% | 3.81% | 3.41% | met |
| startup (own), currents 3 us after the start of a 1 us supply ramp, error | 1% | extracted bias | 0.0052% | 0.0077% | 0.0004% | met |
| compare_* (own, stretch), output-split against current-starved cell | see below | extracted and schematic | 0.492 | | | not measured in CI; met on rerun (below) |
| tap_spread (own), worst two-stage delay against the mean, the line alone under diode replicas with 1 pF on vp and vn (over 1.5% in wt_top on its own bias) | 1.5% | extracted wt_line | 1.03% | 0.86% | 1.03% | met on the line alone |
| bias_block_ratio (own), ratio error of the bias alone | 5% | extracted wt_bias | 2.77% | 3.82% | 3.36% | met |

The verdicts were SIGNOFF PASS for wharf_taps (22 of 22 spec items, lock, three planted faults),
wt_bias (with the layout fault) and wt_line. In that run one draw of the comparison bench found no
operating point, so its stretch rows read as not measured; the bench's options were mended after
it and its 40 draws rerun on their own (below). signoff/pending lists the unshared cells' spread
in the 20 ns range, the CI time against its 75-minute aim, the datasheet's untrimmed sweep, and the
kit cells inside the DAC and the arbiter as a tool item.

The 20 ns range locks at code 8 at tt, on the lock row's lower end, and the 5 ns range at 55 at
ss_cold. The window cannot move either way: more current puts the first under 8, and less current
slows the bias after the worst code step (settle_code at ss_cold, 0.930%), which the 236 fingers of
the input mirror leave just inside its row (doc/design_notes.md, "Centring on the new bias").

The INL in the 5 ns range read 0.130 and 0.153 tap at tt, 0.107 and 0.126 at ss_cold and 0.199
and 0.222 at ff_hot, and the 20 ns range gives the row's figure at every corner. The model's
spread of the calibrated total at 3 sigma, trim step included, is 0.55 to 1.09% of the period in
the 5 ns range and 1.23 to 1.72% in the 20 ns range. Of that, the six unshared cells spend 0.41 to
0.64% and 0.82 to 1.15%, and the 20 ns figure is still over the 0.85% that the calibration budget
gives them (signoff/pending, unshared_spread). Three attempts at larger limiters on the model
bench's short lines (doc/design_notes.md) brought it to 0.76 to 0.90% at tt on an earlier cell,
but every one spread the current needed at the three corners past the 1.81 that codes 8 to 59
span, so the figure stands unmet at its best, the cell as built.

The stage bench's second set of 40 draws (seed 4101) was last run on an earlier cell (0ed4296:
fall 0.0205, rise 0.0149) and not again on this one.

The output-split cell is compared with a current-starved inverter of the same four devices
(spice/wt_csi.spice) at matched mean delay, in the stretch rows compare_* of
signoff/wharf_taps.toml. In the CI run of 7387d23 draw 25 found no operating point and the rows
read as not measured. With the deck's operating-point options mended (noopiter alone, in place of
gminsteps=0 with it; doc/design_notes.md), `signoff sim signoff/wharf_taps.toml compare --corner tt
-j 6` on the final commit ran all 40 draws: the output-split line's stage delay variance came out
0.492 of the starved line's, its worst-tap INL 0.138 tap against 0.217, and c8's sigma over mean
0.0134 (rise) and 0.0157 (fall) against 0.0211 and 0.0298, with the output-split line extracted,
the starved line on its schematic, and the starved line's input at 4.43 uA for a mean stage delay
0.06% from the output-split line's.

The bias bench reads the PMOS copy's drain-end margin at code 63 as 0.173, 0.050 and 0.265 V (in
saturation at every corner), with vn at 0.667, 0.692 and 0.664 V and vp at 0.466, 0.291 and
0.652 V there. The power at tt, code 36, divides into 135.12 uW for the line, 153.55 uW for the
tap flip-flops, 28.81 uW for bias and DAC (the 10 uA input counted from vdd), 31.95 uW for the
input buffers, gates and dummy flip-flops' inputs and 3.16 uW for the idle arbiter and its dummy.
`make power-table` gives the power in both ranges at the three corners (doc/datasheet.md).

The crossings of the supply, temperature and passive ranges that these corners leave out are run
by `make crossings`, outside CI, and their figures are in `doc/crossings.md`. On 7387d23 the
calibrations at the window's ends and at the fast, cold, high-supply crossing were run: the 20 ns
range locks at code 2 at ff, 85 C, 1.08 V, both ranges lock without pinning with ibias from 9.5 to
10.2 uA (the trim's arithmetic puts the pins at about 6.8% low and 3.6% high), and at ff, -20 C,
1.32 V with best-case passives the ranges lock at codes 25 and 10. The other crossing benches were
not run again on this circuit.

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines (`signoff help`). It
judges the benches against the locked limits in `signoff/wharf_taps.limits.toml`. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything which failed is on the pending
list, and the project is not signed off while any row stands there.

| Configuration | Judges |
|---|---|
| signoff/wharf_taps.toml | every row of the specification, on the extracted line and bias, the model, wt_cal's benches and flow, and three planted faults (the DAC's fixed switch off, tap1's route capacitor given its length, wt_cal's decision inverted) |
| signoff/wt_line.toml | the drawn line: DRC, LVS, extraction and its row tap_spread |
| signoff/wt_bias.toml | the drawn bias: DRC, LVS, extraction, its row bias_block_ratio and the layout fault |

`make test` also runs scripts/layout_rules.py on both layouts (LU.b and the wide-metal spaces,
doc/layout.md), and a violation fails it.

## Getting started

On a fresh machine, from a clone of this repository:

```
make setup calibrate    # a 5 ns calibration at the typical corner; prints the code and total_ns
make setup check        # the project's tests, then signoff run on each configuration
```

`make setup calibrate` first runs the model's two line runs (about 2 minutes), then the
calibration (about 30 minutes of CPU with the kit cells from their layout), and prints one line
with the calibrated total (total_ns, and the rising and falling edges apart), the final code,
the model's prediction of both (model_total_ns, model_code, model_error_pct) and the CPU time,
then a line for each row that cal_fast carries (function_tt, cal_fast, model_fast, lock_fast).
Its exit status is signoff sim's: 0 when the run finished and every one of those rows is met,
and 1 otherwise. On a clean clone of 4fdf59b, alone on the machine, it printed

```
cal_fast tt: total_ns=4.9744, total_rise_ns=4.981, total_fall_ns=4.9678, code=36, done_ns=1590.1, model_total_ns=5.0034, model_code=36, model_error_pct=0.584, model_fixed_ps=97.72, model_charge_ps=355.71, model_cpu_s=126, cpu_s=1894
row function_tt, met on the schematic: 4.9744 ns (at least 4.85, at most 5.15) at tt
row cal_fast, met on the schematic: 4.9744 ns (at least 4.85, at most 5.15) at tt
row model_fast, met on the schematic: 0.584 % (at most 2) at tt
row lock_fast, met on the schematic: 36 (at least 8, at most 59) at tt
Not a sign-off. Schematic of wt_dac, wt_arbiter; runs in build/signoff/wharf_taps.sim.cal_fast/spec
```

and exited with status 0, about 33 minutes after it started. "On the schematic" is signoff sim's
wording for a run outside `signoff run`; the line and bias in it are the extracted ones.

`bash .ci/run` runs the second command, which is what CI runs. `make setup` installs the Python
packages that the benches and tests import (numpy, scipy, pytest, and klayout where it is missing)
and checks that ngspice, Icarus, Verilator, Yosys, OpenROAD, OpenSTA and signoff are on the path.
Both commands build the layouts first (`make gds`), because the benches simulate their extracted
netlists.

## Ports of wt_top

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | input | 10 uA sourced into the pin |
| ref | input | reference clock, line input and arbiter timing |
| sample | input | clock of the tap flip-flops |
| rst_n | input | flip-flop reset, active low |
| range | input | 1 selects the 5 ns range, 0 the 20 ns range |
| trim5 to trim0 | input | trim code, from wt_cal |
| cal_en | input | enables the reference path and the arbiter |
| early | output | 1 when tap17 led rep |
| q0 to q15 | output | taps 1 to 16 as sampled |

wt_core is the same macro with one supply pin for each part, for the power bench.

## Calibration

Set range and ref first, then raise start, after holding it low for at least four reference
cycles after reset or a range change, so that its synchroniser has seen it low. wt_cal starts at
code 32 and tests one bit every 44 reference cycles in the 5 ns range or every 14 in the 20 ns
range. The early that decides a bit comes from the line edge launched four cycles before the
decision (the arbiter fires one period after the launch, and early then passes two synchroniser
stages), so that edge leaves the line input 200 ns after the code changed, when the bias has
settled. A search takes 7 waits, 308 or 98 cycles (1.54 or 1.96 us), and ends with done. start is
taken as a rising edge after reset, after done and after every range change, so a start left high
never restarts a search. After done wt_cal gates its own clock off.

After power-up, start must stay low until vdd and ibias have been present for 3 us, the time at
which the startup row reads the limiter currents settled (bias and DAC from 0 V). From power-up the
10 uA input charges the input mirror's gate line and the DAC units from 0 V, and a search started
sooner judges its first trial codes on an unsettled bias and can lock at a wrong code.

## Simulation time

Each bench run is one ngspice thread. We timed 100 ns of the first circuit's wt_top in the 5 ns
range at code 48 and tt, with the reference path running and the sampling clock held (`benches/rate.sp`, run with
`signoff sim` through a configuration that adds it as a bench), on the 8-core machine with other
runs beside it:

| Method | CPU for 100 ns | Line delay |
|---|---|---|
| gear, reltol 1e-4 | 138 s | 4.991 ns |
| gear, reltol 1e-3 | 61.5 s | 5.029 ns |
| trapezoidal, reltol 1e-3 | 73.5 s | 4.997 ns |

The trapezoidal method at 1e-3 reads the delay within 0.12% of gear at 1e-4 in about half the
time, so the calibration, settling and power benches use it. The stage, arbiter and bias benches,
which resolve picoseconds, stay at gear and 1e-4. The calibration bench uses a print step of
100 ps in the 20 ns range against 50 ps in the 5 ns range, which moved the slow line's delay by
0.05%, and keeps ngspice's trtol of 7, which d_cosim would cut to 1 for the whole run; at tt that
took a cal_fast run from 2800 s to 1971 s of CPU and moved its total by 0.19% (doc/design_notes.md).
The calibration deck damps the trapezoidal method slightly (xmu 0.49), because without it the
20 ns search at ss_cold once stopped on "timestep too small".

The table gives each bench's time in the CI run of a219618, the circuit of the results above but
for the stage deck's operating-point option and the comparison's input current, on 8 cores with
up to three scratch runs beside it for about a third of its spec check. The calibration and model
figures are the benches' own `cpu_s`, and the stage, power and compare figures ngspice's analysis
time, both CPU. The other decks print no CPU time, so their figure is the wall time of the run,
from its folder's files; with eight runs on eight cores that is close to its CPU time.

| Bench | tt | ss_cold | ff_hot | Sum |
|---|---|---|---|---|
| cal_fast (model's line runs, then 1.65 us with wt_cal), CPU | 2109 s | 1949 s | 2160 s | 103.6 min |
| of which the model's two line runs | 126 s | 121 s | 133 s | |
| cal_slow (model's line runs, then 2.35 us with wt_cal), CPU | 1427 s | 1399 s | 1472 s | 71.6 min |
| of which the model's two line runs | 122 s | 121 s | 130 s | |
| stage, 40 samples, CPU | 4087 s, 69 to 120 s a sample | | | 68.1 min |
| model, 2 samples, CPU | 250 s, 275 s | 253 s, 245 s | 262 s, 259 s | 25.7 min |
| compare, 40 samples, CPU | 3303 s, 62 to 138 s a sample | | | 55.1 min |
| power, CPU | 202 s | | | 3.4 min |
| settle_code, wall | 24.1 min | 23.6 min | 25.0 min | 72.7 min |
| settle_range, wall | 13.0 min | 12.8 min | 13.8 min | 39.6 min |
| arb_fast, wall | 5.6 min | 8.0 min | 10.4 min | 24.0 min |
| arb_slow, wall | 5.3 min | 11.7 min | 9.5 min | 26.5 min |
| bias, wall | 1.0 min | 1.2 min | 1.4 min | 3.6 min |
| startup, wall | 0.5 min | 0.7 min | 0.6 min | 1.8 min |
| sar_flow, wall | 1.4 min | | | 1.4 min |
| sum of the figures above | | | | 497.1 min |

That run took 81.5 minutes (4892 s) of wall time up to the end of signoff/wharf_taps.toml: 66.0
minutes (3958 s) for the spec check and 15.1 minutes (905 s) for the three planted faults, most of
it the model fault's model bench at three corners. It stopped there with SIGNOFF FAIL on the stage
rows' missing draw (now mended, doc/design_notes.md), so wt_bias.toml and wt_line.toml did not
run; they took 85 s after it in the CI run of 7387d23. That run took 96.9 minutes (5811 s), with
the five crossing calibrations and the six power-table runs of doc/crossings.md and doc/datasheet.md
beside it for about an hour, up to thirteen runs on eight cores; its spec check took 82.5 minutes
and its faults 12.4. Every bench run stays under the 45 minutes of CPU that one
run may take (cal_fast at 36.0 at most), and the model's line runs in the calibration benches
under their 3 minutes.

The calibration runs took 2993 to 3226 s of CPU in the CI run of ffaed98, on the same kit cells
from their layout, against 1949 to 2160 s here. The extracted bias now has 489 MOS devices; with
dummy devices at the mirror's row ends, seven-device vp legs and the copy legs already cut to four
devices it had 729, of the 1576 in the power bench's macro. ngspice spends most of a run in device
evaluation, so every bench's CPU follows the device count (doc/design_notes.md). The CI time is still above the 75 minutes that the
architecture aims at (signoff/pending, ci_time): the benches' CPU, about 500 minutes, takes at
least 62 minutes on eight cores however the runs are packed, and the planted faults run after
the spec check.

The CI run of ac9322d, whose circuits and benches are those of 8d5b56e, took 113.8 minutes (6826 s)
on a slower machine, against 72.5 minutes (4350 s) for that of 8d5b56e, and failed its spec check.
The part of its output that CI kept shows no figures from sar_flow and comparison draw 9 past its
4-minute limit; the lines that name the failed rows were not kept. The spec check of ac9322d, run
on its own on a clean clone (`signoff run signoff/wharf_taps.toml --only spec`, eight cores, empty
HOME), passed 22 of 22 in 74.6 minutes (4475 s): cal_fast 2293 to 2685 s of CPU (its model line
runs 152 to 180 s), cal_slow 1562 to 1735 s, wall times of arb_fast 7.8 to 12.9 minutes, arb_slow
7.5 to 13.4, settle_code 23.9 to 25.6, settle_range 11.1 to 12.2, power 3.6, sar_flow 1.5, bias 0.8
to 1.2 and startup 0.4 to 0.6, and the comparison's 40 draws up to 195 s each. The limits of
arb_fast, arb_slow, settle_code and compare are now 1.5 times those runs; the other benches' limits
already were at least that.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block (wt_line is typed out by scripts/gen_line.py) |
| layout/ | the klayout.db scripts that draw wt_line and wt_bias (`make gds`) |
| scripts/ | the line's netlist writer, the layout rule script, the layout picture script, the datasheet's plot scripts, the comparison's stage spread plot, and the check of the arbiter with the DAC's and the arbiter's kit cells from layout (`make arbiter-cells`) |
| rtl/ | wt_cal, and in rtl/sim its d_cosim wrapper and the lint settings for the kit's cell models |
| flow/ | wt_cal through the stock ORFS flow, with its constraints, timing and power steps |
| benches/ | ngspice decks and the calibration bench |
| wtmodel/ | the line model: edge timing of waveforms, INL, the block runs' decks, the stage-delay equations, the search and the Monte Carlo (doc/model.md) |
| tests/ | pytest cases and their synthetic waveforms (tests/cases/, with the script that writes them), the Icarus testbenches of wt_cal with the model's line table, the d_cosim bit-order check and the planted faults |
| signoff/ | the sign-off configuration, its benches, the locked limits copy, the pending list, and the crossings, sweep, power table and line-fit configurations |
| doc/ | datasheet, design review, design notes, layout, crossing runs, the logic |

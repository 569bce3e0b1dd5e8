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

Every row of the specification runs on the extracted line and bias, with every kit cell (the
flip-flops, buffers, gates and ties, and the inverters of the DAC and the arbiter) extracted from
the kit's own layout and the DAC and the arbiter on their schematics, and every locked transistor
row is met at every corner. The limits
are the specification's, rows marked "own" are the project's, and the rows marked pending are
listed in `signoff/pending` with their reasons.

The figures are from `bash .ci/run` on a clean clone of ffaed98, at tt (1.2 V, 25 C), ss_cold
(1.08 V, -20 C) and ff_hot (1.32 V, 85 C). It runs `signoff run` on signoff/wharf_taps.toml,
signoff/wt_bias.toml and signoff/wt_line.toml. wt_top carries the routes between the blocks as
capacitors from the floorplan in doc/layout.md. The model's figures come from its block runs at
each corner (doc/model.md): the line runs are extracted, its mismatch run's short lines schematic.

| Row | Limit | Source | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_tt, calibrated total, 5 ns range | 4.85 to 5.15 ns | extracted | 4.988 (code 36) |  |  | met |
| cal_fast, calibrated total, 5 ns range | 4.85 to 5.15 ns | extracted | 4.988 (code 36) | 4.991 (code 54) | 4.997 (code 26) | met |
| cal_slow, calibrated total, 20 ns range | 19.4 to 20.6 ns | extracted | 19.994 (code 9) | 20.121 (code 18) | 20.134 (code 14) | met |
| lock_fast (own), final code, 5 ns range | 8 to 59 | extracted | 36 | 54 | 26 | met |
| lock_slow (own), final code, 20 ns range | 8 to 59 | extracted | 9 | 18 | 14 | met |
| stage_sigma_fall, sigma over mean, 40 mismatch samples, code 36 | 0.03 | extracted | 0.0179 |  |  | met (see below) |
| stage_sigma_rise, sigma over mean, 40 mismatch samples, code 36 | 0.03 | extracted | 0.0154 |  |  | met (see below) |
| arb_fast, decision offset (latch part), code 36 | -10 to 10 ps | extracted | -0.93 (-0.93) | -0.34 (-0.14) | -0.21 (-0.50) | met |
| arb_slow, decision offset (latch part), code 9 | -10 to 10 ps | extracted | -0.74 (-1.00) | -2.75 (-1.17) | -0.29 (6.17) | met |
| inl, worst-tap INL after trim, 99th percentile, worse range, 2 samples | 0.5 tap | model | 0.212, 0.221 | 0.194, 0.203 | 0.208, 0.220 | met |
| settle_code, error 200 ns after a full-scale step | 1% | extracted | SETTLE_CODE |  |  | met |
| settle_range, error 200 ns after a range step, code 36 | 1% | extracted | SETTLE_RANGE |  |  | met |
| power, 5 ns range, 200 MHz, code 36 | 360 uW | extracted | 352.96 |  |  | met |
| model_fast, model against transistors, calibrated total (model's code) | 2% | model | 0.594% (36) | 0.401% (54) | 0.403% (27) | met |
| model_slow, the same, 20 ns range | 2% | model | 0.101% (9) | 0.089% (18) | 0.003% (14) | met |
| jitter (stretch), accumulated, 5 ns range, rms, estimate | 5 ps | model | 1.87 | 1.24 | 2.23 | met |
| sar_bench, Icarus bench failures | 0 | RTL | 0 |  |  | met |
| sar_reset, unknown outputs from reset on | 0 | RTL | 0 |  |  | met |
| sar_route, routing violations of wt_cal | 0 | flow | 0 |  |  | met |
| sar_setup, worst setup slack, slow and fast, 5% derate | 0 ns | flow | 0.929 |  |  | met |
| sar_hold, worst hold slack, slow and fast, 5% derate | 0 ns | flow | 0.115 |  |  | met |
| bias_ratio (own), limiter current ratio, error | 4.0 within 5% | extracted bias | 3.33% | 4.03% | 4.21% | met |
| startup (own), currents after a supply ramp, error | 1% | extracted bias | 0.0054% | 0.0076% | 0.0071% | met |
| compare_* (own, stretch), output-split against current-starved cell | see below | extracted and schematic | COMPARE | | | COMPARE_STATUS |
| tap_spread (own), worst two-stage delay against the mean | 1.5% | extracted wt_line | TAP_SPREAD | | | |
| bias_block_ratio (own), ratio error of the bias alone | 5% | extracted wt_bias | BIAS_BLOCK | | | |

VERDICT_PARAGRAPH

Two of the stage bench's 40 draws gave no figure in that run. Draw 39 found no operating point
from the hint that the stage deck carried for the previous bias (vn 0.74 V, where this bias sits
at 0.62 V), and draw 1 stopped two minutes into its transient without an error in its log. Run by
hand from the same decks (`ngspice -b` on the run folders' run.sp), draw 1 read 313.90 / 319.86 ps
(fall / rise) unchanged, and draw 39 with the bias's own levels as the hint read 311.18 / 319.53
ps, so benches/stage.sp now carries those levels. The figures above are the 38 draws of the CI run
with these two; the CI run of the next commit reads all 40 from the deck.

The INL in the 5 ns range read 0.106 and 0.104 tap at tt, 0.108 and 0.107 at ss_cold and 0.154
and 0.152 at ff_hot, and the 20 ns range gives the row's figure at every corner. The model's
spread of the calibrated total at 3 sigma, trim step included, is 0.53 to 0.99% of the period in
the 5 ns range and 1.24 to 1.61% in the 20 ns range. Of that, the six unshared cells spend 0.38 to
0.47% and 0.88 to 0.99%, and the 20 ns figure is still over the 0.85% that the calibration budget
gives them (signoff/pending, unshared_spread). Three attempts at larger limiters on the model
bench's short lines (doc/design_notes.md) brought it to 0.76 to 0.90% at tt on the previous cell,
but every one spread the current needed at the three corners past the 1.81 that codes 8 to 59
span, so the figure stands unmet at its best, the cell as built.

The stage bench's second set of 40 draws (seed 4101) was last run on the previous cell (0ed4296:
fall 0.0205, rise 0.0149) and not again on this one.

COMPARE_PARAGRAPH

The bias bench reads the PMOS copy's drain-end margin at code 63 as 0.158, 0.035 and 0.253 V (in
saturation at every corner), with vn at 0.666, 0.693 and 0.659 V and vp at 0.466, 0.289 and
0.654 V there. The power at tt, code 36, divides into 134.97 uW for the line, 153.93 uW for the
tap flip-flops, 28.92 uW for bias and DAC (the 10 uA input counted from vdd), 31.96 uW for the
input buffers, gates and dummy flip-flops' inputs and 3.19 uW for the idle arbiter and its dummy.
`make power-table` gives the power in both ranges at the three corners (doc/datasheet.md).

The crossings of the supply, temperature and passive ranges that these corners leave out are run
by `make crossings`, outside CI, and their figures are in `doc/crossings.md`. On the design of
80d81fc every figure held its limit there. On the current circuit the calibrations at the window's
ends and at the fast, cold, high-supply crossing were run: no lock code pins, the 20 ns range
locks at code 4 at ff, 85 C, 1.08 V, and both ranges lock with ibias from 9.5 to 10.4 uA. The other
crossing benches were not run again on this circuit.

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

`make setup calibrate` first runs the model's two line runs (about 4 minutes), then the
calibration (about 55 minutes of CPU with the kit cells from their layout), and prints one line
with the calibrated total (total_ns, and the rising and falling edges apart), the final code,
the model's prediction of both (model_total_ns, model_code, model_error_pct) and the CPU time,
then a line for each row that cal_fast carries (function_tt, cal_fast, model_fast, lock_fast).
Its exit status is signoff sim's: 0 when the run finished and every one of those rows is met,
and 1 otherwise. The same bench, run at tt beside the other corners on the circuit of ffaed98,
met all four rows (4.988 ns at code 36, model 5.018 ns at code 36). `make setup calibrate`
itself was not run again on this circuit.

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

The table gives each bench's time in the CI run of 7d5ea3b, beside seven other runs on 8 cores.
The calibration and model figures are the benches' own `cpu_s`, and the stage, power and compare
figures ngspice's analysis time, both CPU. The other decks print no CPU time, so their figure is the
wall time of the run, from its folder's files; with eight runs on eight cores that is close to its
CPU time.

| Bench | tt | ss_cold | ff_hot | Sum |
|---|---|---|---|---|
| cal_fast (model's line runs, then 1.65 us with wt_cal), CPU | 2059 s | 1887 s | 2160 s | 101.8 min |
| of which the model's two line runs | 147 s | 140 s | 153 s | |
| cal_slow (model's line runs, then 2.35 us with wt_cal), CPU | 1438 s | 1432 s | 1515 s | 73.1 min |
| of which the model's two line runs | 149 s | 167 s | 142 s | |
| stage, 40 samples, CPU | 3736 s, 69 to 130 s a sample | | | 62.3 min |
| model, 2 samples, CPU | 212 s, 223 s | 213 s, 204 s | 233 s, 219 s | 21.7 min |
| compare, 40 samples, CPU | 2363 s, 48 to 76 s a sample | | | 39.4 min |
| power, CPU | 171 s | | | 2.9 min |
| settle_code, wall | 18.0 min | 17.4 min | 18.9 min | 54.3 min |
| settle_range, wall | 8.8 min | 8.4 min | 9.6 min | 26.8 min |
| arb_fast, wall | 5.8 min | 7.0 min | 7.1 min | 19.9 min |
| arb_slow, wall | 6.0 min | 9.8 min | 6.9 min | 22.7 min |
| bias, wall | 0.8 min | 0.8 min | 0.8 min | 2.4 min |
| startup, wall | 0.3 min | 0.5 min | 0.3 min | 1.1 min |
| sar_flow, wall | 1.2 min | | | 1.2 min |
| sum of the figures above | | | | 429.6 min |

The whole `bash .ci/run` took 68.9 minutes (4134 s) of wall time and 462.2 minutes of CPU (user
and system, from `time`), with nothing else running on the machine, inside the 75 minutes aimed
at. signoff starts the runs in the order of the rows, so settle_code, whose row follows the
model's, started 37 minutes in and ended 57 minutes in, and the spec check took 56.5 minutes. The
planted faults run after it, one corner at a time, and took 11.0 minutes, most of it the model
fault's three corners of the model bench. Every bench run stays under the 45 minutes of CPU that
one run may take (cal_fast at 36.0 at most), and the model's line runs in the calibration benches
under their 3 minutes.

The run before it, on 35633e2, took 80.9 minutes and 516.6 minutes of CPU, with the model's 20 ns
line runs 128 ns long (178 to 191 s for the two in cal_slow, over their 3 minutes, so they were
shortened) and each bench 5 to 20% slower than here, so the machine's own speed moves CI by about
as much as the 75-minute aim leaves. The CI time of 45 minutes once planned cannot hold with six
full calibrations of 24 to 36 minutes each and the faults run after the spec check: the benches'
CPU alone, 430 to 460 minutes, takes at least 54 to 58 minutes on eight cores however the runs are
packed, so CI is held to the architecture's budget of 75 minutes aimed at and 90 at most.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block (wt_line is typed out by scripts/gen_line.py) |
| layout/ | the klayout.db scripts that draw wt_line and wt_bias (`make gds`) |
| scripts/ | the line's netlist writer, the layout rule script, the layout picture script, the datasheet's plot scripts and the comparison's stage spread plot |
| rtl/ | wt_cal, and in rtl/sim its d_cosim wrapper and the lint settings for the kit's cell models |
| flow/ | wt_cal through the stock ORFS flow, with its constraints, timing and power steps |
| benches/ | ngspice decks and the calibration bench |
| wtmodel/ | the line model: edge timing of waveforms, INL, the block runs' decks, the stage-delay equations, the search and the Monte Carlo (doc/model.md) |
| tests/ | pytest cases and their synthetic waveforms (tests/cases/, with the script that writes them), the Icarus testbenches of wt_cal with the model's line table, the d_cosim bit-order check and the planted faults |
| signoff/ | the sign-off configuration, its benches, the locked limits copy, the pending list, and the crossings, sweep, power table and line-fit configurations |
| doc/ | datasheet, design review, design notes, layout, crossing runs, the logic |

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

Every row of the specification runs on the extracted line and bias (the DAC, the arbiter and the
kit cells on their schematics), and every locked transistor row is met at every corner. The limits
are the specification's, rows marked "own" are the project's, and the rows marked pending are
listed in `signoff/pending` with their reasons.

The figures are from `bash .ci/run` on a clean clone of 80d81fc, at tt (1.2 V, 25 C), ss_cold
(1.08 V, -20 C) and ff_hot (1.32 V, 85 C). It runs `signoff run` on signoff/wharf_taps.toml,
signoff/wt_bias.toml and signoff/wt_line.toml. wt_top carries the routes between the blocks as
capacitors from the floorplan in doc/layout.md.

| Row | Limit | Source | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_tt, calibrated total, 5 ns range | 4.85 to 5.15 ns | extracted | 5.006 (code 39) |  |  | met |
| cal_fast, calibrated total, 5 ns range | 4.85 to 5.15 ns | extracted | 5.006 (code 39) | 5.019 (code 56) | 5.033 (code 30) | met |
| cal_slow, calibrated total, 20 ns range | 19.4 to 20.6 ns | extracted | 20.136 (code 9) | 20.024 (code 19) | 19.998 (code 15) | met |
| lock_fast (own), final code, 5 ns range | 8 to 59 | extracted | 39 | 56 | 30 | met |
| lock_slow (own), final code, 20 ns range | 8 to 59 | extracted | 9 | 19 | 15 | met |
| stage_sigma_fall, sigma over mean, 40 mismatch samples, code 39 | 0.03 | extracted | 0.0190 |  |  | met |
| stage_sigma_rise, sigma over mean, 40 mismatch samples, code 39 | 0.03 | extracted | 0.0149 |  |  | met |
| arb_fast, decision offset (latch part), code 39 | -10 to 10 ps | extracted | 0.87 (0.67) | 0.21 (0.42) | -0.25 (-0.56) | met |
| arb_slow, decision offset (latch part), code 9 | -10 to 10 ps | extracted | -0.01 (-0.41) | -1.20 (-0.02) | -0.18 (3.23) | met |
| settle_code, error 200 ns after a full-scale step | 1% | extracted | 0.224 | 0.407 | 0.177 | met |
| settle_range, error 200 ns after a range step, code 39 | 1% | extracted | 0.098 | 0.151 | 0.113 | met |
| power, 5 ns range, 200 MHz, code 39 | 360 uW | extracted | 332.9 |  |  | met |
| bias_ratio (own), limiter current ratio, error | 4.0 within 5% | extracted bias | 2.74% | 3.89% | 4.29% | met |
| startup (own), currents after a supply ramp, error | 1% | extracted bias | 0.0036% | 0.0046% | 0.0014% | met |
| sar_bench, Icarus bench failures | 0 | RTL | 0 |  |  | met |
| tap_spread (own), worst two-stage delay against the mean | 1.5% | extracted wt_line | 0.82% | 0.77% | 0.91% | met |
| bias_block_ratio (own), ratio error of the bias alone | 5% | extracted wt_bias | 2.55% | 3.89% | 4.13% | met |
| inl, jitter, model_fast, model_slow | | model | not built | | | pending |
| sar_reset, sar_route, sar_setup, sar_hold | | RTL and flow | not built | | | pending |

The verdicts were SIGNOFF OPEN for wharf_taps (15 of 22 items, the 7 open ones on the pending
list) and SIGNOFF PASS for wt_bias and wt_line, and both planted faults were caught.

The stage bench was also run on a second set of 40 draws, `signoff sim signoff/wharf_taps.toml
stage --corner tt --seed 4101` on 0ed4296 (the same circuit and benches as 80d81fc): the fall read
0.0205 and the rise 0.0149 of their means (296 to 323 ps and 312 to 330 ps). Both draw sets keep
the fall within the 2.4% that the stage's share of the calibration budget allows.

The output-split cell is compared with a current-starved inverter of the same four devices
(spice/wt_csi.spice) at matched mean delay, in the stretch rows compare_* of
signoff/wharf_taps.toml. Over 40 draws at tt the output-split line's stage delay variance came out
0.55 of the starved line's, and its worst-tap INL 0.132 tap against 0.238, with the output-split
line extracted and the starved line on its schematic (`signoff sim signoff/wharf_taps.toml compare
--corner tt` on 8d2c5a4, doc/design_notes.md).

The bias bench reads the PMOS copy's drain-end margin at code 63 as 0.172, 0.046 and 0.274 V (in
saturation at every corner), with vn at 0.665, 0.696 and 0.651 V and vp at 0.480, 0.304 and
0.671 V there. The power at tt divides into 137.1 uW for the line, 120.2 uW for the tap
flip-flops, 35.8 uW for bias and DAC (the 10 uA input counted from vdd), 36.6 uW for the input
buffers, gates and dummy flip-flops' inputs and 3.2 uW for the idle arbiter and its dummy.

The crossings of the supply, temperature and passive ranges that these corners leave out are run
by `make crossings`, outside CI, and their figures are in `doc/crossings.md`. On the design of
80d81fc every figure held its limit there, and no lock code pinned at 0 or 63 (the 20 ns range
locks at code 4 at ff, 85 C, 1.08 V).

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

`make setup calibrate` first runs the model's two line runs (about 3 minutes), then the
calibration (about 45 minutes of CPU), and prints the final code, the calibrated total and the
model's prediction of both (model_code, model_total_ns, model_error_pct).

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

The table gives each bench's time in the CI run of 80d81fc, beside seven other runs on 8 cores.
The calibration figures are the benches' own `cpu_s`, and the stage and power figures ngspice's
analysis time, both CPU. The other decks print no CPU time, so their figure is the wall time of
the run, from its folder's files; with eight runs on eight cores that is close to its CPU time.

| Bench | tt | ss_cold | ff_hot | Sum |
|---|---|---|---|---|
| cal_fast (1.65 us with wt_cal), CPU | 2974 s | 2702 s | 3039 s | 145.3 min |
| cal_slow (2.35 us with wt_cal), CPU | 1866 s | 1688 s | 1862 s | 90.3 min |
| stage, 40 samples, CPU | 6203 s, 155 s a sample | | | 103.4 min |
| power, CPU | 234 s | | | 3.9 min |
| settle_code, wall | 34.0 min | 31.7 min | 34.1 min | 99.8 min |
| settle_range, wall | 14.9 min | 13.6 min | 15.6 min | 44.1 min |
| arb_fast, wall | 9.7 min | 11.8 min | 13.2 min | 34.7 min |
| arb_slow, wall | 11.9 min | 16.4 min | 13.2 min | 41.5 min |
| bias, wall | 0.9 min | 1.0 min | 1.0 min | 2.9 min |
| startup, wall | 0.6 min | 0.5 min | 0.6 min | 1.7 min |
| sum of the figures above | | | | 567.5 min |

The whole `bash .ci/run` took 90.4 minutes (5423 s) of wall time and 558.5 minutes of CPU (user
and system, from `time`). `make crossings` was started beside it 69 minutes in and ran at normal
priority for 13 minutes, then at nice 19, so the run was somewhat slower than CI alone. signoff
starts the runs in the order of the rows, so settle_code started 49 to 52 minutes in, once the
calibrations had freed their cores, and its last run ended 86 minutes in. That is over the 75
minutes aimed at and at the 90 allowed, and cal_fast is over the 45 minutes of CPU that one bench
run may take; both stay on the pending list (ci_time, bench_cpu).

The run before the routes, the larger NMOS limiter and the mirror's dummies (`bash .ci/run` on
83b5586) took 64 minutes, with cal_fast at 2117 to 2448 s and cal_slow at 1444 to 1596 s of CPU,
settle_code at 20.7 to 22.5 minutes and the stage at 85 s a sample. The extracted bias has 600 MOS
devices with its 230 dummy fingers against 386 without them, beside 156 in the line and 576 in the
18 kit flip-flops. On the bias alone, one bias_block run at tt took 11 to 13 s without the dummies
and 16 to 21 s with them (three runs each, beside other runs, doc/design_notes.md).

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
| signoff/ | the sign-off configuration, its benches, the locked limits copy, the pending list, and the crossings, sweep and line-fit configurations |
| doc/ | datasheet, design review, design notes, layout, crossing runs, the logic |

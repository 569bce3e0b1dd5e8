# wharf-taps datasheet

wharf-taps is a 16-tap delay line for the time-to-digital converter of an all-digital
synthesizer, built as a hard macro on IHP SG13G2 with sg13_lv devices. After calibration the
sixteen stages from tap0 to tap16 span one reference period within 3%, either 5 ns against a
200 MHz reference or 20 ns against 50 MHz. The macro (wt_top) holds the line, its bias and trim
DAC, the sixteen sampling flip-flops and the arbiter that compares the line with the reference.
The search logic (wt_cal) is a separate SystemVerilog block that runs on the reference clock and
sets the 6-bit trim code.

Each stage is an output-split inverter. Its switching pair sits at the rails and its current
limiters next to the output, so every edge ramps from the rail at the limiter current and the
stage delay follows the bias current. The trim DAC sets that current from 0.70 to 1.50 times
nominal in 63 steps, and the range pin switches bias legs for a 4:1 step in current between the
two ranges.

The figures are from the sign-off run of 7d5ea3b (`bash .ci/run` on a clean clone) unless a
section names another run, and from `make sweep` on 9558b56, whose circuit is the same. Figures marked "extracted" come from
the extracted line (wt_line) and bias mirror (wt_bias), with every kit cell extracted from the
kit's own layout, the DAC and the arbiter on their schematics, and the routes between the blocks
as capacitors from the floorplan.

## Operating conditions

| Parameter | Value |
|---|---|
| supply (vdd) | 1.08 to 1.32 V, 1.2 V typical |
| temperature | -20 to 85 C |
| bias input (ibias) | 10 uA sourced into the pin (the benches use a 10 MOhm source impedance), 9.5 to 10.4 uA run (see below) |
| reference (ref) | 200 MHz in the 5 ns range, 50 MHz in the 20 ns range, 50% duty cycle |

The sign-off corners are tt (1.2 V, 25 C), ss_cold (ss, 1.08 V, -20 C, worst-case passives) and
ff_hot (ff, 1.32 V, 85 C, best-case passives). Other crossings of supply, temperature and
passives are covered once by `make crossings` and reported in doc/crossings.md.

The trim window is also the macro's tolerance to its bias input. The 5 ns range needs the most
current at ss_cold, where it locks at code 54, and the 20 ns range the least at ff, 85 C, 1.08 V,
where it locks at code 4. Calibrations at those two ends locked at code 59 with ibias 5% low
(9.5 uA) and at code 2 with ibias 4% high (10.4 uA), so both ranges lock without pinning at 0 or 63
over 9.5 to 10.4 uA. By the trim's arithmetic (55 fixed units and 63 steps) the codes would pin at
about 7.6% low and 7.3% high, so the bias source should hold 10 uA within about 7% over supply,
temperature and process (`make crossings`, doc/crossings.md).

## Ports

wt_top:

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | input | 10 uA bias current, sourced into the pin |
| ref | input | reference clock; its edges enter the line and time the arbiter |
| sample | input | clock of the tap flip-flops |
| rst_n | input | flip-flop reset, active low |
| range | input | 1 selects the 5 ns range, 0 the 20 ns range |
| trim5 to trim0 | input | trim code, from wt_cal |
| cal_en | input | enables the reference path and the arbiter, from wt_cal |
| early | output | 1 when tap17 led rep, so the line is too fast |
| q0 to q15 | output | taps 1 to 16 as sampled on sample |

wt_cal:

| Port | Direction | Description |
|---|---|---|
| clk | input | the reference clock, ref |
| rst_n | input | reset, active low |
| start | input | a rising edge starts a search |
| range | input | the same level as wt_top's range |
| early | input | from wt_top |
| trim[5:0] | output | trim code, to wt_top |
| cal_en | output | high while a search runs, to wt_top |
| done | output | high after a search has ended |

Every cell of the line inverts, so taps of one parity carry the reference edge and taps of the
other its complement. With ref's rising edge entering the line, the odd taps rise and the even
taps fall. A thermometer code is therefore read from q0 to q15 with every second bit (q1, q3 and
so on) inverted. tap0 carries a dummy flip-flop, so c0 has the load of every tap and c1 sees the
same input ramp as the stages after it.

## Ranges

| range pin | Period | Reference | Stage delay at lock | Wait per trial code | Search |
|---|---|---|---|---|---|
| 1 | 5 ns | 200 MHz | 312.5 ps | 44 cycles (220 ns) | 308 cycles (1.54 us) |
| 0 | 20 ns | 50 MHz | 1.25 ns | 14 cycles (280 ns) | 98 cycles (1.96 us) |

Both ranges use the same sixteen taps. The range pin switches bias legs, which changes the
limiter current 4:1 for the same trim code, and sets the search's wait. A range change clears done
and cal_en, and wt_cal then waits for start, because the new reference may not have arrived yet.
The line must be calibrated again after every range change.

## Calibration

The procedure is:

1. Set range and run ref at the matching rate.
2. After reset or a range change, hold start low for at least four reference cycles, so that
   wt_cal's synchroniser has seen it low.
3. Raise start. wt_cal takes the edge about three reference cycles later, raises cal_en and runs
   the search.
4. Wait for done, 308 reference cycles (1.54 us) in the 5 ns range or 98 (1.96 us) in the 20 ns
   range after start's edge is taken. The trim code then holds, cal_en falls and wt_cal stops its
   own clock.

wt_cal starts at code 32 and decides one bit at a time, from bit 5 to bit 0. Each trial code is
held for one wait (44 or 14 cycles), so that the edge that decides it leaves the line input
200 ns after the code changed, when the bias has settled. The arbiter compares tap17 of one
reference edge with the reference path's copy of the next, and early then passes two synchroniser
stages. Six decisions and a final wait make seven waits, after which done rises.

start is taken as a rising edge only, after reset, after done and after every range change, so a
start left high never restarts a search. A new search needs start low and then high again. The
trim code is static after done, so the macro does not follow later changes of supply or
temperature until the next search. While a search runs, the line's delay steps with each trial
code, and tap samples taken before done are not calibrated.

![Calibration trace](cal_trace.png)

The plot shows the calibration runs at tt of cal_fast and cal_slow on the circuit of ffaed98
(extracted line and bias, kit cells from their layout). The upper panels give the trim code, the
lower ones the delay from tap0 to tap16 of every rising and falling edge, with the 3% band
shaded. In the 5 ns range the search visits 32, 48, 40, 36, 38, 37 and 36 and locks at 36
(4.988 ns), and in the 20 ns range it visits 32, 16, 8, 12, 10 and 9 and locks at 9 (19.994 ns). In the first 0.1 us of each trace the line settles from its operating
point, before the search begins. The plot is drawn from the runs' waves.txt after `signoff run`:

```
python3 scripts/plot_cal_trace.py doc/cal_trace.png build/signoff/wharf_taps/spec/cal_fast/tt \
    build/signoff/wharf_taps/spec/cal_slow/tt
```

## Untrimmed delay

This section belongs to the circuit before the kit cells came from their layout (PMOS switch 4u,
mirror at 112 fingers) and has not been run again on the current one, whose calibrated locks are
given under Results. The total delay tap0 to tap16 without calibration, from `make sweep` on
9558b56 (extracted line and bias, the mean of one rising and one falling edge, the sixth reference
edge in the 5 ns range and the third in the 20 ns range):

| Corner | 5 ns range, codes 0 / 32 / 63 | 20 ns range, codes 0 / 32 / 63 |
|---|---|---|
| tt | 7.477 / 5.340 / 4.356 ns | 23.47 / 15.51 / 12.10 ns |
| ss_cold | 8.580 / 6.050 / 4.864 ns | 25.98 / 17.85 / 13.77 ns |
| ff_hot | 7.207 / 4.975 / 4.003 ns | 25.15 / 16.41 / 12.44 ns |

At code 32, where every search starts, the untrimmed line misses the period by -0.5 to +21% in
the 5 ns range and by -22 to -11% in the 20 ns range over the three corners. At every corner code 0
is slower and code 63 faster than the period in both ranges, so the period lies inside the trim
range, and with steps of about 1% a code lands within the band. The tightest end is the 5 ns range
at ss_cold, where code 63 is 2.7% faster than the period. The sign-off run locked at codes 30 to 56
in the 5 ns range and 9 to 19 in the 20 ns range, inside the window of 8 to 59 that the project
holds every lock code to. The sweep takes its edges soon after the operating point and reads about
1% more than the calibrated runs at the same code, so it puts the lock 0.3 to 2.3 codes above the
calibrated one (doc/design_notes.md, which also gives all nine codes).

![Delay against trim code](delay_code.png)

The plot is drawn by `python3 scripts/plot_delay_code.py build/sweep.log doc/delay_code.png` from
the same run, with the 3% band around each target shaded.

## Results

Every row of the specification, from the sign-off run of 7d5ea3b at the three corners, which
read SIGNOFF PASS. The
limits are the specification's, and rows marked "own" are the project's. "Extracted" means the
extracted line and bias with the rest on schematics, as above. A row's single figure at tt is a
row that the specification asks at the typical corner only.

| Row | Limit | Source | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_tt, calibrated total, 5 ns range | 4.85 to 5.15 ns | extracted | 5.006 (code 39) | | | met |
| cal_fast, calibrated total, 5 ns range | 4.85 to 5.15 ns | extracted | 5.006 (code 39) | 5.019 (code 56) | 5.033 (code 30) | met |
| cal_slow, calibrated total, 20 ns range | 19.4 to 20.6 ns | extracted | 20.136 (code 9) | 20.024 (code 19) | 19.998 (code 15) | met |
| lock_fast (own), final code, 5 ns range | 8 to 59 | extracted | 39 | 56 | 30 | met |
| lock_slow (own), final code, 20 ns range | 8 to 59 | extracted | 9 | 19 | 15 | met |
| stage_sigma_fall, sigma over mean, 40 mismatch draws, code 39 | 0.03 | extracted | 0.0190 | | | met |
| stage_sigma_rise, sigma over mean, 40 mismatch draws, code 39 | 0.03 | extracted | 0.0149 | | | met |
| arb_fast, decision offset (latch part), code 39 | -10 to 10 ps | extracted | 0.87 (0.67) | 0.21 (0.42) | -0.25 (-0.56) | met |
| arb_slow, decision offset (latch part), code 9 | -10 to 10 ps | extracted | -0.01 (-0.41) | -1.20 (-0.02) | -0.18 (3.23) | met |
| settle_code, error 200 ns after a full-scale code step | 1% | extracted | 0.224% | 0.407% | 0.177% | met |
| settle_range, error 200 ns after a range step, code 39 | 1% | extracted | 0.098% | 0.151% | 0.113% | met |
| power, 5 ns range, 200 MHz, code 39 | 360 uW | extracted | 332.9 uW | | | met |
| bias_ratio (own), limiter current ratio between ranges, error | 4.0 within 5% | extracted bias | 2.74% | 3.89% | 4.29% | met |
| startup (own), limiter currents after a supply ramp, error | 1% | extracted bias | 0.0036% | 0.0046% | 0.0014% | met |
| sar_bench, failures of the Icarus bench of wt_cal | 0 | RTL | 0 | | | met |
| tap_spread (own), worst two-stage delay against the mean | 1.5% | extracted wt_line | 0.82% | 0.77% | 0.91% | met |
| bias_block_ratio (own), ratio error of the bias alone | 5% | extracted wt_bias | 2.55% | 3.89% | 4.13% | met |
| inl, worst-tap INL after trim, 99th percentile, worse range, 2 samples | 0.5 tap | model | 0.212, 0.224 | 0.199, 0.223 | 0.202, 0.201 | met |
| jitter (stretch), accumulated line jitter, 5 ns range, estimate | 5 ps rms | model | 1.99 | 1.27 | 2.40 | met |
| model_fast, model against transistors, calibrated total | 2% | model | 0.110% | 0.195% | 0.105% | met |
| model_slow, the same, 20 ns range | 2% | model | 0.028% | 0.955% | 0.082% | met |
| sar_reset, unknown outputs of wt_cal from reset on | 0 | RTL | 0 | | | met |
| sar_route, routing violations of wt_cal in the stock flow | 0 | flow | 0 | | | met |
| sar_setup, worst setup slack at slow and fast, 5% derate | 0 ns | flow | 0.929 | | | met |
| sar_hold, worst hold slack at slow and fast, 5% derate | 0 ns | flow | 0.115 | | | met |

The arbiter's offset is tap16 of one edge minus tap0 of the next at the spacing where the decision
flips, so it holds both the latch and any difference between the line and the reference path.
The figure in parentheses is the latch's own part. A second set of 40 mismatch draws of the stage
bench (seed 4101, on 0ed4296, the same circuit) read 0.0205 for the fall and 0.0149 for the rise.

The spread of the stage delay of both cells over mismatch is drawn in the comparison below.

## Power

At tt in the 5 ns range, with ref and sample at 200 MHz, the trim at code 36 (the typical lock)
and the arbiter idle (cal_en low), the macro draws 352.96 uW with every kit cell extracted from
the kit's own layout (power bench, extracted line and bias, DAC and arbiter on their schematics).
The 10 uA bias input is counted as drawn from vdd.

| Part | Power |
|---|---|
| line, cs and c0 to c17 (the reference path is idle) | 134.97 uW |
| 16 tap flip-flops | 153.93 uW |
| bias and DAC | 28.92 uW |
| input buffers, input gates and the dummy flip-flops' inputs | 31.96 uW |
| arbiter, idle, and the squarer dummy on tap17 | 3.19 uW |
| total | 352.96 uW |

`make power-table` runs the same deck in both ranges at the three corners, each at the lock code
of its calibration, with ref and sample at the range's rate. These are its runs on the circuit of
ffaed98, started by hand with the target's commands as the lock codes came in:

| Range, corner | Code | Line | Flip-flops | Bias and DAC | Buffers and gates | Arbiter | Total |
|---|---|---|---|---|---|---|---|
| 5 ns, tt | 36 | 134.97 | 153.93 | 28.92 | 31.96 | 3.19 | 352.96 uW |
| 5 ns, ss_cold | 54 | 113.68 | 117.85 | 26.92 | 25.37 | 2.37 | 286.19 uW |
| 5 ns, ff_hot | 26 | 171.50 | 217.09 | 31.53 | 39.67 | 5.71 | 465.51 uW |
| 20 ns, tt | 9 | 29.07 | 41.45 | 26.04 | 7.97 | 1.23 | 105.75 uW |
| 20 ns, ss_cold | 18 | 21.88 | 30.93 | 23.94 | 6.32 | 0.58 | 83.65 uW |
| 20 ns, ff_hot | 14 | 44.23 | 74.11 | 29.88 | 9.94 | 3.75 | 161.91 uW |

The switched parts scale with the rate and the square of the supply, and ff_hot adds its leakage,
most of it in the flip-flops. The bias and DAC draw about the same in both ranges, because the
trim current flows in both.

## Layout

The line and the bias mirror are drawn. The DAC, the arbiter, the flip-flops and the gates are
placed on paper around them (doc/layout.md), and their routes are carried as capacitors.

| Block | Size |
|---|---|
| wt_line, the line and the reference path in two rows of 3.2 um cells | 67.68 x 23.14 um |
| wt_bias, the mirror, its legs and the range switches, common-centroid with dummies | 168.4 x 138.2 um |

![wt_line](wt_line.png)

![wt_bias](wt_bias.png)

## Model figures

The Python model (doc/model.md) takes its stage delay, per-tap error, stage sigma and noise from
block runs at each corner, emulates the search on 4000 mismatch draws and reads the INL after
trim. The figures below are from the model bench of the sign-off run of 7d5ea3b, two mismatch
samples at each corner (extracted line and bias for the line runs, schematic cells for the short
lines of the mismatch run); each cell gives both samples.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| worst-tap INL after trim, 99th percentile, 5 ns range | 0.5 tap | 0.119, 0.123 | 0.101, 0.109 | 0.158, 0.159 |
| the same, 20 ns range | 0.5 tap | 0.212, 0.224 | 0.199, 0.223 | 0.202, 0.201 |
| INL without draws, 5 ns / 20 ns | | 0.039 / 0.060 | 0.030 / 0.048 | 0.083 / 0.048 |
| accumulated jitter, 5 ns range, rms (stretch, estimate) | 5 ps | 1.99 | 1.27 | 2.40 |
| stage sigma over mean from the short lines, 5 ns, rise / fall | | 1.2-1.6% / 1.6-2.1% | 1.0-1.3% / 1.5-1.9% | 1.4-1.7% / 1.4-1.7% |
| the same, 20 ns range | | 2.3-3.0% / 3.1-3.9% | 2.0-2.7% / 3.1-4.3% | 2.4-2.9% / 2.9-3.4% |
| calibrated total over mismatch, 3 sigma, 5 ns range | | 0.80-0.82% | 0.73-0.82% | 0.88% |
| the same, 20 ns range | | 1.59-1.62% | 1.31-1.43% | 1.48-1.49% |
| of which the six unshared cells, 5 ns / 20 ns | 0.85% | 0.53-0.56% / 1.01-1.06% | 0.45-0.50% / 0.96-1.09% | 0.50-0.51% / 0.95-0.96% |

The calibrated spread holds the trim step as well as the unshared cells (cs, c0 and c17 against rs,
r1 and r2), whose draws the search cannot see. In the 20 ns range the unshared cells spend about 1%
of the period at 3 sigma, more than the 0.85% that the calibration budget gives them, because the
limiters run at lower overdrive there. With the trim step the whole spread stays under 1.7%, inside
the 3% row, and the unshared cells' part stands on the pending list as unshared_spread, unmet at
the figures above: limiters large enough for 0.85% add so much to the fast range's fixed delay that
the lock codes leave the 8 to 59 window (three attempts on the model bench's short lines, schematic
cell, doc/design_notes.md). At ss_cold
the model bench's one-code line puts the 5 ns lock at code 63 (the two-code fit of the calibration
bench puts it at 56, as do the transistors), so that corner's 5 ns spread is read at code 63.

The jitter is an estimate: one stage's output noise at its switching point, integrated from
200 MHz to 100 GHz, over its output slope, for sixteen independent stages. ngspice has no
periodic noise analysis, and noise below the reference frequency, which would make about 16 ps
from 1 MHz, is a wander of the delay rather than jitter between edges.

The model's prediction of the calibrated total, from two line runs in each calibration bench,
is compared with the transistors in the rows model_fast and model_slow (Results). In the sign-off
run it predicted codes 40, 56 and 30 (5 ns) and 9, 19 and 15 (20 ns) at tt, ss_cold and ff_hot,
against the calibrations' 39, 56 and 30 and 9, 19 and 15, and calibrated totals within 0.2% of
theirs, but for 0.96% in the 20 ns range at ss_cold, where the model's short line run had not
quite settled (doc/model.md).

## Comparison with the current-starved cell

The output-split cell is compared with a current-starved inverter of the same four devices at
the same sizes (wt_csi, limiters at the rails, switching pair at the output), in a line of its own
with the same flip-flop loads and routes. At code 39 and 10 uA the starved cell ran 177 ps a stage
against 323 ps, so its bias takes 4.97 uA to match the mean stage delay (323.6 against 323.8 ps
over the 40 samples). From `signoff sim signoff/wharf_taps.toml compare --corner tt -j 3` on
8d2c5a4, 40 mismatch samples at tt, the output-split line and both biases extracted and the
starved line on its schematic with the route estimates:

| Figure (stretch rows) | Limit | Output-split | Current-starved |
|---|---|---|---|
| c8 rise, sigma over mean | 0.03 | 0.0142 | 0.0175 |
| c8 fall, sigma over mean | 0.03 | 0.0201 | 0.0258 |
| worst-tap INL, largest of 40 | 0.5 tap | 0.132 | 0.238 |
| stage delay variance over mean squared within a line, output-split over starved | 0.9 | 0.552 | |

The output-split cell shows 34 to 45% less normalised variance (0.55 within the line, 0.61 to
0.66 from c8 alone), inside the 10 to 50% less that the reference report expects ("Design and
Simulation of a Tunable Low-Power CMOS Delay Line Using Current-Starved Inverter Cells in eSim",
section "Expected Outcome/outputs"). The starved line's INL is larger mostly because its rise and
fall differ by 17% against 4%. The within-line ratio leaves out the bias chain, which moves every
cell of a sample alike, while the c8 figures include it.

![Stage delay over mismatch](stage_spread.png)

## Power of wt_cal

wt_cal runs through the kit's stock OpenROAD flow (doc/logic.md): 168 cells, 25 of them
flip-flops, in 2645 um2, with no routing violation and setup and hold slack of 0.929 and 0.351 ns
at the slow corner and 1.552 and 0.115 ns at the fast corner, with a 5% derate. Its power, from
OpenSTA on the routed netlist with its parasitics at the typical corner and the activity of a
gate-level simulation, with ref at 200 MHz (`signoff sim signoff/wharf_taps.toml sar_flow` on
e430d6f):

| State | Power |
|---|---|
| during a 5 ns search (1.54 us) | 422 uW, about 0.65 nJ a search |
| after done, clock gated | 3.22 uW, nearly all the clock gate's own clock input, 0.032 uW of leakage |

In normal use the macro and wt_cal together draw 332.9 + 3.2 = 336.1 uW at tt in the 5 ns range.

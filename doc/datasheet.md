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

The figures are from the sign-off run of 7387d23 (`bash .ci/run` on a clean clone) unless a
section names another run. Figures marked "extracted" come from the extracted line (wt_line) and
bias mirror (wt_bias), with the kit cells that wt_top and the line place (flip-flops, buffers,
gates and ties) extracted from the kit's own layout, the DAC and the arbiter on their schematics,
and the routes between the blocks as capacitors from the floorplan. The kit cells inside the DAC
and the arbiter come from the kit's SPICE netlist, which has none of their wiring (signoff/pending,
arbiter_dac_kit_cells); with them extracted the arbiter's offset at tt moved by 0.02 ps in the 5 ns
range and 1.4 ps in the 20 ns range (`make arbiter-cells`, doc/design_notes.md).

## Operating conditions

| Parameter | Value |
|---|---|
| supply (vdd) | 1.08 to 1.32 V, 1.2 V typical |
| temperature | -20 to 85 C |
| bias input (ibias) | 10 uA sourced into the pin (the benches use a 10 MOhm source impedance), 9.5 to 10.2 uA run (see below) |
| reference (ref) | 200 MHz in the 5 ns range, 50 MHz in the 20 ns range, 50% duty cycle |

The sign-off corners are tt (1.2 V, 25 C), ss_cold (ss, 1.08 V, -20 C, worst-case passives) and
ff_hot (ff, 1.32 V, 85 C, best-case passives). Other crossings of supply, temperature and
passives are covered once by `make crossings` and reported in doc/crossings.md.

The trim window is also the macro's tolerance to its bias input. The 5 ns range needs the most
current at ss_cold, where it locks at code 55, and the 20 ns range the least at ff, 85 C, 1.08 V,
where it locks at code 2. Calibrations at those two ends locked at code 60 with ibias 5% low
(9.5 uA) and at code 1 with ibias 2% high (10.2 uA), so both ranges lock without pinning at 0 or 63
over 9.5 to 10.2 uA. By the trim's arithmetic (55 fixed units and 63 steps) the codes would pin at
about 6.8% low and 3.6% high, so the bias source should hold 10 uA within -6.8% and +3.6% over
supply, temperature and process (`make crossings` commands on 7387d23, doc/crossings.md). The
window is not centred between those ends: the 20 ns range at tt locks at code 8, the end of the
window that the project holds the sign-off corners to, and the bias's settling after the worst
code step keeps the current from falling further (doc/design_notes.md).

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
   wt_cal's synchroniser has seen it low. After power-up, hold it low until vdd and ibias have
   been present for 3 us, the time at which the startup row (Results) reads the limiter currents
   settled. The bias comes up from 0 V, and a search started sooner judges its first trial codes
   on an unsettled bias and can lock at a wrong code.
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

The plot shows the calibration runs at tt of cal_fast and cal_slow in the sign-off run of 7387d23
(extracted line and bias, kit cells from their layout). The upper panels give the trim code, the
lower ones the delay from tap0 to tap16 of every rising and falling edge, with the 3% band
shaded. In the 5 ns range the search visits 32, 48, 40, 36, 38, 37 and 36 and locks at 36
(4.974 ns), and in the 20 ns range it visits 32, 16, 8, 12, 10, 9 and 8 and locks at 8 (20.013 ns). In the first 0.1 us of each trace the line settles from its operating
point, before the search begins. The plot is drawn from the runs' waves.txt after `signoff run`:

```
python3 scripts/plot_cal_trace.py doc/cal_trace.png build/signoff/wharf_taps/spec/cal_fast/tt \
    build/signoff/wharf_taps/spec/cal_slow/tt
```

## Untrimmed delay

This section belongs to the circuit before the kit cells came from their layout (PMOS switch 4u,
mirror at 112 fingers, seven-device vp legs) and has not been run again on the current one, whose calibrated locks are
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

Every row of the specification, from the sign-off run of 7387d23 at the three corners, which
read SIGNOFF PASS. The limits are the specification's, and rows marked "own" are the project's.
"Extracted" means the extracted line and bias with the rest on schematics, as above. A row's single
figure at tt is a row that the specification asks at the typical corner only.

| Row | Limit | Source | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_tt, calibrated total, 5 ns range | 4.85 to 5.15 ns | extracted | 4.974 (code 36) | | | met |
| cal_fast, calibrated total, 5 ns range | 4.85 to 5.15 ns | extracted | 4.974 (code 36) | 4.986 (code 55) | 5.020 (code 24) | met |
| cal_slow, calibrated total, 20 ns range | 19.4 to 20.6 ns | extracted | 20.013 (code 8) | 20.157 (code 18) | 20.180 (code 11) | met |
| lock_fast (own), final code, 5 ns range | 8 to 59 | extracted | 36 | 55 | 24 | met |
| lock_slow (own), final code, 20 ns range | 8 to 59 | extracted | 8 | 18 | 11 | met |
| stage_sigma_fall, sigma over mean, 40 mismatch draws, code 36 | 0.03 | extracted | 0.0181 | | | met |
| stage_sigma_rise, sigma over mean, 40 mismatch draws, code 36 | 0.03 | extracted | 0.0177 | | | met |
| arb_fast, decision offset (latch part), code 36 | -10 to 10 ps | extracted | 1.11 (0.85) | -0.46 (-0.21) | -0.33 (-0.62) | met |
| arb_slow, decision offset (latch part), code 9 | -10 to 10 ps | extracted | 1.42 (1.27) | -1.97 (-0.31) | -1.45 (-25.37) | met |
| settle_code, error 200 ns after a full-scale code step | 1% | extracted | 0.604% | 0.930% | 0.455% | met |
| settle_range, error 200 ns after a range step, code 36 | 1% | extracted | 0.159% | 0.258% | 0.139% | met |
| power, 5 ns range, 200 MHz, code 36 | 360 uW | extracted | 352.59 uW | | | met |
| bias_ratio (own), limiter current ratio between ranges, error | 4.0 within 5% | extracted bias | 2.77% | 3.81% | 3.41% | met |
| startup (own), limiter currents 3 us after the start of a 1 us supply ramp, error | 1% | extracted bias | 0.0052% | 0.0077% | 0.0004% | met |
| sar_bench, failures of the Icarus bench of wt_cal | 0 | RTL | 0 | | | met |
| tap_spread (own), worst two-stage delay against the mean, the line alone under diode replicas with 1 pF on vp and vn (over 1.5% in wt_top on its own bias) | 1.5% | extracted wt_line | 1.03% | 0.86% | 1.03% | met on the line alone |
| bias_block_ratio (own), ratio error of the bias alone | 5% | extracted wt_bias | 2.77% | 3.82% | 3.36% | met |
| inl, worst-tap INL after trim, 99th percentile, worse range, 2 samples | 0.5 tap | model | 0.287, 0.325 | 0.204, 0.243 | 0.305, 0.340 | met |
| jitter (stretch), accumulated line jitter, 5 ns range, estimate | 5 ps rms | model | 1.75 | 1.28 | 2.17 | met |
| model_fast, model against transistors, calibrated total | 2% | model | 0.584% | 0.339% | 0.257% | met |
| model_slow, the same, 20 ns range | 2% | model | 0.315% | 0.292% | 0.010% | met |
| sar_reset, unknown outputs of wt_cal from reset on | 0 | RTL | 0 | | | met |
| sar_route, routing violations of wt_cal in the stock flow | 0 | flow | 0 | | | met |
| sar_setup, worst setup slack at slow and fast, 5% derate | 0 ns | flow | 0.929 | | | met |
| sar_hold, worst hold slack at slow and fast, 5% derate | 0 ns | flow | 0.115 | | | met |

The arbiter's offset is tap16 of one edge minus tap0 of the next at the spacing where the decision
flips, so it holds both the latch and any difference between the line and the reference path.
The figure in parentheses is the latch's own part. The stage bench's second set of 40 mismatch
draws (seed 4101) was last run on an earlier cell (0ed4296: 0.0205 for the fall, 0.0149 for the
rise).

The spread of the stage delay of both cells over mismatch is drawn in the comparison below.

## Power

At tt in the 5 ns range, with ref and sample at 200 MHz, the trim at code 36 (the typical lock)
and the arbiter idle (cal_en low), the macro draws 352.59 uW with the kit cells of wt_top and the
line extracted from the kit's own layout (power bench in the sign-off run of 7387d23, extracted
line and bias, DAC and arbiter on their schematics). The 10 uA bias input is counted as drawn
from vdd.

| Part | Power |
|---|---|
| line, cs and c0 to c17 (the reference path is idle) | 135.12 uW |
| 16 tap flip-flops | 153.55 uW |
| bias and DAC | 28.81 uW |
| input buffers, input gates and the dummy flip-flops' inputs | 31.95 uW |
| arbiter, idle, and the squarer dummy on tap17 | 3.16 uW |
| total | 352.59 uW |

`make power-table` runs the same deck in both ranges at the three corners, each at the lock code
of its calibration in the sign-off run, with ref and sample at the range's rate. These are its
runs on a clean clone of 7387d23 (`make power-table`, the codes given as POWER_POINTS on the
command line as the Makefile now holds them, beside that sign-off run):

| Range, corner | Code | Line | Flip-flops | Bias and DAC | Buffers and gates | Arbiter | Total |
|---|---|---|---|---|---|---|---|
| 5 ns, tt | 36 | 135.12 | 153.55 | 28.81 | 31.95 | 3.16 | 352.59 uW |
| 5 ns, ss_cold | 55 | 113.75 | 117.80 | 26.79 | 25.37 | 2.36 | 286.08 uW |
| 5 ns, ff_hot | 24 | 171.52 | 217.14 | 31.33 | 39.67 | 5.75 | 465.40 uW |
| 20 ns, tt | 8 | 29.07 | 41.49 | 25.89 | 7.97 | 1.23 | 105.66 uW |
| 20 ns, ss_cold | 18 | 21.88 | 30.93 | 23.80 | 6.32 | 0.58 | 83.51 uW |
| 20 ns, ff_hot | 11 | 44.23 | 74.71 | 29.73 | 9.93 | 3.76 | 162.36 uW |

The switched parts scale with the rate and the square of the supply, and ff_hot adds its leakage,
most of it in the flip-flops. The bias and DAC draw about the same in both ranges, because the
trim current flows in both. The power stays above the 330 uW that the architecture's budget aims
at: the flip-flops' share is the kit cells' own.

## Layout

The line and the bias mirror are drawn. The DAC, the arbiter, the flip-flops and the gates are
placed on paper around them (doc/layout.md), and their routes are carried as capacitors.

| Block | Size |
|---|---|
| wt_line, the line and the reference path in two rows of 3.2 um cells | 67.68 x 23.14 um |
| wt_bias, the mirror, its legs and the range switches, common-centroid with dummies | 168.4 x 142.7 um |

![wt_line](wt_line.png)

![wt_bias](wt_bias.png)

## Model figures

The Python model (doc/model.md) takes its stage delay, per-tap error, stage sigma and noise from
block runs at each corner, emulates the search on 4000 mismatch draws and reads the INL after
trim. The figures below are from the model bench of the sign-off run of 7387d23, two mismatch
samples at each corner (extracted line and bias for the line runs, schematic cells for the short
lines of the mismatch run); each cell gives both samples.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| worst-tap INL after trim, 99th percentile, 5 ns range | 0.5 tap | 0.130, 0.153 | 0.107, 0.126 | 0.199, 0.222 |
| the same, 20 ns range | 0.5 tap | 0.287, 0.325 | 0.204, 0.243 | 0.305, 0.340 |
| INL without draws, 5 ns / 20 ns | | 0.064 / 0.151 | 0.043 / 0.077 | 0.123 / 0.173 |
| accumulated jitter, 5 ns range, rms (stretch, estimate) | 5 ps | 1.75 | 1.28 | 2.17 |
| stage sigma over mean from the short lines, 5 ns, rise / fall | | 1.3-1.9% / 1.4-1.7% | 1.0-1.5% / 1.4-1.7% | 1.6-2.2% / 1.3-1.6% |
| the same, 20 ns range | | 2.9-3.2% / 2.7-3.7% | 2.2-2.7% / 2.8-3.7% | 2.9-3.4% / 2.7-3.6% |
| calibrated total over mismatch, 3 sigma, 5 ns range | | 0.84-0.89% | 0.55-0.66% | 1.07-1.09% |
| the same, 20 ns range | | 1.54-1.72% | 1.23-1.40% | 1.44-1.62% |
| of which the six unshared cells, 5 ns / 20 ns | 0.85% | 0.45-0.59% / 0.93-1.14% | 0.41-0.52% / 0.82-1.06% | 0.49-0.64% / 0.92-1.15% |

The calibrated spread holds the trim step as well as the unshared cells (cs, c0 and c17 against rs,
r1 and r2), whose draws the search cannot see. In the 20 ns range the unshared cells spend about 1%
of the period at 3 sigma, more than the 0.85% that the calibration budget gives them, because the
limiters run at lower overdrive there. With the trim step the whole spread stays under 1.8%, inside
the 3% row, and the unshared cells' part stands on the pending list as unshared_spread, unmet at
the figures above: limiters large enough for 0.85% add so much to the fast range's fixed delay that
the lock codes leave the 8 to 59 window (three attempts on the model bench's short lines, schematic
cell, doc/design_notes.md). At ss_cold
the model bench's one-code line puts the 5 ns lock at code 63 (the two-code fit of the calibration
bench puts it at 55, as do the transistors), so that corner's 5 ns spread is read at code 63.

The jitter is an estimate: one stage's output noise at its switching point, integrated from
200 MHz to 100 GHz, over its output slope, for sixteen independent stages. ngspice has no
periodic noise analysis, and noise below the reference frequency, which would make about 16 ps
from 1 MHz, is a wander of the delay rather than jitter between edges.

The model's prediction of the calibrated total, from two line runs in each calibration bench,
is compared with the transistors in the rows model_fast and model_slow (Results). In the sign-off
run it predicted codes 36, 55 and 25 (5 ns) and 8, 19 and 11 (20 ns) at tt, ss_cold and ff_hot,
against the calibrations' 36, 55 and 24 and 8, 18 and 11, and calibrated totals within 0.6% of
theirs (doc/model.md).

## Comparison with the current-starved cell

The output-split cell is compared with a current-starved inverter of the same four devices at
the same sizes (wt_csi, limiters at the rails, switching pair at the output), in a line of its own
with the same flip-flop loads and routes, on its own copy of wt_bias at code 39. Its bias input
takes 4.43 uA to match the mean stage delay (0.06% apart over the 40 samples). From `signoff sim
signoff/wharf_taps.toml compare --corner tt -j 6` on the final commit, after the sign-off run of
7387d23, in which one draw found no operating point (doc/design_notes.md), 40 mismatch samples at
tt, the output-split line and both biases extracted and the starved line on its schematic with the
route estimates:

| Figure (stretch rows) | Limit | Output-split | Current-starved |
|---|---|---|---|
| c8 rise, sigma over mean | 0.03 | 0.0134 | 0.0211 |
| c8 fall, sigma over mean | 0.03 | 0.0157 | 0.0298 |
| worst-tap INL, largest of 40 | 0.5 tap | 0.138 | 0.217 |
| stage delay variance over mean squared within a line, output-split over starved | 0.9 | 0.492 | |

The output-split cell shows about half the normalised variance within the line (0.49) and 0.28 to
0.40 of it from c8 alone, more than the 10 to 50% less that the reference report expects ("Design
and Simulation of a Tunable Low-Power CMOS Delay Line Using Current-Starved Inverter Cells in
eSim", section "Expected Outcome/outputs"). The starved line's INL is larger mostly because its
rise and fall differ more (c8 at 282 to 306 ps rising and 323 to 373 ps falling over the draws,
against 318 to 337 and 299 to 320 ps). The within-line ratio leaves out the bias chain, which
moves every cell of a sample alike, while the c8 figures include it.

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

In normal use the macro and wt_cal together draw 352.6 + 3.2 = 355.8 uW at tt in the 5 ns range.

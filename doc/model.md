# Line model

The model (wtmodel/) predicts what the transistor runs are too long to show: the worst-tap INL
after trim over many mismatch draws, the calibrated delay's spread, and the accumulated jitter.
It takes every parameter from short block simulations at the corner in question, and it is
checked against the transistors on the calibrated total of every calibration run.

## Equations

A stage's delay is a fixed part plus the time that its limiter current needs to swing the output
to mid-supply:

    t(code) = t_fixed + C V / I(code),     I(code) = I_unit (55 + code)

so the C V / I part, given at code 0, scales with 55 / (55 + code). The line's total, tap0 to
tap16, is sixteen stages. Each cell's delay is multiplied by its tap's systematic error and by its
own random draw:

    d_k = t(code) (1 + s_k,edge) (1 + e_k,dir)

s_k,edge is cell k's error against the line's mean stage, taken from a line run for each edge at
tap0 (rise and fall alternate along the line, the ends differ, and the kicks on vp and vn repeat
every period). e_k,dir is a normal draw with the stage sigma of the cell's output direction
(the rising output is set by the PMOS limiter and the falling one by the NMOS limiter). The six
unshared cells (cs, c0 and c17 on the line, rs, r1 and r2 on the reference path) draw their own
e and carry no systematic error, because twins are drawn alike.

The search is emulated as wt_cal runs it: code 32 first, then bit 5 to bit 0, each bit cleared
when the line is early. The arbiter's decision compares the line path (cs, c0, c1 to c16, c17)
with the reference path (rs, r1, r2) plus one period, averaged over both edges, against the
latch's offset. The calibrated total is the mean of both edges' totals at the final code, and
the INL is read from the tap times with an end-point fit from tap0 to tap16, in units of the mean
stage, worst over taps and both edges.

The DAC is taken as ideal units (55 fixed plus the binary code), and the latch offset as zero in
the Monte Carlo. The arbiter benches hold the whole decision offset, latch and paths, within
1.2 ps at every corner (README), a hundredth of a trim step.

## Block runs

| Run | Where | What it gives |
|---|---|---|
| wt_top at codes 32 and 56 (5 ns) or 12 and 36 (20 ns), 60 or 140 ns from the operating point, plain models | cal_fast, cal_slow (model_error_pct) and line_fit (make sar-table) | t_fixed and C V / I by a least-squares fit |
| wt_top at code 40 (5 ns) and 16 (20 ns), same length, plain models | model | s_k for both edges, the total and tap8's slope, from which t_fixed and C V / I are split |
| four short lines, every cell its own instance, on the plain models and on the sample's draw | model | the stage sigma of each output direction in each range |
| one stage at its switching point with its load, .noise | model | the output noise, for the jitter |

The line runs switch the reference path off and hold the sampling clock, as the calibration
bench does, and their kit flip-flops load every tap. From the operating point the kicks on vp and
vn pull the line's total down over 100 ns or more, by a near-constant step an edge at first and
geometrically later. Each run is long enough for the steps to shrink, and the remaining tail of
the last three edges is added (wtmodel/line_model.py, `settled`).

In the model bench one code a range suffices for INL and spread. There the C V / I part at that
code is half the supply over tap8's slope at mid-supply, and the fixed part is the rest. At tt
this split gave a fixed part of 105 ps in the 5 ns range, against 105 ps from the two-code fit of
line_fit, and 115 ps in the 20 ns range against 172 ps, so the model bench's step in the 20 ns
range reads about 6% large, which makes its spread a little pessimistic.

The short lines carry a gate, cs, c0, the measured cells c1 to c5 and c6 as their load, each tap
with a kit flip-flop and a tap route of 0.96 fF, on one bias at the run's code. Each line has its
own reference and buffer, launched a quarter period after the one before, so that about two edges
are in flight at a time as in the line at lock. The same deck runs on the plain models, and each
cell's draw is its delay against its plain delay, less the mean ratio of all cells, which is the
bias's own draw. Four lines of five cells give 20 draws of each output direction per range and
sample. The short lines are schematic cells (wt_osi), while the line runs are the extracted
wt_line.

## Jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is
an estimate. One stage is held at its switching point (the input where its output sits at
mid-supply, from a DC sweep), with the next stage, a kit flip-flop and a tap route on its output,
and `.noise` integrates its output noise from 200 MHz to 100 GHz. The stage's jitter is that
noise over the output slope at mid-supply, and sixteen independent stages add in power:

    jitter = sqrt(16) v_noise / (dv/dt)

Noise below the reference frequency moves every edge of a period alike. It is a wander of the
calibrated delay rather than jitter between edges, and it is left out. Integrated from 1 MHz the
same stage read 11.2 mV against 1.4 mV, most of it below 200 MHz, where the output node at the
switching point has its pole, which would make 16 ps.

## Results

From `signoff sim signoff/wharf_taps.toml model --corner CORNER -j 2` on 3c240c2 (the tree of
3c240c2 for tt), two mismatch samples at each corner, extracted line and bias, schematic short
lines. The INL is the 99th percentile of 4000 draws of the model's Monte Carlo (seed 20261226),
and the spreads are three sigma of the same draws, as a share of the period.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
RESULTS_TABLE

The model's code and calibrated total against the transistors, from the line_fit runs of
`make sar-table` on 6166a73 (the same circuit) and the calibration runs of the CI run of
80d81fc:

| Corner | 5 ns: model code, total | 5 ns: transistors | 20 ns: model code, total | 20 ns: transistors |
|---|---|---|---|---|
| tt | 40, 5.000 ns | 39, 5.006 ns | 9, 20.140 ns | 9, 20.136 ns |
| ss_cold | 57, 5.002 ns | 56, 5.019 ns | 20, 20.001 ns | 19, 20.024 ns |
| ff_hot | 30, 5.040 ns | 30, 5.033 ns | 15, 20.018 ns | 15, 19.998 ns |

The rows model_fast and model_slow hold the same comparison, made inside each calibration bench
from its own block runs, to 2%.

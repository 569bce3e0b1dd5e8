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
| wt_top at codes 32 and 56 (5 ns) or 12 and 36 (20 ns), 52 or 112 ns from the operating point, plain models | cal_fast, cal_slow (model_error_pct) and line_fit (make sar-table) | t_fixed and C V / I by a least-squares fit |
| wt_top at code 40 (5 ns) and 16 (20 ns), same length, plain models | model | s_k for both edges, the total and tap8's slope, from which t_fixed and C V / I are split |
| four short lines, every cell its own instance, on the plain models and on the sample's draw | model | the stage sigma of each output direction in each range |
| one stage at its switching point with its load, .noise | model | the output noise, for the jitter |

The line runs switch the reference path off and hold the sampling clock, as the calibration
bench does, and their kit flip-flops load every tap. From the operating point the kicks on vp and
vn pull the line's total down over 100 ns or more, by a near-constant step an edge at first and
geometrically later. Each run is long enough for the steps to shrink, and the remaining tail of
the last three edges is added (wtmodel/line_model.py, `settled`).

In the model bench one code a range suffices for INL and spread. There the C V / I part at that
code is half the supply over tap8's slope at mid-supply, and the fixed part is the rest. In the
sign-off run of 7d5ea3b at tt this split gave a fixed part of 104 ps in the 5 ns range, against 106
ps from the calibration bench's two-code fit, and 114 ps in the 20 ns range against 173 ps, so the
model bench's step in the 20 ns range reads about 6% large, which makes its spread a little
pessimistic.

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

From the model bench in `bash .ci/run` on a clean clone of 7d5ea3b, two mismatch samples at each
corner (seeds 1 and 2), extracted line and bias,
schematic short lines. The INL is the 99th percentile of 4000 draws of the model's Monte Carlo
(seed 20261226), and the spreads are three sigma of the same draws, as a share of the period.
Each cell gives the two samples.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst-tap INL after trim, 5 ns range, tap | 0.119, 0.123 | 0.101, 0.109 | 0.158, 0.159 |
| worst-tap INL after trim, 20 ns range, tap (row inl, limit 0.5) | 0.212, 0.224 | 0.199, 0.223 | 0.202, 0.201 |
| INL of the line without draws, 5 ns / 20 ns, tap | 0.039 / 0.060 | 0.030 / 0.048 | 0.083 / 0.048 |
| stage sigma, 5 ns range, rise / fall | 1.63 / 1.59%, 1.25 / 2.09% | 1.27 / 1.46%, 0.97 / 1.90% | 1.65 / 1.38%, 1.44 / 1.68% |
| stage sigma, 20 ns range, rise / fall | 2.98 / 3.12%, 2.33 / 3.92% | 2.68 / 3.14%, 2.00 / 4.27% | 2.87 / 2.91%, 2.35 / 3.41% |
| calibrated total, 3 sigma, 5 ns range | 0.80%, 0.82% | 0.73%, 0.82% | 0.88%, 0.88% |
| calibrated total, 3 sigma, 20 ns range | 1.59%, 1.62% | 1.31%, 1.43% | 1.48%, 1.49% |
| six unshared cells alone, 3 sigma, 5 ns / 20 ns | 0.53 / 1.01%, 0.56 / 1.06% | 0.45 / 0.96%, 0.50 / 1.09% | 0.50 / 0.95%, 0.51 / 0.96% |
| accumulated jitter, 5 ns range (stretch row, limit 5 ps) | 1.99 ps | 1.27 ps | 2.40 ps |
| model bench CPU | 212 s, 223 s | 213 s, 204 s | 233 s, 219 s |

The one-code split of the model bench put the 5 ns lock at code 63 at ss_cold, where the two-code
fit and the transistors put it at 56, so that corner's 5 ns spread is read at code 63, where the
step is smallest.

The model's prediction against the transistors, each from the calibration bench's own two line
runs and its transistor run in the same CI run (rows model_fast and model_slow, limit 2%):

| Corner | 5 ns: model code, total | transistors | error | 20 ns: model code, total | transistors | error |
|---|---|---|---|---|---|---|
| tt | 40, 5.0009 ns | 39, 5.0064 ns | 0.110% | 9, 20.1304 ns | 9, 20.1361 ns | 0.028% |
| ss_cold | 56, 5.0290 ns | 56, 5.0192 ns | 0.195% | 19, 20.2155 ns | 19, 20.0242 ns | 0.955% |
| ff_hot | 30, 5.0383 ns | 30, 5.0330 ns | 0.105% | 15, 20.0145 ns | 15, 19.9980 ns | 0.082% |

The model's two line runs took 140 to 153 s of CPU in cal_fast and 142 to 167 s in cal_slow,
against the 3 minutes allowed. In the CI run of 35633e2 the 20 ns runs were 128 ns long and took
178 to 191 s. The shorter runs left the 20 ns line at ss_cold about 1% slower in the model than
settled, which puts the model's total there 0.955% above the transistors' (0.118% with 128 ns).

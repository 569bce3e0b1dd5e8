# Design notes

Each failure met while designing, with its cause and the fix. Figures are from schematic runs at
the typical corner unless a note says otherwise.

## Long limiters made the cell slow

A first cell sized its limiters for matching alone (about 2 um2 each) and gave stage delays near
1 ns at the fast range's current. The limiter's own channel charge hangs on the output node and is
swung with it at every edge, so a large limiter is a large load. The limiters are now 2.4u/0.24u
(PMOS) and 0.6u/0.4u (NMOS), and the switching devices stay small. The matching that the limiters
give up is made up in the bias legs, whose area is not on the signal path.

## The time step was capped by the print step

A first line deck with `.tran 2p 12n` took 68 s of CPU for 12 ns of the line with its flip-flops.
ngspice caps its largest internal step at the print step, so the run took a point every 2 ps. With
`.tran 50p` the same deck took 12.5 s and moved the total delay by 0.2%.

## A tolerance set before reset was lost

The rate deck first set `option reltol` inside its loop and then called `reset`, which restores the
deck's options, so both passes ran at the default tolerance. The option is now set after `reset`.

## Bias legs at the limiter's length did not scale 4:1

Single long legs at the limiters' channel length gave range ratios between 4.7 and 8, because the
diode runs at a larger Vds than the limiter and the short-channel devices' output conductance does
not cancel. Each leg is now a series stack of short devices (PMOS 8 x 3.6u/0.36u, NMOS
13 x 1.5u/0.68u), whose unit length was chosen so that the ratio comes out near 4.0 over the trim
range. The stacks also give the leg the gate area that matching needs (10.4 and 13.3 um2).

## The delay rose only 2.5 times for the 4:1 range step

The first cell (switches 1.0u and 0.5u) took 0.32 ns a stage at 40 uA a limiter and 0.79 ns at
10 uA, with the bias held by ideal diode copies of the limiters (scratch runs at tt). With the
bias and DAC in place, the slow range spanned 18.3 ns at code 0 and 10.2 ns at code 63, so it could
not reach 20 ns at all. A probe in series with one NMOS limiter showed 30 uA during the output ramp
against 40 uA of bias, and 9.2 uA against 10 uA in the slow range. The switch in series with the
limiter's source takes more of its Vgs at the larger current, and the idle limiter dumps the charge
of its source node into the output at every edge. Both cost the fast range more than the slow one.

The switches are now 4u and 2u in two fingers each, and every bias leg carries a copy of the cell's
switch scaled by the leg ratio, so vp and vn carry the same drop. With ideal diode copies the ratio
of slow to fast stage delay rose from 2.45 to 3.13. Larger switches gave 3.34 at six times the
first width, but needed 55 uA a limiter for 312.5 ps. With the bias and DAC in place the line spans
8.47 to 4.66 ns in the fast range and 29.3 to 14.3 ns in the slow range over the codes at tt, which
puts the lock codes near 50 and 27. At ss_cold the fast range reads 5.50 ns at code 63, so the
current is still to be re-centred over the corners.

## Bias legs retuned for the stronger switch

With the replica switch in each leg, stacks of 9 and 15 devices gave 45 uA a limiter at code 32,
because a longer stack needs more gate voltage for the same leg current and so raises the limiter
current. The stacks are now 7 (PMOS) and 12 (NMOS) devices, which give 35.6 and 37.3 uA at code 32
and range ratios from 3.84 to 4.01 at tt.

## The delay moves for tens of ns after any operating point

A line started from its operating point at a fixed code ran 1.8% slower on its first edge than
15 ns later, and crept by another 0.3% over the next 200 ns. The limiters' source nodes float
between edges and kick vn and vp through their gate capacitance, and the operating point does not
hold the periodic level of those nodes. A settling bench that took its final value from the third
edge after an operating point read 1.1% where the settled line had moved 0.2%. The settling
benches now take the final value from edges launched 60 ns or more after the start, and the stage
bench measures the fourth edges.

## The calibration run passed the 30-minute limit

The first calibration run (gear, reltol 1e-3, with five other runs on the machine) had not
finished after the 30 minutes that signoff allows a run. The rate deck (benches/rate.sp, 100 ns of
wt_top at code 48, tt) then read the line's delay at 4.991 ns with gear at 1e-4, 5.029 ns with gear
at 1e-3 and 4.997 ns with the trapezoidal method at 1e-3. The long benches now run the trapezoidal
method at 1e-3, and a calibration at tt takes about 21 minutes of CPU.

## Where a calibration run spends its CPU

We ran wt_top at a fixed code with the calibration deck's stimuli and options (cal_en high, the
sampling clock held), 150 ns in the fast range at code 48 and 400 ns in the slow range at code 25,
at tt, as a scratch command bench through `signoff sim`. The delay is tap0 to tap16 at mid-supply,
averaged over the last 8 rising and 8 falling edges, and we took a change only if it moved that
delay by less than 0.1%. With the deck's settings (trapezoidal, reltol 1e-3, print step 50 ps,
default solver) device evaluation took 59 of the fast run's 68 s and the matrix factor 6 s. The
CPU time of one iteration varied by 40% with the other runs on the machine, so the table gives
ngspice's iteration count as well.

| Change | Fast range delay | Iterations | Slow range delay | Iterations |
|---|---|---|---|---|
| none (deck's settings) | 5.0057 ns | 15872 | 20.184 ns | 30849 |
| KLU solver | +0.000% | 15879 | with 100 ps, as 100 ps alone | 20135 |
| print step 100 ps | +1.42% | 13424 | +0.051% | 20144 |
| print step 200 ps | +3.06% | 13901 | +0.27% | 17373 |
| largest step 2 ns, print step 50 ps | +2.45% | 32660 | +4.8% | 18727 |
| print step 25 ps | -0.49% | 24290 | -0.016% | 52611 |
| trtol 14 | +0.017% | 15713 | -0.006% | 30636 |
| reltol 2e-3 | +0.015% | 15489 | | |
| vntol 1e-5 | +0.000% | 15730 | | |
| abstol 1e-10 | +0.000% | 15857 | | |

In the fast range the print step's cap, and not the trapezoidal method's own error control, holds
the delay. At 100 ps the steps grow to about 70 ps and the delay moves by 1.4%, so the fast range
keeps 50 ps. The slow range's edges are four times slower, and there 100 ps moves the delay by
0.05% with a third fewer iterations. The tolerances change the iteration count by 2.5% at most, and
the deck already saves only its ten probes. KLU takes the same steps as the default solver and
factors the matrix in 2.4 s against 5.9 s, or 2.9 s against 13.8 s with the machine full, where
the default solver slows down most.

The calibration deck first took KLU in both ranges and a 100 ps print step in the slow range.
Side by side on the full machine, the fixed-code runs took 83 s against 105 s (fast) and 104 s
against 185 s (slow). In the first sign-off run with these settings, cal_slow at ff_hot stopped at
193 ns with 'timestep too small' (time step 1.25e-22 s). The same deck, rerun by hand to 400 ns,
stopped at the same point with KLU and a 100 ps step, and ran on without KLU, and with KLU at a
50 ps step. KLU saves only the matrix factor, about a tenth of a run, so it was dropped, and the
slow range keeps its 100 ps print step.

Note that the fast range's delay at a 25 ps print step reads 0.49% below the one at 50 ps, so the
fast calibration's total carries an error of at least that size from the time step. Removing it
would about double the run's CPU, and it has not been done.

## The PMOS copy leaves saturation at ss_cold, code 63

With the first cell, at ss_cold and code 63 the NMOS range ratio read 3.68 against 4.0. The NMOS limiter needs vn near
0.82 V there, so the PMOS copy that feeds the vn diode has only 0.26 V across it while its
overdrive is about 0.35 V. The rule that vn stays below 0.9 V is not enough at 1.08 V. Wider
limiters on both sides, with their legs, now lower vn and the PMOS overdrive together (see the
note on larger limiters below).

## The arbiter's SR latch added hysteresis

NAND2 inputs hung straight on the StrongARM outputs gave an offset that depended on the SR latch's
starting state (about 9 ps in the fast range and 60 ps in the slow range). The latch outputs now
drive kit inverters, and the SR latch is built from NOR2 cells, so both starting states give the
same offset.

## The squarer's trip level had to come down

A first inverter with a static trip of 0.7 V clocked the latch near 0.95 V in the fast range,
because the squarer's own delay adds ramp before the clock rises. The first inverter is now close
to balanced (static trip about 0.57 V), which makes the latch sample near 0.79 V in the fast range
and 0.64 V in the slow range at tt. The sampling level now differs between the ranges.

## The search model missed its reset at time zero

With rst_n held low from time zero, the Verilator model inside d_cosim saw no falling edge and did
not reset, so in the slow range its gated clock never woke. The library is built with
`--x-initial-edge`, which makes the initial low level act as an edge.

## The slow-range search never started

The first slow-range calibration ended with trim still at 32 and no done. The start synchroniser
leaves reset high, so that a start held high through reset is not taken as an edge, and the bench
raised start one reference cycle after reset. The synchroniser never saw start low, which is the
behaviour that the start rule asks for. The bench now raises start four and a half reference
cycles after reset, and the calibration procedure asks for start to be low for at least four
reference cycles after reset and after a range change.

## Pulses died in the slow line after a range change

A range step from slow to fast read a delay of 10.35 ns against 5.34 ns, because pulses sent at
the new 200 MHz rate just after the change died in the line, which was still slow, and tap16 then
had one edge fewer than tap0. The range bench now runs ref at the old period until the change, as
a user would, and finds tap16's edge near the final delay after its tap0 edge instead of by
counting edges.

## Mismatch draws lost the operating point

One or two of 40 mismatch draws of the stage bench failed to find an operating point, and
ngspice's fallback to a transient operating point stopped at 'timestep too small'. The benches now
feed ibias from a 10 uA source whose compliance ends at the supply, as a real source's does, and
give the operating point a nodeset on the bias nodes, but two draws still failed. The limiters'
source nodes float between edges and reach their level only through leakage. A path of 1 TOhm
from every node to ground (rshunt, in the sign-off configuration) fixed both draws, and moved c8's
delay by 0.002% in a draw that had converged without it.

## The code-step bench counted a lost edge at ss_cold

At ss_cold the step from code 63 to 0 in the 20 ns range first read 69%, because a pulse sent
while the current fell died in the slowing line and the edge count of tap16 slipped by one. The
code-step bench now takes its final value first and finds tap16's edge near that delay after its
tap0 edge, as the range-step bench does. It then reads 2.4% for that step (still over the 1%
limit, and on the pending list) and 0.04% at tt.

## The arbiter offset after the shaping cells

With cs and rs in place, arb_fast still read -6.6 ps at tt and arb_slow -15.3 ps. Three causes
were found, two in the bench and one in the circuit.

The bench launched edge A straight from the operating point, so c17 made its compared edge as its
first one, while r2 made edge B half a spacing after its previous edge. A cell's first edge is
slow (see above). The bench now lets ref fall half a spacing before edge A, and arb_fast at tt
moved from -6.6 to -1.2 ps.

The dummy flip-flops on tap0 and r1o had their reset tied on. In reset the D input's NAND stage
does not switch, so the D pin loads r1o less than the live flip-flop loads tap16, and r2 ran about
13 ps faster than c17 in the 20 ns range (-15.3 ps, of which -2.0 ps was the latch). With the
dummies out of reset, arb_slow reads -0.2 ps at tt and -0.7 ps at ss_cold (-119.5 ps in the
first circuit), and arb_fast 0.7 and -0.3 ps.

In the 20 ns range rep also crossed mid-supply upward again just after a falling crossing, so the
bench now takes every edge as the first crossing after a window start instead of counting
crossings from time zero. A cell's delay also depends on the time since its previous edge, and the
line delay fell by 0.14 ps for every ps that the spacing grew, so a bracket centred on the line's
delay at the period missed the flip by about 50 ps. The bench now centres the bracket where a
line through the leads of two runs crosses zero. A time step of 40 ps in the 20 ns range read the
offset within 0.1 ps of 10 ps and halved the CPU time.

## The bias overshot after a code step in the 20 ns range

settle_code read 2.4% at ss_cold for the step from code 63 to 0 in the 20 ns range. A scratch deck
with the bias bench's circuit (wt_bias, wt_dac and 20 cell loads) and the code stepped from 63 to
0 at ss_cold showed the cause: vp rose from 0.46 V to 0.60 V within 20 ns, then fell back to its
final 0.525 V over the next 80 ns, and the PMOS limiter current was still 49.6% of the step away
from its final value 50 ns after the step. In the 20 ns range legs 1 to 3 of each diode take their
gates through transmission gates, and with vp and vn near mid-supply at 1.08 V both 0.5u devices
of each gate had almost no overdrive. The leg gates lagged the diode node by tens of ns, so the
diode's own feedback was late and overshot. The gate switches are now 4u, and in the same deck the
error 200 ns after the step fell from 0.16% to 0.006% of the step (PMOS side), with no overshoot.
The 5 ns range, which uses leg 0 alone, settled to 0.03% before and after.

Switching legs 1 to 3 by their series switch instead, with their gates tied to the diode node,
settled the 20 ns range as well, but in the 5 ns range the idle stacks, now floating on vp and vn,
left a tail of 0.3% at 400 ns through their leakage. That variant was not kept.

## Stronger switches and larger limiters slowed the fast range

Every run in this note is a scratch deck with a short line (gate, cs and nine cells with their
tap flip-flops) under the real bias and DAC, at codes 0, 32 and 63 in both ranges, fitted to a
fixed delay plus a part that falls as one over the limiter current.

The fast range needs more current, relative to the slow one, than the 4:1 step gives, because
about 75 ps (tt) to 100 ps (ss_cold) of each 312.5 ps stage does not scale with the current. Doubling
both switches (8u and 4u) left that part where it was and raised the part that scales by half,
because the switch gates are the largest load on each tap. Larger NMOS limiters were tried for
the stage spread as well:

| NMOS limiter (PMOS limiter) | limiter current for 312.5 ps a stage, tt | why not kept |
|---|---|---|
| 0.6u/0.4u (2.4u/0.24u), first circuit | 42 uA | PMOS copy out of saturation at code 63 |
| 2.4u/0.8u (3.6u/0.36u) | 86 uA | the fixed part of the delay doubled |
| 1u/0.6u (2.4u/0.24u) | 48 uA | bias legs would need new lengths for 4:1 |
| 1.6u/0.8u (2.4u/0.24u) | 56 uA | needed current spread 1.84 times, past the window |
| 0.8u/0.4u (3.6u/0.24u) | 47 uA | bias_ratio 6.3% at ss_cold once centred |
| 1u/0.4u (4.8u/0.24u), kept | 52 uA | |

The kept limiters lower vn and vp's overdrive for the PMOS copy at code 63 (bias_ratio 4.0% at
ss_cold, 8.3% in the first circuit), and cost about 11% more current at lock. By the kit's
mismatch figures they match no better than the first circuit's NMOS limiter, because their higher
gm/Id eats what the area gives, so stage_sigma_fall stays on the pending list.

## Centring the current

With the first circuit's cell the lock codes at tt were 48 (5 ns) and 25 (20 ns), and ss_cold's
5 ns range needed more than code 63. The needed current spreads over about 1.65 times across the
three corners (most at ss_cold in the 5 ns range, least at tt in the 20 ns range), and codes 8 to
59 span 1.81 times. The input mirror now has 112 fingers against the DAC's unit finger, which
puts the short-line estimate of the lock codes between 11 (tt, 20 ns) and 54 (ss_cold, 5 ns).

## The range ratio at the fast, hot, low-supply crossing

The crossing runs (doc/crossings.md) hold every figure but one: at ff, 85 C and 1.08 V the bias
bench reads a range-ratio error of 6.3% against the 5% of the project's row, because the PMOS copy
is 64 mV short of saturation at code 63 (vn 0.75 V, vp 0.43 V). The fast process needs little
gate drive, so vn is low there, but the low supply leaves the copy only 0.33 V, and the fast
corner's mirror gain puts more current through it at code 63 than at any sign-off corner. The
line locks at code 24 there in the 5 ns range, where the ratio is not at stake. Wider limiters
would buy the margin at the cost of more current at lock, which is what limits the window (see
the note on larger limiters), so the case stays on the pending list for now.

## Leg switches left open in the first bias layout

The first bias layout failed LVS with the gates of all sixteen leg switches open. A row's gate bar
runs above its tallest device, and the switch at the end of each leg (0.74u or 0.36u wide) is much
shorter than the stack devices, so its poly finger stopped short of the bar. The poly of a shorter
device is now drawn up to the bar. The same short devices left Metal1 pads under the minimum area
(M1.d), and the 0.13u poly of a dummy switch was too narrow for its contact (Cnt.g), so both are
drawn wider now.

## Line layout

layout/wt_line.py draws wt_osi once from the PDK's PCells and places it 22 times, with a dummy
cell at each end of both rows. The line (cs, c0 to c17) fills one row, and the reference path
(rs, r1, r2) sits in a second row under the line's end, so that r2 lies under c17 and tap17 and
rep reach the arbiter side by side. Every cell is 3.2 um wide and 11.2 um high, in the same
orientation, and has a cell or a dummy on each side. The GDS is built with
`python3 layout/wt_line.py build/gds/wt_line.gds`.

Inside a cell the switches are on the left and the limiters on the right, so that both limiter
drains lie under one vertical Metal1 strip. That strip is the tap, and it runs as a short Metal1
band into the next cell's joined switch gates, so abutting cells are wired without any routing.
vss and vdd are Metal1 rails over a ptap1 and a 1 um ntap1 strip in every cell, which keeps every
NMOS within 2 um of a substrate tie. vp and vn run along each row on Metal2, and Metal3 straps
over the last dummy column join the two rows' lines and rails. A dummy has the same devices with
every PMOS terminal on vdd and every NMOS terminal on vss, and the LVS match drops it.

`signoff extract signoff/wt_line.toml wt_line` gives these wiring capacitances (sum of every
capacitor on the net in build/extracted/wt_line.spice, coupling to the cell's own nodes included):

| Net | Wiring capacitance |
|---|---|
| tap0 to tap14 | 1.77 fF each |
| tap15, tap16, r1o | 1.78 fF |
| cso, rso | 1.77 fF |
| tap17, rep (no next cell) | 1.09 fF |
| g0, gr | 0.72 fF |
| vp, vn | 18.5 fF, 17.1 fF |
| whole block | 103.1 fF |

The taps stay below the 2 fF that the schematic used to estimate.

### The limiter's gate contact broke two poly rules

The first drawing widened the PMOS limiter's gate to the 0.3 um contact pad right at the edge of
the Activ, which put poly within 0.11 um of the drain's top contact (Cnt.f) and closer than
0.07 um to the Activ's corner (Gat.d). The gate now keeps its drawn 0.24 um for 0.18 um past the
Activ before it widens. The same run found Metal1 pads under the 0.09 um2 minimum area (M1.d),
which are now 0.34 um by 0.28 um.

### Weak replicas set the line bench's figure

The line bench (benches/line.sp) biases the line from one diode replica of each limiter under an
ideal 52 uA. Without any capacitance on vp and vn, the kicks that the passing edges give those
nodes set the two-stage spread, at 4.4% extracted and 4.9% on the schematic at tt. The bench adds
1 pF from vp to vdd and from vn to vss, which brought the figure to 0.8% and 1.0%. The row on the
line (tap_spread, at most 1.5%) reads 0.74 to 0.76% extracted and 0.71 to 0.99% on the schematic
over the three corners. Those figures belong to the bench alone, because vp and vn in wt_top
carry no such capacitors (doc/layout.md).

### The extracted line is faster than the schematic

With the layout key in a scratch copy of the models configuration, the stage bench at tt (code 35,
5 ns range) and a scratch deck of the 20 ns range gave these delays:

| Line netlist | stage, 5 ns range, code 35 | tap0 to tap16, 20 ns range, code 8 | same, code 0 |
|---|---|---|---|
| schematic with the 2 fF wire estimates | 320.0 ps | 21.58 ns | |
| schematic without them | 294.5 ps | | |
| extracted | 267.5 ps | 17.78 ns | 19.97 ns |
| extracted, devices set back to pre_layout=1 | 337.6 ps | | |

signoff writes every extracted MOS with pre_layout=0, which takes about 9 nm off the model's gate
overlap length (29 nm NMOS, 25 nm PMOS). That, rather than the drawn wiring, makes the extracted
line faster. At tt the 20 ns range already runs 19.97 ns at code 0, so the calibration would end
at code 0, below the 8 that lock_slow needs, and the bias has to be centred again on the
extracted line. Over 40 mismatch draws at tt the extracted line reads 0.0299
(stage_sigma_fall) and 0.0160 (stage_sigma_rise). The fall sigma is 8.1 ps, as on the schematic
(0.0253 of its 322.6 ps fall delay), so the ratio grew with the shorter stage and not with the drawing.

### Centring again on the extracted line

A scratch deck of the whole macro (wt_top with the extracted line, the bias schematic and the DAC,
not kept in the repository) measured tap0 to tap16 at codes 0, 32 and 63 in both ranges. With
the input mirror at 112 fingers the 20 ns range read 19.93 ns at code 0 at tt, so the search
would have ended at code 0. With 140 fingers (0.8 times the unit current) it read:

| Corner | 5 ns range, codes 0 / 32 / 63 | 20 ns range, codes 0 / 32 / 63 |
|---|---|---|
| tt | 7.44 / 5.17 / 4.13 ns | 24.52 / 15.92 / 12.20 ns |
| ss_cold | 8.82 / 6.08 / 4.80 ns | 26.95 / 18.22 / 13.93 ns |
| ff_hot | 7.25 / 4.83 / 3.80 ns | 26.33 / 17.00 / 12.70 ns |

A fit of a fixed part plus a part in one over the current puts the lock at codes 36, 58 and 29 in
the 5 ns range and 13, 23 and 18 in the 20 ns range. Code 58 in the 5 ns range at ss_cold leaves
one code of margin, so the mirror was given 136 fingers (74 nA a unit), which moves every lock down by
about three percent of the current and sits the extremes near codes 55 and 11 by the fit. The
first sign-off run on the extracted blocks then locked at code 48 in the 5 ns range at ss_cold and
at codes 10, 19 and 16 in the 20 ns range (tt, ss_cold, ff_hot), so the fit overstates the 5 ns
range's need at ss_cold. The stage, power and 5 ns arbiter benches ran at code 33 from the fit, and
the 20 ns arbiter bench at code 10.

That run (`bash .ci/run` on e6b4c9b) met every calibration limit, but stage_sigma_fall read 0.0311
against 0.03 at code 33, and the run took 52.5 minutes against the 45 allowed. The fall delay's
spread comes from the NMOS limiter, and on the faster extracted line the lock needs less current,
so the limiter runs at less overdrive. The fix belongs in the cell (a longer NMOS limiter, with
its legs and the centring to match) and in the run time. Until both were mended (the next
notes), the macro's rows ran on the schematic line and bias with the wire loads that wt_top
estimates, with the mirror back at 112 fingers and the benches back at codes 35 and 12.

## Extracted dummies slowed the calibration past its limit

The first bias layout had dummy rows around both leg arrays and a dummy device at each end of every
row, 246 dummy fingers that the extracted netlist keeps as devices. The first sign-off run on both
extracted blocks took cal_fast to 41 minutes of CPU at ss_cold, and at tt and ff_hot it ran into
the 45-minute limit. One stage run at tt took 48 s on the schematic, 52 s with only the line
extracted, 103 s with both blocks extracted and 62 s once the bias had no dummies. The dummies
are gone, and the PMOS array's order now gives each group one outer row (doc/layout.md). The cal
benches' limit is 60 minutes, to leave room for a slower machine.

## A longer NMOS limiter for the extracted line

The fall delay's spread comes from the NMOS limiter, whose current mismatch at a given current
falls about as one over its length. Three limiters were screened over 40 mismatch draws of the
stage bench's deck at code 35, on the schematic line and bias with wt_top's wire estimates, with a
scratch script outside the repository:

| NMOS limiter | fall delay | rise delay | stage_sigma_fall |
|---|---|---|---|
| 1u/0.4u (the cell before) | 323.6 ps | 318.9 ps | 0.0254 |
| 1.25u/0.5u | 303.5 ps | 337.4 ps | 0.0203 |
| 1.25u/0.55u, kept | 320.2 ps | 344.9 ps | 0.0201 |

The kept limiter has 0.69 um2 of gate against 0.4 um2. It needs more gate drive for the same
current, which the NMOS legs had to follow: with the twelve devices of 0.68u the range ratio fell
to about 3.6. The bias bench (benches/bias.sp, schematic, ratio_error_pct at tt / ss_cold /
ff_hot) read:

| NMOS leg | ratio error | note |
|---|---|---|
| 12 x 2.5u/0.68u | 9.3 / 11.6 / 9.1% | |
| 10 x 2.5u/0.8u | 6.2 / 7.2 / 6.8% | |
| 9 x 2.5u/0.9u | 4.2 / 4.5 / 5.4% | |
| 8 x 2.5u/1u, kept | 2.74 / 3.04 / 4.07% | |
| 14 x 2.5u/0.6u | worse (figures not kept) | |

With the kept legs the PMOS copy's drain-end device is 25 mV short of saturation at ss_cold and
code 63 (copy_margin_c63 0.095, -0.025 and 0.189 V), against 52 mV before, and vn at code 63 reads
0.742, 0.768 and 0.737 V. The bias layout draws the new legs as eight devices of two 1.25u
fingers, and signoff/wt_bias.toml passes with bias_block_ratio at 2.55, 3.04 and 3.90%. The line
layout draws the new limiter with its drain strip moved right by the added length, and
signoff/wt_line.toml passes with tap_spread at 0.76, 0.62 and 0.88%.

On both extracted blocks, with wt_top's wire estimates still in and the mirror at 112 fingers
(the stage bench at tt through `signoff sim`, 40 draws), the line read a fall delay of 320.2 ps
with a sigma of 6.80 ps (stage_sigma_fall 0.0212) and a rise delay of 313.0 ps (0.0128). Draw 9
found no operating point with the option that the next note drops, and its figures come from its
deck rerun by hand with the default options. Without the estimates and with the mirror at 128
fingers (next notes) the line locks at less current, and the sign-off run on a2b4cb7 read 321.9 ps
with a sigma of 7.82 ps (0.0243) and a rise delay of 313.7 ps (0.0128).

## An operating point without gmin stepping

One stage run at tt on both extracted blocks took 81.7 s, 22.7 s of it in the operating point,
where dynamic and then true gmin stepping failed before source stepping found it. With
`gminsteps=0` ngspice goes straight to source stepping, which took the operating point to 2.7 s
and gave the same node voltages within 1 uV, and the 80 schematic draws of the limiter screening
all ran with it. On the extracted blocks, draw 9 of the stage bench then failed: source stepping
and the transient operating point both gave up. Over draws 1 to 6 with the default options,
dynamic gmin stepping worked in four (the whole operating-point run took 6.8 to 8.1 s) and failed
in two (18.3 and 29.7 s), and it worked at the three corners without mismatch (6.2 to 9.2 s). The
option was dropped. KLU was tried once more on one stage draw: the same figures in 57.7 s against
61.7 s, since device evaluation takes 85% of the run and the matrix factor 2%; it was left out.

## Centring on the extracted blocks

A scratch deck of the whole macro on both extracted blocks (wt_top, ref at the range's period, not
kept in the repository) measured tap0 to tap16, averaged over a rising and a falling edge, at the
sixth edge in the 5 ns range and the third in the 20 ns range. The first pass still had wt_top's
wire estimates (2 fF a tap, 20 fF on vp and vn) on top of the extracted blocks, with the mirror at
112 fingers; it fitted the locks at codes 35.4, 54.5 and 28.1 (5 ns) and 11.0, 20.8 and 16.7 (20
ns), and one cal_fast run at tt on that netlist locked at code 34 (5.018 ns, 2221 s of CPU beside
other runs). The extracted netlists carry the blocks' own wiring, so the estimates were then
dropped. The line got faster, the 20 ns range at tt fitted to code 3.4 with 112 fingers, and the
mirror went to 128 fingers (78 nA a unit), which read:

| Corner | 5 ns range, codes 0 / 32 / 63 | 20 ns range, codes 0 / 32 / 63 |
|---|---|---|
| tt | 7.325 / 5.157 / 4.157 ns | 23.93 / 15.64 / 12.08 ns |
| ss_cold | 8.501 / 5.927 / 4.719 ns | 26.11 / 17.81 / 13.66 ns |
| ff_hot | 7.193 / 4.860 / 3.850 ns | 26.01 / 16.84 / 12.64 ns |

A fit of t0 + a / (n0 + code) through the three codes puts the lock at codes 35.8, 54.0 and 29.0 in
the 5 ns range and 11.4, 20.9 and 17.5 in the 20 ns range. In units of the DAC's step, the needed
current (55 fixed units plus the code) spreads from 66.4 to 109.0, inside the 63 to 114 that codes 8
to 59 give, and the fit's centre is 127.5 fingers. The sign-off run then locked at 35, 52 and 28 (5
ns) and 10, 19 and 17 (20 ns), between 0.5 and 2 codes below the fit. The stage, power and 5 ns
arbiter benches run at code 35, and the 20 ns arbiter bench at code 10.

## The settling benches' time step in the 20 ns range

settle_code and settle_range took 50 ps print steps in both ranges, while the calibration bench
already ran the 20 ns range at 100 ps (0.05% on the slow line's delay, see the note on where a
calibration run spends its CPU). Both now cap the step at 100 ps where the new range is the 20 ns
one. settle_code at tt on both extracted blocks (with wt_top's old wire estimates still in, and the
mirror at 112 fingers), once with each step through `signoff sim`, beside each other on the same
machine:

| Step in the 20 ns range | final delay, code 0, rise | error, 63 to 0, rise / fall | error_pct | wall time |
|---|---|---|---|---|
| 50 ps | 23.708 ns | 0.0974 / 0.1610% | 0.1610 | about 20 min |
| 100 ps | 23.715 ns | 0.0953 / 0.1589% | 0.1589 | 17.5 min |

The 5 ns range's figures are the same in both runs.

## Every row on the extracted blocks, and the CI time

The sign-off run on a2b4cb7 (`bash .ci/run` on a clean clone) met every locked transistor row at
every corner on the extracted line and bias, and took 58 minutes (3497 s), 3338 s of it in the
macro's rows. The calibration runs took 2397 to 2624 s of CPU (5 ns range) and 1351 to 1524 s
(20 ns range), the 40 stage draws 85 s each on average. signoff starts the runs in the order of the
rows, so settle_code started 31 to 33 minutes in, once the arbiter runs had taken their slots, and
its ff_hot run ended last, at 55.6 minutes. The same benches took 31 to 40 minutes on the
schematic with estimated wire loads.

The extracted bias keeps every finger as a device: 386 MOS devices against about 110 instances on
its schematic, beside 156 in the line and 576 in the 18 kit flip-flops. Drawing the bias stacks as
single fingers (seven 7.2u devices a PMOS leg, eight 2.5u devices an NMOS leg) passed DRC and LVS at
once, and one stage draw at tt took 77 s against 85 s for the drawing as it stands, run side by
side. But the single wide fingers move the leg currents (4 to 5% on the PMOS legs, 2 to 6% on the
NMOS legs, by a DC check of one wide finger against the drawn two or three), bias_block_ratio read
9.2% at ss_cold, and the block grew from 12001 to 17112 um2, so it was not kept; the stacks would
have to be retuned for about a tenth of the run time.

## XSPICE cut the calibration's time step

The calibration deck's log reads "Reducing trtol to 1 for xspice 'A' devices": with d_cosim in the
circuit, ngspice cuts the truncation-error tolerance from its default of 7 to 1 for the whole run,
so the time step falls below the print step's cap, which the earlier study of the time step (run
without wt_cal, at trtol 7) had found to hold the delay. `set xtrtol=7` in the deck keeps the
default. Two cal_fast runs at tt on the extracted blocks, side by side through `signoff sim`:

| trtol | code | total_ns | CPU |
|---|---|---|---|
| 1 (as ngspice set it) | 35 | 4.9872 | 2800 s |
| 7 (xtrtol), kept | 35 | 4.9969 | 1971 s |

The two ran side by side for their first 33 minutes, after which the trtol 1 run was alone. The
CI run of a2b4cb7 (trtol 1, beside seven other runs) read the same 4.9872 ns at code 35 in 2624 s.
trtol 7 reads 0.19% more, inside the 0.5% that the print step's cap already leaves in the 5 ns
range, in 30% less CPU. Beside seven other runs in the CI run of 83b5586 the saving was smaller:
cal_fast took 2117 to 2448 s against 2397 to 2624 s on a2b4cb7, and cal_slow, whose 100 ps cap
already sets its step, 1444 to 1596 s against 1351 to 1524 s.


## The routes between the blocks and the headroom at code 63

The macro used to carry nothing between its drawn blocks, so every tap lacked the 13 to 15 um of
route to its flip-flop's D pin. The floorplan in doc/layout.md now puts each route into wt_top as
a capacitor (0.91 to 1.01 fF a tap, 0.94 fF on tap0 and r1o, 0.96 fF on tap17 and rep). That is
about 6% of a tap node, so the lock current rises by about as much, and centring the current back
into the window raises the current at code 63 too. On the bias bench (schematic, ss_cold, code 63,
5 ns range) the PMOS copy's drain-end device read:

| NMOS limiter, vn legs | mirror fingers | vn | copy margin | ratio error, tt / ss_cold / ff_hot |
|---|---|---|---|---|
| 1.25u/0.55u, 8 x 2.5u/1u | 128 | 0.742 V | 17.5 mV | 2.3 / 3.4 / 3.8% |
| 1.25u/0.55u, 8 x 2.5u/1u | 118 | 0.758 V | -8.2 mV | |
| 2u/0.65u, 8 x 3.4u/1u | 116 | 0.703 V | 42.9 mV | ss_cold 5.6% |
| 2u/0.65u, 8 x 4.1u/1.2u | 116 | 0.690 V | 56.2 mV | 2.6 / 2.9 / 4.6% |
| 2u/0.65u, 8 x 4.3u/1.25u | 116 | 0.686 V | 60.1 mV | 2.6 / 4.6 / 4.1% |
| 2u/0.65u, 8 x 4.2u/1.22u | 116 | 0.687 V | 58.7 mV | 2.6 / 3.6 / 4.4% |
| 2u/0.65u, 8 x 4.2u/1.1u (9 devices) | 116 | 0.695 V | 51.0 mV | 3.8 / 2.7 / 5.8% |
| 2u/0.65u, 8 x 4.2u/1.24u, kept | 116 | 0.689 V | 56.9 mV | 2.6 / 4.0 / 4.3% |

The NMOS limiter's W/L sets vn at a given current, so a wider limiter is the lever for the copy's
margin. It also grows longer, so its gate area (1.3 um2 against 0.69 um2) brings the stage's fall
spread down rather than leaving it where the higher gm/Id would put it: over 40 draws of the stage
bench at tt on the schematic, code 35 and 116 fingers, stage_sigma_fall read 0.0174 and
stage_sigma_rise 0.0150, against 0.0201 for the old limiter on the schematic. A 6u PMOS limiter
with 9u PMOS legs on top raised vp by 29 mV and the copy's margin by another 18 mV. It was left
out, because the margin without it was already above the 50 mV aimed at and every PMOS leg of the
bias would have grown with it. The range ratio of the
legs spreads over the corners by about 0.33 whatever their length, so the length only moves the
error between ss_cold and ff_hot.

## The line cell with the larger NMOS limiter

The 2u/0.65u limiter fits the 3.2 x 11.2 um cell, with its top edge level with the output stub,
so its own drain strip reaches the stub. The first drawing left the limiter where it was, and the
kit's DRC failed M1.b in the two dummies left of cs and rs: a dummy has no stub, so its drain
strip faced the next cell's input band 0.08 um away at the cell edge. The limiter moved 0.1 um
left, which leaves exactly the 0.18 um minimum, and the switches 0.07 um left to keep their
diffusion space. The extracted tap wiring grew by about 0.025 fF (1.4%), from the longer drain
beside the longer vn gate, and vn's wiring by 2.35 fF.

## The mirror's dummies cannot get their own junctions

Every matched array of wt_bias now ends in dummies: a dummy row at both edges of the PMOS leg
array, the vn leg array and the input mirror, and a dummy device at each row end, with gate,
source and drain on vss (NMOS) or vdd (PMOS). At 128 mirror fingers that is 238 dummy fingers,
and the extracted block has 624 MOS devices against 386 without them. The kit's DRC and LVS pass.

Magic does not give a dummy its own finger's junction. Its extraction groups a device's diffusion
terminals by net, so a dummy whose source and drain are on one supply gets a single terminal.
ext2spice writes that terminal's own area as ad and then the net's whole remaining diffusion as
as, once: the first dummy on vss gets as = 1172 um2 (ps = 9.3 mm) and the first on vdd 234 um2,
and every later dummy gets as = 0. Separate dummy cells, dummies of one finger and of several, all
extracted alike. A dummy abutted on a live device's supply strip still has one net on both sides,
and a dummy with one side on another net would not be a dummy. The reading of Magic's code comes
from its public source (ext2spice.c, ExtBasic.c), and the installed build behaves as that code
predicts. Both junctions sit between vss and the substrate (or vdd and the n-well) at no bias, so
they change no figure: bias_block read 2.13478% with them as extracted and with them set by hand
to one finger's value. The run time follows the device count instead: one bias_block run at tt
took 11 to 13 s without the dummies and 16 to 21 s with them (three runs each, beside other runs).
The dummies are kept.

## The 20 ns search stopped on its time step at ss_cold

The first calibration runs with the routes and the larger NMOS limiter (mirror at 112 fingers)
locked at codes 39, 57 and 30 in the 5 ns range and 9 and 15 in the 20 ns range at tt and ff_hot,
but cal_slow at ss_cold stopped at 973.7 ns on "timestep too small", 3.7 ns after a reference edge,
while the search held code 24. Its deck was run again from the run's own files, four ways side by
side:

| Change to the deck | Result |
|---|---|
| `xmu=0.49` (trapezoidal method lightly damped) | ran through, code 19, 20.024 ns, about 30 minutes of CPU |
| `set xtrtol=4` | ran through, code 19, 20.031 ns, about 30 minutes of CPU |
| `method=gear` | still running after 27 minutes of CPU, stopped |
| trtol 1 (xtrtol left out) | still running after 27 minutes of CPU, stopped |

Both changes that ran through alter the step sequence, so either could have passed by chance. The
deck keeps the trapezoidal method with xmu at 0.49, because a damped trapezoidal step is the usual
cure for the point-to-point ringing after which its time step collapses, and it costs no CPU.

## Centring with the routes and the larger limiter

benches/sweep.sp (`make sweep`) measures the untrimmed total, tap0 to tap16, at codes 0, 32 and 63
in both ranges, from the sixth reference edge in the 5 ns range and the third in the 20 ns range.
On the extracted line with the routes, the schematic bias and 116 mirror fingers it read:

| Corner | 5 ns range, codes 0 / 32 / 63 | 20 ns range, codes 0 / 32 / 63 |
|---|---|---|
| tt | 7.752 / 5.493 / 4.468 ns | 24.10 / 15.93 / 12.45 ns |
| ss_cold | 8.779 / 6.180 / 4.973 ns | 26.77 / 18.35 / 14.24 ns |
| ff_hot | 7.463 / 5.111 / 4.104 ns | 25.95 / 16.96 / 12.81 ns |

A fit of t0 + a / (b + code) through the three codes put the locks at 44.6, 62.1 and 34.5 (5 ns)
and 12.1, 23.4 and 17.8 (20 ns). The needed current, 55 units plus the code, spreads from 67.1
to 117.1 units, 1.75 times, against 1.64 before the routes and the larger limiter and the 1.81
that codes 8 to 59 span. The fast range now needs more current against the slow one (1.48 times
at tt against 1.37), so the larger limiter has added to the part of the fast stage's delay that
does not scale with the current. 112 fingers put the fitted extremes at 58.1 (ss_cold, 5 ns) and
9.8 (tt, 20 ns), and the calibrations then locked at 57 and 9 (first runs) and 56 and 9 (CI run of
80d81fc). 108 fingers would have put tt's 20 ns lock below 8 and 116 the ss_cold 5 ns lock above
59, so the window holds at the three corners with one to three codes to spare at its ends.

## The first reset test read every check as unknown

The first run of tests/sar/tb_wt_cal_reset.sv counted all 258,085 checks as unknown outputs,
although trim, cal_en and done were known from the first reset on. Icarus 13 returns true for
`$isunknown` of a concatenation even when every bit is known (a three-line module showed
`$isunknown({a, b, c})` as 1 with a = 32, b = 0 and c = 0, while `$isunknown(a)` was 0). The test
now compares the XOR reduction of the outputs with 1'bx, which is unknown when any bit is X or Z.

## Verilator stopped on the kit's timescale

With the kit's cell models in place of our own clock gate model, vlnggen stopped on TIMESCALEMOD
and built no library, because the kit's files set `timescale 1ns/10ps` and wt_cal.sv and the
d_cosim wrapper set none. Both Verilator commands in Makefile.cal now pass `--timescale 1ns/1ps`,
and the library built. The kit's own lint warnings (specify blocks that Verilator ignores, file
names, an undriven notifier) are switched off for the kit's files alone in rtl/sim/kit_cells.vlt.

## The untrimmed delay at nine codes

The sweep now runs codes 0, 8, 16, 24, 32, 40, 48, 56 and 63, and it is split into one deck a range
(benches/sweep_fast.sp and benches/sweep_slow.sp, which replace benches/sweep.sp, and the benches
sweep_fast and sweep_slow), so that its six runs spread over the cores. `make sweep` on 9558b56 (the
circuit of 80d81fc: extracted line and bias, the routes in wt_top, mirror at 112 fingers) read the
total tap0 to tap16 in ns, the mean of one rising and one falling edge:

5 ns range, sixth reference edge:

| Corner | 0 | 8 | 16 | 24 | 32 | 40 | 48 | 56 | 63 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7.477 | 6.709 | 6.166 | 5.766 | 5.340 | 5.011 | 4.751 | 4.543 | 4.356 |
| ss_cold | 8.580 | 7.782 | 7.008 | 6.460 | 6.050 | 5.709 | 5.350 | 5.066 | 4.864 |
| ff_hot | 7.207 | 6.419 | 5.902 | 5.393 | 4.975 | 4.693 | 4.449 | 4.194 | 4.003 |

20 ns range, third reference edge:

| Corner | 0 | 8 | 16 | 24 | 32 | 40 | 48 | 56 | 63 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 23.47 | 20.54 | 18.59 | 16.91 | 15.51 | 14.49 | 13.44 | 12.71 | 12.10 |
| ss_cold | 25.98 | 23.44 | 20.97 | 19.14 | 17.85 | 16.43 | 15.40 | 14.57 | 13.77 |
| ff_hot | 25.15 | 22.20 | 19.79 | 18.01 | 16.41 | 15.16 | 14.07 | 13.12 | 12.44 |

Interpolated linearly between the points, the sweep reaches the period at codes 40.3, 58.3 and 31.5
in the 5 ns range and 10.2, 20.2 and 15.3 in the 20 ns range (tt, ss_cold, ff_hot), 0.3 to 2.3 codes
above the locks of the CI run of 80d81fc (39, 56 and 30, and 9, 19 and 15). At those lock codes the
sweep reads 0.9% more than the calibrated totals in the 5 ns range (5.066 ns at code 56 and ss_cold
against 5.019 ns, for example) and 0.5 to 1.3% more in the 20 ns range. The sweep takes its edge 30
or 60 ns after the operating point with the reference path off, and the calibration 1.5 us or more
after it with the reference path and the arbiter running. Which of these makes the difference was
not run down. The sweep is therefore a guide for centring, and the lock codes come from the
calibration benches.

The runs went three at a time (-j 3) beside other work on the 8-core machine. Wall times are from
each run folder's files. The process CPU comes from ps, sampled every 5 s (so each figure may be
a few seconds short), which began after the 5 ns runs at tt and ss_cold had ended. `time make
sweep` read 23.6 minutes of wall time and 3824 s of CPU (user and system), which leaves about
1455 s for those two runs and signoff itself.

| Run | Wall | CPU |
|---|---|---|
| sweep_fast, tt | 754 s | |
| sweep_fast, ss_cold | 723 s | |
| sweep_fast, ff_hot | 809 s | 784 s |
| sweep_slow, tt | 541 s | 503 s |
| sweep_slow, ss_cold | 553 s | 515 s |
| sweep_slow, ff_hot | 604 s | 567 s |

The configuration's limits are 1.5 times the longest run of each bench, 21 minutes for
sweep_fast and 16 for sweep_slow.

## The model's short lines kicked the bias four times as hard

The first mismatch run of the model launched its four short lines from one reference edge. Every
cell of a column then switched at once, the kicks on vp and vn were four times those of the line,
and on the plain models the odd cells ran 25% slower than the even ones (400 against 327 ps at
code 39, tt). Each line now has its own reference and buffer, launched a quarter period after the
one before, so that about two edges are in flight as in the line at lock. Even so the plain cells
spread 2% by position and line, as much as their draws, so the same deck also runs on the plain
models and each cell's draw is taken against its own plain delay. Without that the 5 ns range's
stage sigma read 2.8% rather than 1.8% on one sample.

## The line settles for over 100 ns from its operating point

The model's first line runs took their total from a few edges after the operating point. From
there the kicks on vp and vn pull the total down for 100 ns or more: at tt and code 39 in the
5 ns range from 5138 ps at the first edge to 5024 ps, settled about 70 ns in, and at ss_cold by
1% an edge at code 24 and by 2% an edge at code 0 in the 20 ns range. With runs of 36 and 100 ns
the fit of t_fixed plus C V / I put the 20 ns locks six codes above the calibrations' (15, 25 and
21 against 9, 19 and 15). The runs are now 52 ns and 112 ns long, and the last three edges'
geometric tail is added (`settled` in wtmodel/line_model.py). With 60 and 140 ns runs the fit put
every lock within one code of the calibrations of the CI run of 80d81fc (doc/model.md). In the CI
run of 35633e2 the 20 ns runs were 128 ns long and the two of a calibration bench took 178 to
191 s of CPU against the 3 minutes that they may take, so they were cut to 112 ns, which still
leaves four to five whole edges of each kind at codes 12 and 36. Note that
settle_code takes its final delay 60 ns after an operating point, when the line still moves by
about 0.2% an edge at tt.

## The stage's noise at its switching point

.noise of a stage held at its switching point, integrated from 1 MHz to 100 GHz, read 11.2 mV rms
at code 39 and tt, which over the output slope of 2.8 mV/ps makes 4 ps a stage and 16 ps over
sixteen stages. Most of it lies below 200 MHz, where the output node has its pole at the
switching point, and amplified low-frequency noise of that kind moves every edge of a period
alike. The model integrates from the reference frequency (1.4 mV, 2.0 ps over the line) and says
so. A hand estimate of the limiter's current noise over one ramp, 4kT gamma t_ramp / (I V_ov),
gives 0.6 ps a stage (2.3 ps over the line) at 54 uA, 0.2 V of overdrive and a 210 ps ramp.

## The model's fault

A dummy flip-flop left off tap0, the first fault considered, moved c1 by 2 ps (0.7%) and the
line's INL by less than 0.01 tap at tt in the 5 ns range, far inside the INL row. The planted
model fault is instead tap1's route capacitor given the route's length from its comment,
14.82 fF for 0.965 fF. With it the model bench read an INL of 0.53 tap (5 ns) and 0.77 tap
(20 ns) at tt against 0.12 and 0.22 without (`signoff sim signoff/wharf_taps.toml model --corner
tt` on a patched copy of 3c240c2). A value of 9.65 fF moved the 20 ns INL to 0.52 tap, too close
to the limit to be caught reliably.

## The current-starved comparison cell

wt_csi (spice/wt_csi.spice) has the four devices of wt_osi at the same sizes, with the limiters at
the rails and the switching pair at the output, which is the classic current-starved inverter.
wt_csi_line (spice/wt_csi_line.spice, written by hand) strings cs, c0 to c17 of it like wt_line,
without the reference path. benches/compare.sp drives both lines from one reference buffer through
their own kit NAND gates. Each tap carries a sg13g2_dfrbpq_1 (tap0's the dummy) and the route
capacitance that wt_top gives it, tap17 has 3 fF for the arbiter's input as in the line bench, and
each line has its own wt_bias and wt_dac at code 39 with the vp and vn routes of wt_top. The
output-split line and both biases run on their extracted netlists, while the starved line has no
layout and runs on its schematic with the route estimates alone. The DAC and the kit cells are
schematics as in every other bench.

At code 39 and 10 uA the starved cell took 177 ps a stage against 323 ps for the output-split cell
(nominal, `signoff sim signoff/wharf_taps.toml compare --corner tt --samples 0` on an early form of
the bench with the edges 2.5 ns apart, uncommitted tree of branch csi). Its limiters sit on the
rails and see the whole of vp's and vn's Vgs, and the node between limiter and switch, held at the
rail while that side is off, dumps its charge into the output when the switch closes. Code 0 carries
55/94 of code 39's current, so the code alone cannot slow the starved line enough. Its bias
therefore stays at code 39 and takes 4.97 uA at its input in place of 10 uA, interpolated between
two nominal runs of the deck with 4.95 and 5.0 uA (325.1 and 322.1 ps against 324.1 ps), made with
ngspice on copies of a signoff run folder. The nominal run of the bench on 8d2c5a4 (`--samples 0`)
read a mean stage of 324.08 ps for the output-split line and 323.88 ps for the starved one.

The bench launches one rising and one falling edge from the operating point, 6.1 ns apart, and the
post script (benches/compare.py, tested in tests/test_compare.py) prints from the tap waveforms:

| Figure | Meaning |
|---|---|
| osi_rise_ps, osi_fall_ps, csi_rise_ps, csi_fall_ps | c8's delay, tap7 to tap8 at mid-supply, by output direction |
| osi_stage_ps, csi_stage_ps | mean of the 32 delays of c1 to c16 |
| mean_offset_pct | starved mean over output-split mean, less one, in % |
| osi_inl_tap, csi_inl_tap | worst tap INL, end-point fit over taps 0 to 16, on the edge that the reference's rising edge launches (tap0 falling) |
| osi_sigma, csi_sigma | sigma over mean of the 32 delays about straight-line fits, see below |
| variance_ratio | osi_sigma squared over csi_sigma squared, times 22/24 |

The delays are those of the first edges after the operating point, measured alike on both lines. The
output-split line's mean stage of 324 ps lies 3.5% above the 312.9 ps a stage that cal_fast's
calibrated 5.006 ns at code 39 gives, partly because the first edge after an operating point runs
slow (see the note on the delay moving after any operating point).

The variance ratio is taken within each sample, so that signoff can judge it as the mean over
samples. The 32 delays of a line fall into four groups of eight (edge, and odd or even cell), each
switching in one direction on one edge. Each group is fitted with a straight line and the residuals,
scaled by the group's mean, are pooled with 24 degrees of freedom. The fit is needed, because even
without mismatch the extracted line's cells that rise on the first edge take 337 to 340 ps and those
that rise on the second 325 to 330 ps, and the first edge's falls creep from 311 to 319 ps along the
line. With the fits, the nominal run reads 0.19% (output-split) and 0.27% (starved), which adds
under 2% to either line's variance at the spread seen with mismatch. The mean of a ratio of two
variance estimates reads high by 24/22 with 24 degrees of freedom in the denominator, so the figure
is scaled back by that factor. The within-line figure leaves out the bias chain, which moves all
cells of a sample together, while the c8 rows include it.

### Result

`signoff sim signoff/wharf_taps.toml compare --corner tt -j 3` on 8d2c5a4, 40 mismatch samples
(seeds 1 to 40), tt (1.2 V, 25 C). Output-split line and both biases extracted, starved line
schematic:

| Row | Limit (stretch) | Output-split | Current-starved |
|---|---|---|---|
| c8 rise, sigma over mean | 0.03 | 0.0142 (mean 327.8 ps) | 0.0175 (mean 298.5 ps) |
| c8 fall, sigma over mean | 0.03 | 0.0201 (mean 315.2 ps) | 0.0258 (mean 350.0 ps) |
| worst-tap INL, largest of 40 | 0.5 tap | 0.132 | 0.238 |
| mean stage delay, mean of 40 | | 323.84 ps | 323.59 ps |
| compare_variance, output-split over starved | 0.9 | 0.552 | |
| compare_match, mean offset | -1 to 1% | -0.077% | |

The output-split cell came out better. Its within-line variance is 0.55 of the starved cell's (0.566
as the ratio of the two lines' mean variances over the 40 samples), and from c8 alone the ratio is
0.66 on the rise and 0.61 on the fall. That is 34 to 45% less normalised variance, inside the 10 to
50% reduction that the reference report expects (FOSSEE eSim, "Design and Simulation of a Tunable
Low-Power CMOS Delay Line Using Current-Starved Inverter Cells in eSim", section "Expected
Outcome/outputs"). The starved line's INL is larger mostly because its rise and fall differ by 17%,
and along a line of alternating cells that puts every odd tap off the end-point line by the rise
minus the fall over their sum, about 0.08 tap. The output-split cell's rise and fall differ by 4%.

Each sample took 61 to 106 s of ngspice analysis time (mean 76 s), and the 40 took 3231 s of CPU
(user and system, from `time`) and 18.8 minutes of wall time with three runs side by side on a
machine shared with other work. On eight cores that would be about 7 to 8 minutes (an estimate, not
run), and the bench's run limit is 3 minutes, 1.5 times the longest run (112 s) rounded up. The same
command on b4cbe8b, whose bench differed only in taking the mean offset without its sign, read the
same figures apart from that one in 3009 s of CPU. scripts/plot_stage_spread.py draws
doc/stage_spread.png from the run folders of the run on 8d2c5a4 and prints the summary above.

## The second edge kicked the first one's bias

The first comparison bench launched the two edges 2.5 ns apart, as at 200 MHz. On the nominal
output-split line, the first edge's rise delay dropped from 339 to 331 ps in one step at c7, just as
the second edge entered the line and its cs and c0 kicked vp and vn, and the second edge's fall
stepped from 318 to 309 ps as the first edge left it. Steps like these are systematic per-tap error
in the running macro, but they swamp a within-line spread of about 1.6%, and a straight-line fit
cannot remove them. The falling edge now leaves 6.1 ns after the rising one, once the rising edge
has passed tap16 on both lines, which costs 2.8 ns more of simulation.

## The comparison's operating point took a fifth of the run

Newton's first attempt at the comparison bench's operating point failed with hints at the actual
bias levels, without hints, and with 1000 iterations allowed, and ngspice's gmin stepping then took
about 600 iterations (17 s of a 93 s run at tt, nominal). With the hints and `gminsteps=0 noopiter`,
source stepping finds the same operating point in about 200 iterations (4 s nominal, up to 11 s with
mismatch). All 40 samples of the run above found it this way.

## The trapezoidal method moved the spread figures

At reltol 1e-3 with a 25 ps step, the trapezoidal method took 59 s of analysis time against 76 s for
gear at 1e-4 on the first mismatch sample (seed 10001) of the bench as it stood before b4cbe8b
(uncommitted tree of branch csi, which also saved vp and vn), and every one of the 64 stage delays
agreed with gear's within 0.47% (rms 0.15% on the output-split line and 0.22% on the starved one).
The differences do not cancel in the spread figures, though: osi_sigma moved by 4.7% and the
variance ratio by 10% on that sample. At a 50 ps step the output-split c8 fall moved by 0.9% already
on the nominal run. The bench keeps gear at 1e-4, which fits the time budget.

## Larger limiters for the unshared cells' spread in the 20 ns range

The six unshared cells (cs, c0 and c17 against rs, r1 and r2) spread 0.95 to 1.09% of the period at
3 sigma in the 20 ns range (model bench, CI runs of 35633e2, 7d5ea3b and c920602), against the 0.85%
that the calibration budget gives them (R15). The 20 ns range runs every limiter at a quarter of
its fast-range current, so at lower overdrive and higher gm/Id, and the stage sigma there is about
twice the 5 ns range's. With each cell's rising and falling draw averaged over the two edges, the
six cells' difference has a sigma of sqrt(1.5 (sigma_rise^2 + sigma_fall^2)) stages, so 0.85% at
3 sigma needs the stage sigma about 14% lower than the cell's (22% at the worst model sample).

Every run below is a scratch study outside the repository: the model bench's short-line deck
(wtmodel.blocks.short_lines_deck, four staggered lines of gate, cs, c0 and c1 to c6, each output on
a kit flip-flop and a 0.96 fF route) with the schematic wt_osi, whose limiters were scaled, on the
extracted wt_bias, DAC and kit cells of the CI run of c920602. Stage delays are each range's mean
of rise and fall. The needed current at each corner and range comes from a fit of t_fixed +
C V / I through codes 0 and 63 (5 ns runs 14 ns long, 20 ns runs 40 ns), taken relative to the
same fit of the cell as built and applied to the locks of the CI runs (39, 56, 30 and 9, 19, 15 at
tt, ss_cold, ff_hot). The spread is the highest needed current over the lowest; codes 8 to 59 of
I = I_unit (55 + code) span 1.81 times, and the centred locks are those of the best mirror ratio.
The stage sigma comes from 8 mismatch seeds (160 cells a direction) at tt, 20 ns range, code 16,
with the 10 uA input scaled so that the stage keeps the cell's delay, each cell's draw against the
same deck on the plain models, the bias's common draw taken out as in the model bench.

| Limiters, PMOS / NMOS | stage sigma, rise / fall | unshared cells, 3 sigma | fast-range t_fixed, tt | needed current spread | centred locks, highest / lowest |
|---|---|---|---|---|---|
| 4.8u/0.24u / 2u/0.65u (the cell) | 2.69 / 3.36% | 0.99% | 111 ps | 1.73 | 56.6 / 9.4 |
| 1: both x 1.25 in W and L (6u/0.3u, 2.5u/0.8125u) | 2.07 / 2.56% | 0.76% | 150 ps | 2.17 | 69.7 / 2.6 |
| 2: both x 1.15 (5.52u/0.276u, 2.3u/0.7475u) | 2.28 / 2.84% | 0.84% | 134 ps | 1.97 | 63.8 / 5.4 |
| 3a: PMOS only x 1.25 | 2.10 / 3.31% | 0.90% | 130 ps | 1.93 | 62.6 / 6.1 |
| 3b: NMOS only x 1.25 | 2.66 / 2.61% | 0.86% | 132 ps | 1.94 | 63.0 / 5.9 |

The unshared figure in the table is the sigmas' estimate at tt; the model bench read 1.01 and
1.06% at tt for the cell. A limiter's W/L sets its overdrive at a given current, so growing both
W and L alike keeps the current and lowers the draw as one over the length, as expected. It also
adds to the part of the stage delay that does not scale with the current: the 5 ns range's fixed
part rose from 111 ps to 134 and 150 ps at tt, and the fast range, whose stage is a quarter as
long, feels it four times as much. Against the window's 1.81 the needed current then spreads 1.93
to 2.17 times, and no mirror ratio keeps both ss_cold's 5 ns lock under 59 and tt's 20 ns lock
over 8. Attempts 1 and 2 bring the figure to 0.76 and 0.84% at tt, with no margin for the worse
model samples in attempt 2, and their centred locks leave the window by 11 and 5 codes at the top
and 5 and 3 at the bottom; attempts 3a and 3b stay over 0.85% and still leave it by 4 and 2 codes.
One limiter alone also leaves rise and fall 12 to 17% apart, which the bias legs would have to take
back. Growing the NMOS limiter (and its legs) was already the stage_sigma fix,
and the note on the larger NMOS limiter records the same trade in the 5 ns range.

So within the lock window of the architecture (a 6-bit trim of 55 fixed units, a 4:1 range step in
the limiter current) the limiters cannot grow enough for 0.85%. The way out would change the
architecture, a trim that spans more than 1.81 times or a range step that does not lower the
limiters' overdrive, and is not built. The whole calibrated spread, trim step included, is 1.31 to
1.62% at 3 sigma in the 20 ns range, inside the 3% row, and unshared_spread stays on the pending
list with its best figure, 0.95 to 1.09% (the cell as built).

## Power with the kit cells from their layout

With every kit cell extracted from the kit's own layout (capacitance only), the power bench read
369.5 uW at tt on the circuit of a65ee4e, against the 360 uW row (`signoff sim
signoff/wharf_taps.toml power --corner tt` on 47f12c7): 138.8 uW in the line, 156.9 in the tap
flip-flops, 35.8 in bias and DAC, 34.8 in the input buffers and gates and 3.2 in the arbiter.
The flip-flops drew 117.9 uW from the kit's SPICE netlist, which carries none of a cell's wiring.
The same run took 249 s of CPU against 171 s on the SPICE netlists.

The line's share is mostly the next cell's switching pair, so the PMOS switch was the first lever.
Halving it to 2u (its bias copies to match, mirror at 136 fingers, extracted line) brought the
total to 342.7 uW, but the smaller switch adds to the part of the fast-range stage delay that does
not scale with the current. A fit of t0 + K / (55 + code) through a sweep of the untrimmed total
at each corner then needed 1.90 times as much current in the worst case (5 ns, ss_cold) as in the
least (20 ns, tt), against the 1.81 that codes 8 to 59 span and 1.74 for the cell as it was.
Scratch runs on the schematics (the whole macro through `--schematic`, codes 0, 32 and 63, 5 ns
at ss_cold and 20 ns at tt) put a number on each switch:

| Switches, PMOS / NMOS | needed current spread | power, code 39, schematic |
|---|---|---|
| 4u / 2u (as built before) | 1.777 | 342.3 uW |
| 4u / 1.5u | 1.825 | |
| 3u / 2u | 1.813 | 337.1 uW |
| 3u / 1.5u | 1.857 | |

The schematics read about 2% wider than the extracted blocks, and neither switch can shrink far.
Two cheaper savings came from elsewhere. The DAC and the PMOS copy carry the trim current, which
is set by the ratio of the limiter to its bias leg. Halving every leg's width, the mirror at 224
fingers, cut bias and DAC from 35.8 to 24.2 uW, but the vn legs at 2.1u no longer scaled 4:1:
bias_ratio read 5.4 to 5.9% against 5%, and vn legs of 2.1u in one finger at lengths of 1.24 to
1.6u, with switch copies of 0.15 to 0.24u, read 3.3 to 6.7% with some corner over 5% in each of
the eight variants. Halving only the vp legs, with the copy legs at full width, lets
the copy feed the vn diode its old current and leaves the NMOS side unchanged. That alone saves
the DAC's half, about 6.8 uW. A buf_2 in place of the buf_4 on the sampling clock saved 3.3 uW
(schematic), the flip-flops included.

With the vp legs halved, the range ratio depends on the strength of their switch copy, and 0.3u is
the narrowest switch that the bias layout draws. Extracted runs of the combinations, at code 39 for
power, codes 0, 32 and 63 for the spread, and the bias bench at the three corners:

| PMOS switch, vp leg switch, copy leg switch | power | bias_ratio, tt / ss_cold / ff_hot | copy margin at ss_cold | spread |
|---|---|---|---|---|
| 3u, 0.3u/0.16u, 0.56u (buf_4) | 354.7 uW | 2.88 / 4.04 / 2.49% | 38 mV | 1.786 |
| 3u, 0.3u/0.2u, 0.45u | | 2.28 / 2.74 / 3.51% | 33 mV | 1.784 |
| 3.5u, 0.3u/0.17u, 0.65u | 351.9 uW | 2.31 / 5.43 / 3.10% | 27 mV | 1.707 |
| 3.5u, 0.3u/0.19u, 0.52u (the last tried) | | 3.28 / 3.99 / 4.18% | 29 mV | 1.721 |

A weaker vp leg switch lifts the range ratio at the top codes, where the 5 ns range at ss_cold
needs the most current, and the copy's switch must weaken with it or the vn side's ratio rises as
well (5.43% in the third row). The last design tried has the 3.5u switch, whose fixed part of the
delay is small enough for a 1.72 spread, and the DAC and sample buffer savings. The copy's margin at
code 63 and ss_cold is 29 mV, positive but below the 46 mV of the previous bias, because the
weaker vp switch lowers vp there. A fit of the spread's ends put the mirror at 228 fingers, a
step of four above the centre of the sweep, because the calibrations of the previous design
locked 1.4 codes (20 ns, tt) and 2.7 codes (5 ns, ss_cold) under the sweep's fit.

That design met every calibration row and power in a `bash .ci/run` of ffaed98 on a clean clone,
stopped before its planted faults (5 ns locks at codes 36,
54 and 26, 20 ns locks at 9, 18 and 14, power 352.96 uW at code 36, bias_ratio 3.33 to 4.21%, the
model rows and the arbiter rows at the three corners), but the bias settles too slowly:
settle_code read 0.855% at tt and 1.805% at ss_cold against the 1% row (0.224 and 0.407% on
a65ee4e), and settle_range 0.314, 0.822 and 0.266%. The halved vp legs carry half the current, so
the vp diode's transconductance halves, while the node keeps the full-width copy legs' gates and
the limiters', so its time constant grows by about half, most at code 0 and ss_cold. Two of the
stage bench's 40 draws also gave no figure there: draw 39 found no operating point from the
stage deck's hint, which carried the previous bias's vn (0.74 V against 0.62 V), and read 311.18
and 319.53 ps with the new levels as the hint; draw 1 stopped two minutes into its transient
without an error in its log, and ran to 313.90 and 319.86 ps from the same deck by hand. The
circuit therefore stays on the branch layout-cells (750a96c) and the macro keeps the circuit of
a65ee4e, whose kit cells run on the kit's SPICE netlists. Before a halved DAC current can stay,
vp must settle as fast as before with half the diode current, for instance with the copy legs
halved as well, which moved the vn side's range ratio in the runs above. The lock window and
power figures above are what such a change has to keep.

The same circuit was calibrated at the window's ends with the bias input off nominal, through the
ibias parameter of the calibration bench (`make crossings`, whose commands were started by hand).
The 5 ns range, which needs the most current at ss_cold (code 54 at 10 uA), locked at code 59
(5.003 ns) with 9.5 uA, and the 20 ns range, which needs the least at ff, 85 C, 1.08 V (code 4,
20.170 ns), locked at code 2 (20.164 ns) with 10.4 uA. By the trim's arithmetic those two locks
pin at about 7.6% low and 7.3% high.


## The 20 ns search stops at the fast, cold crossing

cal_slow at ff, -20 C, 1.32 V with best-case passives (ff_cold_pbest in
signoff/crossings/wharf_taps_crossings.toml) stops on "timestep too small" at 1356.32 ns, 6.3 ns
after a reference edge, while the search holds code 14. ngspice names no node ("cause unrecorded"),
and the last step is 1.25e-22 s, an eighth of the smallest step it allows (1e-21 s at the 100 ps
cap), so the step was cut by eight after failed solutions all the way down from the cap. The run
through `signoff sim` on 47f12c7 and a copy of its deck that saves every node stop at the same
time, and every step in the last 2 ns before the stop is at the 100 ps cap.

The circuit does nothing unusual there. Nothing oscillates, and the arbiter, the bias and the
bridges to wt_cal sit at their levels (vp 0.869 V, vn 0.371 V, early and every d_cosim input at a
rail). What moves at the stop is tap3's flip-flop. The tap flip-flops run with sample held low, so
their master latches are transparent and follow every edge on the line. In the last accepted step
tap3 rose through 0.81 V, the master's node net4 jumped from 0.03 to 0.75 V in one 100 ps step,
and net9, the node between the two off NMOS devices of the master's feedback stack, went from
-0.143 V to +0.018 V as net4 turned its lower device on. Such stack nodes sit 0.1 to 0.2 V outside
the rails in most of the 16 flip-flops, put there by coupling and held by the off devices at -20 C.

The kit cells' edges are stepped over. Every 20 ns period from 800 ns on holds about 40 steps in
which some flip-flop's net4 moves by more than 0.5 V, up to a full 1.0 V. ngspice checks a MOS
device's truncation error against chgtol (1e-14 C by default), which is far above the charge that
a minimum-size kit device moves, so only the print step limits the step through these edges. Three
kit-sized inverters on a 2 ns ramp at the same corner, with no capacitors, took 100 ps steps
through a 0.77 V edge and overshot to 1.341 V; at chgtol 1e-16 the step fell to about 40 ps there
and the overshoot to 1.321 V.

Rerun with other integration settings, the same deck stops earlier, and always the same way:

| Deck (ff_cold_pbest) | Stops at | CPU or analysis time |
|---|---|---|
| as the bench writes it (trapezoidal, xmu 0.49) | 1356.32 ns, code 14 | about 21 min to the stop |
| method=gear, reltol 1e-3 (earlier run) | 827 ns, code 8 | |
| xmu 0.3 | 55.15 ns | 138 s |
| xmu 0.3, itl4 100 | 55.15 ns, the same iteration count | 149 s |
| xmu 0.3, KLU | 55.15 ns | 116 s |
| xmu 0.3, gmin 1e-10 | 55.15 ns | 132 s |
| chgtol 1e-15 | 307.0 ns | 786 s |

At 55.15 ns the picture is the same as at 1356 ns: tap3 rising through 0.81 V, xff3's net4 jumping
from 0 to 0.46 V in one step, and its net9 coming up from -0.143 V. Raising the iteration limit, the
other solver and a larger gmin all leave the stop at the same point, so the solutions that fail
are not short of iterations, not singular in one solver's pivoting, and not held up by a node
without a DC path. chgtol 1e-16 does not mend it either: over the first 200 ns it took 6066 time
points and 22870 iterations against 2287 and 11391, and still left 149 steps of more than 0.5 V on
the flip-flops' net4 between 100 and 200 ns (191 before), so the extra steps went to the line and
the bias and not to the kit cells' edges.

The stop is therefore in the integration, at the edges of the tap flip-flops' master latches, and
none of the settings tried mends it at an acceptable cost. A lone dfrbpq_1 with its clock low and
D on 2.2 ns ramps at the same corner ran 2 us without a stop at xmu 0.49 and 0.3, so the stop needs
the rest of the macro around it.

The flip-flop's own nodes carry no capacitance but that of its devices, because the kit's netlist
has none of the cell's wiring, and the calibration bench still took the tap flip-flops, the
buffers, the gates and the ties from it: a command bench gets the netlists of the cells that it
names, and cal_slow named only the drawn blocks, the DAC and the arbiter, so the bench copied the
rest from the kit's SPICE file. With a 0.1 fF capacitor to ground on each of the flip-flop's 15
internal nodes (a diagnostic copy, not a layout figure), the xmu 0.3 deck ran past 55.15 ns to
its 70 ns end without a stop, in 3851 iterations and 57 s against 8772 iterations and 138 s to
the stop without them, and 0.5 fF did the same.

The mend is the kit cells' own wiring. With the calibration and model benches naming every kit
cell that wt_top places, signoff extracts them from the kit's layout (about 16 fF of wiring in each
flip-flop), and the decks can check that the netlist holds them instead of copying the kit's SPICE
file (branch layout-cells). The same xmu 0.3 deck with the extracted kit cells in place of the copied ones ran to its
70 ns end without a stop, in 3587 transient iterations and 61 s. On the lighter circuit of the note on
power (104bb36) the whole cal_slow at ff_cold_pbest ran to its end:
20.285 ns at code 12 in 2474 s of CPU, and cal_fast there read 4.985 ns at code 27. cal_slow at tt
on 47f12c7, with the copied cells, had read 20.136 ns at code 9 in 2141 s of CPU; on 104bb36 with
the extracted cells it read 19.994 ns at code 9 in 2202 s.

## The bias settles again with smaller vp and copy legs

The halved vp legs of the note on power left the bias too slow after a code step (settle_code
1.805% at ss_cold against the 1% row, CI run of ffaed98). After a step the diode node vp moves with
a time constant of its gate capacitance (the vp legs, the copy legs and the line's PMOS limiters)
over the vp diode's transconductance, and the fall in the 20 ns range follows vp through the copy
into vn. The copy legs carried 18.1 um2 of gate each and the vp legs 9.1 um2, against about 25 um2
for all the line's PMOS limiters together. The stacks were cut with each leg's W/L kept (1.43 for
a vp leg, 2.85 for a copy leg, every device 0.36u long). Scratch runs of settle_code at ss_cold,
the 63-to-0 steps only (the worse direction on the earlier circuits), on scratch copies of the
branch with the bias extracted and the mirror at 228 fingers, with the bias bench at the three
corners:

| vp leg | copy leg | 5 ns rise / fall | 20 ns rise / fall | bias_ratio tt / ss_cold / ff_hot | copy margin at code 63, ss_cold |
|---|---|---|---|---|---|
| 7 x 3.6u, 3 fingers (9.1 um2) | 7 x 7.2u, 3 fingers (18.1 um2) | 0.908 / 0.992% | 1.254 / 1.805% | 3.33 / 4.03 / 4.21% (ffaed98) | 35 mV (ffaed98) |
| 7 x 3.6u, 3 fingers | 4 x 4.1u, 3 fingers (5.9 um2) | 0.657 / 0.600% | 0.574 / 0.975% | 3.33 / 3.51 / 4.21% | 44 mV |
| 4 x 2.05u, 1 finger (2.95 um2) | 4 x 4.1u, 2 fingers | 0.590 / 0.504% | 0.404 / 0.735% | 2.93 / 3.89 / 3.05% | 42 mV |
| 5 x 2.57u, 1 finger (4.6 um2) | 4 x 4.1u, 2 fingers | 0.654 / 0.509% | 0.402 / 0.737% | 2.67 / 3.65 / 3.44% | 39 mV |

The smaller copy alone took the worst step to 0.975%, met but with nothing to spare. Smaller vp
legs took the 20 ns fall to 0.74%, and going from 4.6 to 2.95 um2 a leg gained nothing more, so
what is left there is the vn side, whose legs hold 42 um2 each. A six-device vp leg (6 x 3.08u,
6.65 um2, mirror at 220) read 0.851 / 0.733% in the 5 ns range, worse than five devices, and its
20 ns run was stopped unread. The bias keeps five devices of 2.57u a vp leg, which leaves each leg
half the gate area it had for matching, and four of 4.1u in two fingers a copy leg.

The fewer devices a stack holds, the more it tracks the limiter's corner behaviour of its own
length, and the new legs draw 2.4 to 6% more limiter current than the old ones at the same DAC
current, most at ff_hot (ip at code 32: 53.0 against 51.2 uA at tt, 57.6 against 55.0 uA at
ff_hot). The model's fit of the line at two codes (`signoff sim signoff/fit/wharf_taps_fit.toml
line_fit`, continuous codes where the fitted total meets the period) put the two ends of the lock
window at:

| Bias, mirror fingers | 20 ns, tt | 5 ns, ss_cold | needed current spread |
|---|---|---|---|
| 7-device vp legs, 4-device copy, 228 | 8.05 | 53.48 | 1.721 |
| 5-device vp legs, 4-device copy, 216 | 4.01 | 47.40 | 1.735 |
| 5-device vp legs, 4-device copy, 220 | 4.99 | 48.97 | 1.733 |
| 6-device vp legs, 4-device copy, 220 | 4.23 | 47.91 | 1.738 |

against 1.810 for codes 8 to 59. The DAC unit's current is the input current over the mirror's
finger count, so the needed code times the fingers holds about steady; 236 fingers put both ends
about 2% of current inside the window (9.4 and 56.5 by the fit). The new legs cost 0.7% of the
window's spread. On the committed bias (a219618, extracted) the bias bench read a ratio error of
2.77, 3.81 and 3.41% at tt, ss_cold and ff_hot, and the copy's margin at code 63 173, 50 and
265 mV; power at tt, code 36, read 352.59 uW (135.12 in the line, 153.55 in the flip-flops, 28.81
in bias and DAC, 31.95 in the input buffers and gates, 3.16 in the arbiter).

## The mirror's end dummies and the CPU time

Every bench runs the whole macro, and ngspice spends most of a run in device evaluation, so a
run's CPU follows the device count. The extracted bias held 729 of the macro's 1576 MOS devices
(the power bench's netlist on the branch), 228 of them the mirror's own fingers and 120 the dummy
devices at the ends of the mirror's rows. A dummy with its terminals on vss carries no current
and no signal, but ngspice evaluates it like any other device. Those dummies stood on their own
active 0.6 um from the row's, so their diffusion did nothing for the edge finger, and at 16u the
edge finger's gate length is not at stake; what the edge finger sees of its neighbour is the poly.
They are now poly gates alone over field oxide, tied to vss, and the dummy rows above and below
the mirror keep their devices. The kit's DRC and LVS pass (`signoff run signoff/wt_bias.toml`).
The power bench at tt on the circuit with the 4-device copy legs and 228 fingers read 352.48 uW either way, in 185.97 s of analysis time
with the dummy devices and 175.49 s without them, both runs side by side (`signoff sim
signoff/wharf_taps.toml power --corner tt`). The leg arrays keep their dummy devices: their
devices are 0.36u and 1.24u long, where the neighbour's poly and active both matter.

## The kit cells inside the DAC and the arbiter

The benches list every kit cell with the kit's layout, but signoff takes the cells that the
schematic blocks wt_dac and wt_arbiter place (sg13g2_inv_1 in both, sg13g2_nor2_1 and sg13g2_buf_1
in the arbiter) from the kit's SPICE netlist: a run's cells.spice copies them under the two
blocks with none of their wiring, and ngspice reports "redefinition of .subckt sg13g2_inv_1,
ignored". The row arbiter_dac_kit_cells in signoff/pending keeps this open as a tool item. In its
place, `make arbiter-cells` (scripts/arbiter_cells.py) writes the arbiter benches' decks itself at
tt, with every block extracted by `signoff extract`, once with those three cells from the kit's
SPICE netlist and once from `signoff extract`. On a219618:

| Bench at tt | kit netlist | kit layout |
|---|---|---|
| arb_fast offset (latch part) | 1.105 ps (0.845 ps) | 1.125 ps (0.860 ps) |
| arb_slow offset (latch part) | 1.415 ps (1.270 ps) | 0.040 ps (-0.120 ps) |

Both are far inside the 10 ps rows, and the 20 ns range moves by 1.4 ps, about as much as its
latch part moves with it. The other corners were not run this way.

## Centring on the new bias, and what holds it

On a219618 (five-device vp legs, 236 mirror fingers) the CI run's calibrations locked the 5 ns
range at codes 36, 55 and 24 (tt, ss_cold, ff_hot) and the 20 ns range at 8, 18 and 11, so the
20 ns range at tt sits on the lock row's lower end, while the model's fit had put it at 9.4. The
window cannot move either way. More mirror fingers, less current, would lift that code, but the
20 ns step from code 63 to code 0 at ss_cold, the worst settling case, reads 0.930% at 236 fingers
against 0.737% at 228 with the same legs (the scratch run above), so the settling row bounds the
current from below as the lock row does from above. The mirror stays at 236.

The same run's stage bench read sigma over mean of 0.0182 (fall) and 0.0177 (rise) over the 39
draws that ran, against 0.0179 and 0.0154 on ffaed98: the vp legs' gate area went from 9.1 to
4.6 um2 a leg, below the 7 um2 of the bias-chain budget in the review's R3, and the bias chain's
mismatch moves every stage's current alike. Both stay inside the 3% rows and the 2.4% budget of
the whole stage.

## A stage draw without a transient operating point

In the same run, stage draw 28 gave no figure: the transient's operating point failed through
dynamic gmin stepping, true gmin stepping and source stepping ("Transient op failed, timestep too
small", trouble with node ibias), so both stage rows read as not measured. The same deck as a
plain `.op` converged by source stepping. On that draw's transient operating point (a 0.2 ns
transient of the run folder's deck by hand), itl1 at 500 and 1000, itl1 300 with 20 source steps,
gminsteps and srcsteps at 50, gmin 1e-10 and the trapezoidal method all failed the same way.
Without the deck's .nodeset, or with `noopiter`, it converged by source stepping. The hint stays,
since draw 39 of ffaed98 needed it, and the deck takes noopiter, which starts the operating point
from gmin stepping instead of a plain Newton solve from the hint. All 40 draws' transient operating
points converged with it on a219618's netlist, and draw 1's full run read 315.212 / 316.572 ps
(fall / rise) against 315.261 / 316.567 ps without it.

## The comparison's matched delay on the new bias

The comparison bench runs the current-starved line on its own copy of wt_bias at code 39, with an
input current that matches its mean stage delay to the output-split line's. On a219618 the row
compare_match read -9.20% against its 1% (mean of 40 draws), since the new legs and mirror moved
the two cells' currents apart. Nominal runs at tt (`signoff sim ... compare --samples 0` with the
input as a parameter) read -9.09% at 4.97 uA, -3.05% at 4.6 uA and -0.23% at 4.45 uA, and the
bench now takes 4.43 uA.

In the CI run of 7387d23, with 4.43 uA, comparison draw 25 found no operating point: the deck
went straight to source stepping (gminsteps=0, with noopiter), which had found every draw's in
about a third of gmin stepping's iterations, and it failed, so all eight comparison rows read as
not measured. The same draw's transient operating point (a 0.2 ns transient by hand) failed again
with the hints set to the bias's levels at 4.43 uA, and converged through gmin and then source
stepping with gminsteps at its default, both with the deck's hints and noopiter and with the new
hints alone. The deck now takes noopiter alone, like the stage bench, and keeps its hints.

Design review
=============

The plan was read before any design work, by reviewers who had no part in it, working concrete
cases through it. Each finding below is a case that failed on paper, with the fix that the design
now carries and the test or run that covers it. Rows marked *not built yet* name a covering run
that is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - cal_slow at tt. The range legs switched on both diodes, so the NMOS limiters got 1/16 of
       their fast-range current and the PMOS limiters 1/4. The slow line ran 33 to 48 ns and the
       search aliased.
     - serious
     - The PMOS copy has four legs that switch with the vp legs, so it carries the trim current
       in both ranges and only the vn legs set the NMOS ratio.
     - cal_slow at every corner, and the project row bias_ratio (each limiter's current ratio
       between the ranges at codes 0, 32 and 63, 4.0 within 5%).
   * - R2
     - arb_slow at tt. r1's output lacked the flip-flop D pin that tap16 carries, so r2 ran about
       26 ps faster than c17 in the slow range. c1 also saw another ramp than later stages.
     - serious
     - Dummy flip-flops, clock and reset tied off, on tap0 and on r1's output.
     - arb_fast and arb_slow at every corner.
   * - R3
     - stage_sigma_fall, 40 samples at tt. With bias legs sized for current alone the vn leg gave
       about 3% by itself.
     - serious
     - A 2.4% budget over limiter, bias chain and switching pair, with vn legs of 11 um2 or more
       and copy and vp legs of 7 um2 or more, and the stage bench's taps loaded by flip-flops.
       The vp and copy legs are now 4.6 and 5.9 um2, for the bias's settling after a code step
       (R23 and doc/design_notes.md); the stage's rise sigma moved from 0.0154 to 0.0177 (39
       draws on a219618).
     - stage_sigma_fall and stage_sigma_rise; the stage bench prints the line's mean stage delay
       beside c8's.
   * - R4
     - cal_slow and settle_code at every corner. The guessed simulation rate put the long runs
       past the 30-minute run limit.
     - serious
     - The rate of wt_top measured at both tolerances before the long benches were written,
       `minutes` set on the long benches, and each settling step started from the operating
       point at the old setting.
     - The rate and each bench's CPU time in the README, and the CI wall time.
   * - R5
     - arb_slow at ss_cold. A squarer that fired a fixed time after mid-supply sampled the slow
       ramps where the NMOS pair had almost no overdrive.
     - serious
     - The squarer's first inverter trips at a voltage, about 0.7 V, on the rising ramp.
     - arb_slow at ss_cold, and arb_slow at the ss_cold_typ crossing (doc/crossings.md).
   * - R6
     - Range set to slow while ref still runs at 200 MHz. Every decision aliased and the search
       ended with an arbitrary code and done high.
     - serious
     - A range change clears done and cal_en and waits for start.
     - The Icarus test of wt_cal (range change in the middle of a search, then start).
   * - R7
     - power at tt. wt_cal stayed clocked after done, the squarer dummy kept switching and the
       line cell's energy left out the limiter's channel charge.
     - serious
     - wt_cal gates its own clock after done and reports its power from its flow. The budget
       counts 30 fJ a line cell and the dummy.
     - The power row, with the bench printing each part's share.
   * - R8
     - cal_slow at any corner. Reset, the 70-cycle search and eight edge pairs after done need
       1.60 to 1.62 us, past the end of a 1.6 us run.
     - minor
     - cal_slow runs 1.8 us.
     - cal_slow.
   * - R9
     - A part with mismatch in the slow range. The four unshared cells spread about 0.4% of the
       period at 1 sigma, and at 3 sigma the calibration budget reached 3.4%.
     - minor
     - The term carried in the budget, and the four cells enlarged if the model's 3-sigma spread
       passes 3%. Lock codes of 16 or above were aimed at, but R13's centring puts the 20 ns range
       at codes 10 to 19 (CI run of a2b4cb7), so the model must carry the spread at code 10.
     - The model bench's spread figures in the datasheet: at 3 sigma, 0.73 to 0.88% of the period
       in the 5 ns range and 1.32 to 1.62% in the 20 ns range, trim step included, at the three
       corners (model bench, CI run of 35633e2). The four cells were not enlarged.
   * - S1
     - start left high. A search that runs whenever start is high starts again at once after a
       range change, with the old reference still running, and repeats after every done.
     - serious
     - start is a synchronised rising edge. After reset, done or a range change, wt_cal must see
       start low and then high before it searches.
     - The Icarus test of wt_cal (start held high across a range change and across done).
   * - S2
     - Power-up with the cascode gate vcn fed from a cascoded copy. Both cascodes start off, no
       current reaches the vcn branch, and the bias can stay at zero.
     - serious
     - vcn and vbn come from the one input branch, through a kit resistor between them, so no
       zero-current state is stable.
     - The project row startup (supply ramped from zero at every corner).
   * - R10
     - arb_slow at ss_cold, -119.5 ps (first circuit), and arb_fast -24.1 ps there. r1 was driven
       by the sharp edge of its gate and c16 by a line ramp, so r2 ran faster than c17.
     - serious
     - Shaping cells cs and rs, driven by identical gates, so every cell of the reference path has
       the input ramp and load of its twin. The dummy flip-flops on tap0 and r1o are out of reset,
       because a flip-flop held in reset loads its D pin less.
     - arb_fast and arb_slow at every corner; the bench prints the latch's own part beside the
       offset.
   * - R11
     - Slow range, a code change at one ref edge and the decision ten cycles later. The compared
       edge had left the line input about 120 ns after the change.
     - serious
     - Each wait is 44 cycles (5 ns range) or 14 (20 ns range), so the deciding edge is launched
       200 ns after the code changed.
     - sar_bench (the age of the deciding edge and the cycle counts), cal_fast and cal_slow,
       settle_code.
   * - R12
     - ss_cold, 5 ns range, code 63. The PMOS copy had 0.26 V across it against about 0.35 V of
       overdrive, and centring the current makes it worse.
     - serious
     - Limiters of 4.8u/0.24u and 2u/0.65u, with the bias legs scaled alike (NMOS legs of eight
       4.2u/1.24u devices) and the mirror at 112 fingers. vn at ss_cold and code 63 is 0.696 V, not
       the 0.64 V aimed at, and the copy's drain-end device keeps 46 mV of saturation margin
       there (bias bench on the extracted bias, CI run of 80d81fc); the range ratio holds within 4.3%.
     - bias_ratio at every corner (the bias bench prints the copy's margin and vp at code 63), and
       the crossing runs.
   * - R13
     - The current is set by ibias, so the C V over I part of the delay grows with the supply, and
       the needed current spread over 1.7 to 1.8 times against the 1.81 that codes 8 to 59 span.
     - serious
     - The input mirror has 112 fingers, which centres the needed current of the extracted line,
       with the routes in wt_top, on the window. The needed current spreads 1.75 times by the
       untrimmed sweep (benches/sweep.sp), against 1.64 before the larger NMOS limiter, so the
       locks sit one to two codes inside the window's ends. Stronger switches and larger limiters,
       tried to shrink the span in the cell, slowed the fast range more than they helped
       (doc/design_notes.md).
     - lock_fast and lock_slow (final codes of cal_fast and cal_slow, 8 to 59), and the crossing
       runs (no code at 0 or 63).
   * - R14
     - The first circuit's runs added up to about 246 CPU minutes, and one cal_fast run took more
       than 27 minutes beside one other run, against a 30-minute run limit.
     - serious
     - The calibration and settling decks cap the time step at 100 ps in the 20 ns range (KLU was
       tried and dropped, doc/design_notes.md), the calibration deck keeps ngspice's trtol, which
       d_cosim would cut to 1 (30% less CPU), the arbiter bisection starts from a narrow bracket
       and stops at about 2 ps, and the long benches set `minutes` with room for a slower
       machine. The budget itself moved to R19.
     - The CPU time of each bench in the README, and the CI wall time (R19).
   * - R15
     - Larger limiters on c0, r1, c17 and r2 alone would give r2 another input ramp than c17, the
       mechanism of R10.
     - serious
     - Every cell is the one wt_osi, so any limiter change reaches all cells alike.
     - The model's spread of the six unshared cells, at 3 sigma: 0.45 to 0.56% of the period in
       the 5 ns range and 0.95 to 1.09% in the 20 ns range (model bench, CI run of 35633e2), so the
       20 ns range misses the 0.85% and stands on the pending list as unshared_spread. Three
       attempts at larger limiters (design notes) read 0.76 to 0.90% at tt on the model bench's
       short lines, schematic cell, but spread the needed current 1.93 to 2.17 times against the
       1.81 of codes 8 to 59, so the fix breaks the lock window and is not built.
   * - R16
     - power at tt. The input buffers measured 36.8 uW against 15 uW budgeted, because their supply
       also drives the sampling clock buffer.
     - minor
     - The power table carries the measured shares.
     - power.
   * - R17
     - cal_fast at ss_cold. The macro carried no wiring between its drawn blocks, so every tap
       lacked the route to its flip-flop. A run with 1.3 fF on each tap locked at code 62.
     - serious
     - A floorplan (doc/layout.md) with equal-length tap routes and equal twin routes, each route
       in wt_top as its length times the kit's capacitance per um (0.91 to 1.01 fF a tap). Headroom
       first: an NMOS limiter of 2u/0.65u with vn legs of eight 4.2u/1.24u devices lowers vn at code
       63 by about 50 mV. Then the mirror went to 112 fingers, which centres the current.
     - lock_fast and lock_slow at every corner: codes 39, 56 and 30 in the 5 ns range and 9, 19 and 15 in the 20 ns range (tt, ss_cold, ff_hot, CI run of 80d81fc). bias_ratio, with the copy's margin
       at code 63 printed (0.172, 0.046 and 0.274 V). arb_fast and arb_slow. inl (0.10 to 0.22
       tap at the three corners, model bench, CI run of 35633e2).
   * - R18
     - The bias mirror's arrays had no dummies, so the edge effects of their outer rows and row
       ends, which the kit's models leave out, fell on live legs.
     - serious
     - A dummy row at both edges of the PMOS leg array, the vn leg array and the input mirror, and a
       dummy device at each row end. Magic cannot give a same-net dummy its own junction. The first
       dummy on each supply takes the whole supply diffusion and the rest take none, and no figure
       moves with it (doc/design_notes.md). The dummies are kept.
     - signoff/wt_bias.toml (DRC, LVS, extraction, bias_block_ratio 2.55 to 4.13%), and bias_ratio at every
       corner. The CPU time of each bench is in the README.
   * - R19
     - The CI runs of the extracted design took 58 and 64 minutes against a 45-minute ceiling, and
       the kit flip-flops carry most of each calibration run.
     - serious
     - The flip-flops stay kit cells, and every bench sets `minutes` at 1.5 times its longest run
       in CI. On 7d5ea3b every bench run kept under 45 minutes of CPU (cal_fast 36.0 at most, its
       model's line runs included), and CI took 68.9 minutes (80.9 on 35633e2, with longer model
       runs and a slower machine), against the 75 aimed at.
     - The README's table of CPU time per bench and corner, and CI's wall time.
   * - R20
     - `make setup calibrate` printed a calibration and then exited with make's error 2, because
       cal_fast also carries model_fast, which is not measured yet.
     - serious
     - The model is in, and cal_fast prints model_error_pct beside the calibration's figures.
     - `make setup calibrate` on a clean clone (not run again here).
   * - R21
     - arb_slow with gr at the reference buffer and r1o's dummy flip-flop across the line from
       tap0's: the reference path's first edge would be 8 to 25 ps late.
     - serious
     - Each input gate beside its shaping cell with the buffer midway on one net, r1o's dummy
       flip-flop beside the reference path, and the twin routes equal by construction in wt_top
       (0.220 fF on g0 and gr, 0.943 fF on tap0 and r1o, 0.963 fF on tap17 and rep).
     - arb_fast and arb_slow at every corner (-0.25 to 0.87 ps and -1.20 to -0.01 ps on 80d81fc), and cal_fast and cal_slow.
   * - R22
     - stage at tt on other draw sets read 2.53% and 2.73% for the fall, above the 2.4% budget.
     - serious
     - The NMOS limiter grew to 2u/0.65u, 1.9 times the gate area of 1.25u/0.55u (R17 needed its
       higher W/L as well), with its vn legs and the centring to match.
     - stage at tt on CI's 40 draws (fall 0.0190, rise 0.0149 on 80d81fc) and on 40 draws with seed 4101 (fall 0.0205, rise 0.0149 on 0ed4296).
   * - R23
     - power at tt with the tap flip-flops extracted from the kit's own layout read 369.4 uW
       against 360 uW, and the same cells slowed the line by about 1%. The kit's SPICE netlist
       carries none of a cell's wiring, and every bench simulated the kit cells from it.
     - serious
     - Every kit cell that wt_top and the line place, and those of the line bench and the
       comparison, is listed with the kit's layout, and the command benches name them, so signoff
       extracts them and simulates the extraction in every row. The kit cells inside the DAC and
       the arbiter are listed as well, but signoff takes them from the kit's SPICE netlist: a tool
       item in signoff/pending (arbiter_dac_kit_cells), with `make arbiter-cells` in its place.
       Power came back with the cell's PMOS switch at 3.5u, the vp diode legs at half the W/L so
       the DAC carries half the current, and a buf_2 on the sampling clock. The vp and copy legs
       were then cut to five and four devices of 0.36u so that vp settles after a code step, and
       the mirror centred again at 236 fingers. The study and what each step cost are in
       doc/design_notes.md.
     - power at tt (352.59 uW at code 36, extracted, CI run of 7387d23), every other row on the
       same cells at the three corners, the power in both ranges at three corners from `make
       power-table` (doc/datasheet.md), and `make arbiter-cells` on a219618 (arb_fast 1.105 ps
       with the cells from the kit's netlist against 1.125 ps from its layout, arb_slow 1.415
       against 0.040 ps, at tt).
   * - R26
     - With 55 fixed units and a 6-bit trim, ibias 7% high pinned the 20 ns range at code 0 at ff,
       85 C, 1.08 V, and 6% low pinned the 5 ns range at 63 at ss_cold.
     - serious
     - The datasheet states the tolerance of the bias input from calibrations at both ends with
       ibias off nominal. The window sits where two locked rows hold it: the 20 ns range at tt
       locks at code 8, the lock row's end, and the worst code step at ss_cold settles to 0.930%
       against 1% with the mirror at 236 fingers, so the current can move neither way. The
       ends are code 55 at ss_cold in the 5 ns range and code 2 at ff, 85 C, 1.08 V in the 20 ns
       range, about 6.8% and 3.6% from pinning; on the previous bias, with seven-device vp legs
       that settled too slowly, they were about 7.6% and 7.3%.
     - The commands of `make crossings` on 7387d23: cal_fast at ss_cold with 9.5 uA locked at code
       60, and cal_slow at ff, 85 C, 1.08 V at code 2 with 10 uA and code 1 with 10.2 uA
       (doc/crossings.md).
   * - R27
     - cal_slow at ff, -20 C, 1.32 V with best-case passives stopped on "timestep too small" at
       1.356 us.
     - serious
     - The stop was in the integration, at edges of the tap flip-flops' master latches, whose
       nodes had no capacitance because the calibration copied the kit's SPICE netlist. The
       flip-flops now come from the kit's layout in every bench (R23).
     - cal_fast and cal_slow at the crossing ff_cold_pbest in `make crossings`: 5.010 ns at
       code 25 and 20.092 ns at code 10 on 7387d23 (doc/crossings.md).
   * - R28
     - A 5 ns search at ff_hot started just after power-up kept bit 5 on the unsettled bias and
       locked too fast.
     - serious
     - The procedure holds start low for 3 us after power-up.
     - The startup row (bias settled at 3 us).
   * - R29
     - tap_spread on the whole wt_top after done read over 1.5%, because vp and vn lack the line
       bench's 1 pF.
     - minor
     - The documents give tap_spread as the line alone under that bench.
     - tap_spread on benches/line.sp.

# Calibration logic

wt_cal (rtl/wt_cal.sv) trims the line's current with a 6-bit successive-approximation search,
clocked by ref. A rising edge of start begins the search at code 32. Each trial code is held for
44 reference cycles in the 5 ns range and 14 in the 20 ns range, so that the edge that decides a
bit leaves the line 200 ns after the code changed. The decision clears the bit under test when the
synchronised early says the line is too fast, and sets the next bit. After bit 0 wt_cal waits once
more and raises done. A search takes 308 cycles (1.54 us) in the 5 ns range and 98 cycles
(1.96 us) in the 20 ns range. cal_en is high only while the search runs.

After done, wt_cal stops its own clock with the kit's clock gate (sg13g2_lgcp_1) until start or
range moves, so in normal use it draws the clock gate's clock power and leakage only. A range
change clears done and cal_en and waits for the next start edge, because the new reference may
not have arrived yet.

| Port | Direction | Meaning |
|---|---|---|
| clk | input | ref, 200 MHz at most |
| rst_n | input | asynchronous reset, active low |
| start | input | a rising edge starts a search (synchronised inside) |
| range | input | 1 for the 5 ns range, 0 for the 20 ns range (synchronised inside) |
| early | input | the arbiter's SR latch, 1 when the line is too fast (two synchroniser stages) |
| trim[5:0] | output | DAC code, 32 in reset |
| cal_en | output | high while the search runs |
| done | output | high from the end of a search until start or range moves |

## Verification

| Bench | Command | What it runs | Figure |
|---|---|---|---|
| sar_bench | `make -f Makefile.cal sar-bench` | tests/sar/tb_wt_cal.sv in Icarus, around a behavioural line: nine sequences with every change of trim, cal_en and done checked against its cycle, then one search on the model's line at each corner and range | failures |
| sar_reset | `make -f Makefile.cal sar-reset` | tests/sar/tb_wt_cal_reset.sv in Icarus | unknown_outputs |
| sar_flow | `bash flow/sar_flow.sh` | the stock flow, OpenSTA at slow and fast, the reset test on the routed netlist, power | route_violations, setup_slack_ns, hold_slack_ns |

`make -f Makefile.cal test-sar` runs both Icarus benches and tests/sar/table_cases.sh, which
garbles copies of the model's table and checks that the bench counts a failure on each. Every
simulation uses the kit's own cell models (sg13g2_stdcell.v and sg13g2_udp.v under
`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog`), read as shipped by Icarus, by Verilator's
lint and by the d_cosim library that `make cal-so` builds with vlnggen. Icarus warns that it
ignores the kit's edge-sensitive `ifnone` specify paths, and the make targets drop that one
warning. Verilator needs `--timescale`, because the kit's files carry a timescale and ours do not,
and rtl/sim/kit_cells.vlt turns its warnings off for the kit's files only.

### The model's line

The bench's line can take its delay from the model's table, tests/sar/line_model.txt, which
wtmodel/sar_table.py writes. It holds one data line for each corner and range, and '#' lines are
comments:

```
<corner> <range> <period_ps> <offset_ps> <d0> <d1> ... <d63>
```

corner is tt, ss_cold or ff_hot, range is fast or slow, and every number is a decimal real in ps.
d_c is the total delay tap0 to tap16 at code c. The arbiter's offset is tap16 of one edge minus
tap0 of the next at the flip, so early is 1 when d_c minus the period is below the offset. Each
search must end within one code of the code whose delay lies nearest the period. The bench counts
as failures a missing file, a line with the wrong number of fields, a field that is not a decimal
number, an unknown corner or range, a period that is not the range's (5000 or 20000 ps), a delay
that is not positive, a second line for one corner and range, and every corner and range without a
good line.

The table comes from `make sar-table`: the line_fit bench fits t_fixed and C V / I to line runs
at two codes of each range at each corner (doc/model.md), and the offsets are the arbiter benches'
of a sign-off run. The committed table was written from the line_fit runs on 6166a73 and the
arbiter runs of the CI run of 80d81fc (the same circuit). On it the six searches ended within one
code of the best (39, 9, 57, 20, 30 and 15 against best codes 40, 10, 57, 20, 31 and 15), and
`make test-sar` read 15 passed, 0 failed on 3c240c2. On a development table under build/
(d_c = t0 + k/(55 + c), not committed) every garbled copy counted at least one failure (`make -f
Makefile.cal test-sar LINE_MODEL=build/sar/dev/good.txt` on e430d6f).

### Reset

The reset test starts with every input and ref unknown, resets in the middle of a clock phase,
runs a 5 ns search, a range change and a 20 ns search, changes range in the middle of a search,
resets in the middle of a search with start unknown during reset and high after it, and resets
once more while the clock is stopped after done. early is unknown whenever cal_en is low and for
six cycles after every code change. From the first fall of rst_n, trim, cal_en and done are checked
every 50 ps and 1 ps after every change of an output, of ref or of rst_n, 258,085 checks in all.
The test gives no figure, and fails, when its sequence does not run as planned.

An `if` in RTL takes an unknown condition as false, so the RTL can hide an unknown that gates
would pass on. The flow script therefore runs the same test on the routed netlist with the kit's
gate models, and fails on any unknown output there.

## Stock flow

flow/sar_flow.sh runs OpenROAD-flow-scripts from `$FLOW_HOME` with flow/config.mk and
flow/wt_cal.sdc, under build/flow, up to the final report. The core is 100 um square inside a
140 um die, because the platform's power ring needs a core of 100 um or more. The flow repairs at
its slow and fast corners (CORNERS = slow fast) with a hold margin of 0.1 ns, builds the clock tree
with at most 8 sinks a leaf, and routes on tracks at the cells' pitches (0.48 um by 0.42 um on
Metal1 to Metal5). The fill has no decap cells.

| Constraint | Value |
|---|---|
| ref | 5 ns, uncertainty 0.1 ns for setup and 0.05 ns for hold |
| derate | 0.95 early and 1.05 late, on cells and nets |
| rst_n, start, range, early | asynchronous: at most 2.0 ns from the port, clock latency ignored, no hold check |
| trim, cal_en, done | 1.0 ns of the period held back outside, 10 fF load |
| input drivers | sg13g2_buf_2 |

The rst_n bound also times the release of reset. It needs no synchroniser, because after reset
only the synchroniser stages move in the first cycles, and the search registers hold until a
start edge has passed them. start and range reach the clock gate's enable unsynchronised while
the clock is stopped, and their bound is checked there too.

After the flow, OpenSTA times the routed netlist at each corner alone, with the kit's Liberty from
`$PDK_ROOT` (revision 0.1.4, one newer than the flow's copy), the SDC above and the flow's
extracted parasitics (6_final.spef). The extraction has one set of rules, so both corners use it.
The script fails on any net without parasitics (the clock tree's dummy loads aside), any
unconstrained endpoint or OpenSTA warning, and any missing report. route_violations adds the
detailed router's remaining markers, the nets that check_antennas flags and the nets left without
wires.

## Results

From `signoff sim signoff/wharf_taps.toml sar_flow --corner tt -j 1` on e430d6f. The flow took
79 s of wall time on one core, and the whole bench 80 s. A run of the same script before the
commit took 89 s.

| Item | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| worst setup slack | 0.929 ns | 1.552 ns |
| worst hold slack | 0.351 ns | 0.115 ns |

The worst setup slack at slow is the rst_n bound (recovery at trim[5] and done). The worst clocked
path at slow, count[0] to trim[0], has 2.58 ns to spare. route_violations is 0 (no marker, no
antenna net, no unrouted net), and the routed netlist gave no unknown output in the reset test.
The design has 168 cells, 25 of them flip-flops, in 2645 um2.

Power comes from OpenSTA on the routed netlist with its parasitics and the kit's typical Liberty
(1.2 V, 25 C), with the activity of a gate-level simulation of that netlist (flow/workload.sv, the
kit's models, zero delay) read from VCD. Both windows run ref at 200 MHz.

| Window | Power | Of which |
|---|---|---|
| 5 ns search, cal_en rise to 2 ns after done (1.542 us) | 422 uW | flip-flops 307 uW, clock tree 93 uW, logic 22 uW |
| 2 us from 100 ns after done | 3.22 uW | clock gate's clock pin 3.19 uW, leakage 0.032 uW |

A search therefore takes about 0.65 nJ. After done the gated clock stops, and what remains is the
clock gate's own clock input, which ref keeps switching, and leakage. The charge of the clk input
net itself is counted with its driver, outside wt_cal. The flow's own final report,
with its default activity and the clock always running, gives 361 uW at the slow corner.

`make -f Makefile.cal cal-so`, `make -f Makefile.cal test-sar test-cosim-order` and the two Icarus
benches through `signoff sim signoff/wharf_taps.toml sar_bench sar_reset --corner tt -j 2` were
run on e430d6f as well. cosim_order passed, sar_reset read 0, and sar_bench read 7, because the
model's table was not in yet. The calibration benches, which load the d_cosim library, were not run after the change to
the kit's clock gate model. A short d_cosim deck with early held low (under build/, not committed)
ran a 5 ns search from 32 to 63 with done on the new library.

The planted fault tests/faults/sar_decision_inverted.patch inverts the decision. Applied by hand to
a copy of e430d6f, it took sar_bench from 0 to 14 failures on the development table, and from 7 to
15 without a table.

# Layout

Two blocks are drawn: the line (wt_line) and the bias mirror (wt_bias). Each is a short klayout.db
script in layout/ that places the PDK's PCells and wires them by hand, and `make gds` builds
build/gds/wt_line.gds and build/gds/wt_bias.gds from them. The GDS is never committed. The DAC
and the arbiter are still simulated from their schematics. The kit cells (flip-flops, buffers,
gates, ties, and the arbiter's and the DAC's inverters) are simulated from the kit's own layout,
which signoff extracts like a drawn block.

Every drawn block has a configuration of its own (signoff/wt_line.toml, signoff/wt_bias.toml)
that runs the PDK's DRC deck, the LVS match and the extraction (capacitance only), and one row
on the block alone. The rows of the specification run on the extracted netlists of both blocks
(see "The extracted macro" below).

## Line

![wt_line](wt_line.png)

wt_osi is drawn once, 3.2 um wide and 11.2 um high, and placed 22 times in one orientation. The
line (cs, c0 to c17) fills the upper row and the reference path (rs, r1, r2) a second row under
the line's end, with r2 under c17, so that tap17 and rep leave the block side by side toward the
arbiter. A dummy cell closes each end of both rows, so every live cell has a cell on each side. In
a dummy every PMOS terminal is on vdd and every NMOS terminal on vss, and the LVS match drops it.
The block's bounding box, wells included, is 67.68 um by 23.14 um (1566.1 um2).

Inside the cell the switches are on the left and the limiters on the right, and both limiter
drains sit under one Metal1 strip. That strip is the tap, and it runs straight into the next
cell's gates, so neighbouring cells are wired by abutment. vdd and vss are Metal1 rails over an
ntap1 strip (1 um wide) and a ptap1 strip in every cell, and vp and vn run along each row on
Metal2. Metal3 straps over the last dummy column join the two rows.

| Net | Wiring capacitance (extracted) |
|---|---|
| tap0 to tap16, cso, rso, r1o | 1.79 to 1.80 fF each |
| tap17, rep | 1.14 fF |
| g0, gr | 0.74 fF |
| vp, vn | 18.6 fF, 21.2 fF |
| whole block | 107.2 fF |

The schematic used to carry 2 fF on each tap. With the rows on the extracted line, wt_top carries
no estimate, so the wiring from the taps to the flip-flops, which is not drawn, is left out. The
extracted line is faster than the schematic, mostly because extracted devices are simulated with
pre_layout=0, which drops the model's own estimate of the gate overlap (doc/design_notes.md).

The line's own row, tap_spread, is the worst two-stage delay (tap k-1 to tap k+1, both edges)
against the line's mean, from benches/line.sp with the line alone under diode replicas of the
limiters, 1 pF from vp to vdd and from vn to vss, and flip-flop loads on its taps (limit 1.5%). It
is a figure of the line under that bench only. In wt_top vp and vn carry no such capacitors, and
the kicks that the passing edges give them reach the stage delays, so the two-stage spread of the
macro on its own bias exceeds the row's 1.5%. No bench of the project measures it on wt_top.

## Bias mirror

![wt_bias](wt_bias.png)

The block has two columns, each with its own Metal3 bus channel, joined by Metal4 straps. It is
168.4 um by 142.7 um (24035 um2, the area figure of signoff/wt_bias.toml).

The left column holds the vn diode legs, the range switches and the PMOS array. A vn leg is a row
of eight 4.2u/1.24u devices (two fingers each) over its 0.36u switch, and the rows are stacked as
xnd2, xnd0, xnd1, xnd3, with leg 0 inside. The vp diode legs (d), five 2.57u/0.36u devices over a
0.3u/0.19u switch each, and the PMOS copy legs (c), four 4.1u/0.36u devices of two fingers over a
0.52u switch each, share one array of eight rows in the order d c c d,
well tie, c d d c, so both groups have their centroid in the middle of the array. Leg 0 of each
(xpd0 and xpc0) sits in the middle, one on each side of the well tie. The range switches sit
between the two arrays, which keeps the vp and gp wiring short.

The right column holds the input mirror, its cascode, the two rppd resistors and the range decode.
The mirror's fingers (0.3u/16u) are drawn in rows of four. Their count is one constant in
layout/wt_bias.py (MIRROR_FINGERS, 236 now) and must follow xmin in spice/wt_bias.spice. Substrate
tie rows split the mirror's rows into groups of at most 12 (five at 236 fingers), which keeps
every row within the 20 um of LU.b for any count. The two inverters are instances of the PDK's
sg13g2_inv_1.

Every matched array ends in dummies. The vn leg array and the PMOS array each have a dummy row at
the bottom and at the top, drawn device for device like the leg row next to it, and every leg row
has a dummy device of its stack size (4.2u/1.24u, 2.57u/0.36u or 4.1u/0.36u) at each end. The
mirror has a dummy row below its first row and above its last one, and at each end of every row
a dummy gate of 0.3u/16u drawn in poly alone, over field oxide and tied to vss. A dummy device
has its gate, source and drain on its own supply (vss for NMOS, vdd for PMOS), and the LVS match
drops it. The mirror's row ends were dummy devices on their own active until the CPU study in
doc/design_notes.md ("The mirror's end dummies and the CPU time"): that active stood 0.6 um from
the row's, so its diffusion did nothing for the edge finger, and what the edge finger sees of its
neighbour is the poly, which stays. The extracted block has 489 MOS devices, 111 of them dummies,
against 729 and 279 with 228 mirror fingers, dummy devices at the mirror's row ends and the
earlier leg stacks (`signoff extract signoff/wharf_taps.toml wt_bias` on both layouts).

Magic cannot give these dummies the junction of their own finger. Because source and drain are on
one net, it extracts a single diffusion terminal, which carries only one side's area, and the
other side falls back to the whole diffusion of the supply net. The first dummy on each supply
takes it (as = 1.83e-9 m2 on one NMOS dummy now) and every other dummy gets as = 0. These
junctions sit between a supply and the same supply, so they do not change the bias. The run
time follows the device count instead.

| Net | Wiring capacitance (extracted) |
|---|---|
| vp | 19.7 fF |
| vn | 43.6 fF |
| vbn | 1530 fF (a DC node, the gate line of the mirror and the DAC) |

The figures are the sums of the extracted capacitors on each net (`signoff extract
signoff/wharf_taps.toml wt_bias`); on the layout with the earlier leg stacks and 228 mirror
fingers the same sums read 27.5, 42.7 and 1482 fF. The schematic's estimate was 20 fF on vp and vn. Most of the extra is wiring inside the PMOS
n-well. The block's own row, bias_block_ratio, is the fast-to-slow current ratio of the limiter
replicas at codes 0, 32 and 63, from benches/bias_block.sp with the DAC replaced by a sink of its
own units on vbn (limit 5%, like bias_ratio on the macro).

## Floorplan

Only the line and the bias are drawn. The rest of the macro is placed on paper around them, and
every route between the blocks is carried in wt_top as one capacitor to vss, so that the rows see
the macro as it will be wired.

```
        x:  0           12.96         25.92         38.88        51.84 um
            +-------------+-------------+-------------+-------------+
  row 3     | ff1         | ff5         | ff9         | ff13        |   tap flip-flops,
  row 2  [d]| ff2         | ff6         | ff10        | ff14        |   sg13g2_dfrbpq_1,
  row 1     | ff3         | ff7         | ff11        | ff15        |   12.96 x 3.78 um,
  row 0     | ff4         | ff8         | ff12        | ff16        |   rows flipped in turn
            +-------------+-------------+-------------+-------------+
 ref-[buf]-+-[g0] cs c0 c1 c2 ... c15 c16 c17 |  line, upper row           --tap17--+  +---------+
           |        ^tap0 ^tap1         ^tap16                                        +->| arbiter |
           +-----------------------[gr] rs r1 r2 |  reference path, lower row  --rep--+  +---------+
                                          [d]        (r1's dummy flip-flop below)
            +--------------------------------------+
            | wt_bias and wt_dac                   |--> vp, vn up to the line's rails
            +--------------------------------------+
```

The taps leave the line at a 3.2 um pitch, and the four flip-flops of column c take taps 4c+1 to
4c+4. The far row takes the column's first tap, which lies right under its D pin, and each nearer
row takes the next tap to the right, so the shorter climb is paid back by a longer run along the
row. Each tap rises on Metal3 from its strip, 2 um inside the cell, and runs along its row on
Metal2 to the D pin (0.43 um from the cell's left edge, 1.48 um above its bottom, or 2.30 um in a
flipped row). The columns sit at 12.96 um against the taps' 12.8 um, so the runs along the rows
drift by 0.16 um a column. The dummy flip-flop of tap0 (d) stands mirrored left of column 0 in
row 2, and that of r1o below the reference path, on the same route. Each input gate sits beside
its shaping cell, and the reference buffer sits midway between them on one net. tap17 and rep
leave the line side by side and reach the arbiter on routes of one length.

Capacitance per um at the minimum width of 0.2 um, from the PDK's Magic extraction rules
(ihp-sg13g2-extract.tech, nominal, area and fringe to substrate): Metal2 73.2 aF/um, Metal3 65.1
aF/um. Two routes side by side add a sidewall term of 40.98 aF um / (space - 0.033 um) on Metal2
and 37.68 aF um / (space - 0.045 um) on Metal3 to each.

| Route | Metal3 | Metal2 | Capacitance |
|---|---|---|---|
| tap1, tap5, tap9, tap13 (row 3) | 14.82 um | 0, 0.16, 0.32, 0.48 um | 0.965, 0.976, 0.988, 1.000 fF |
| tap2, tap6, tap10, tap14 (row 2) | 11.86 um | 3.20, 3.04, 2.88, 2.72 um | 1.006, 0.995, 0.983, 0.971 fF |
| tap3, tap7, tap11, tap15 (row 1) | 7.26 um | 6.40, 6.24, 6.08, 5.92 um | 0.941, 0.929, 0.918, 0.906 fF |
| tap4, tap8, tap12, tap16 (row 0) | 4.30 um | 9.60, 9.44, 9.28, 9.12 um | 0.983, 0.971, 0.959, 0.948 fF |
| tap0 and r1o, to their dummy flip-flops | 11.86 um | 2.34 um | 0.943 fF each |
| tap17 and rep, to the arbiter | | 12 um, the last 2 um side by side at 1 um | 0.963 fF each |
| g0 and gr, gate to shaping cell | | 3 um | 0.220 fF each |
| refb, buffer to both gates | 2 x 27 um | | 3.515 fF |
| vp and vn, bias to the line's rails | 15 um, side by side at 1 um | | 1.57 fF each |

The sixteen tap routes spread from 0.906 to 1.006 fF, and each twin pair (tap0 and r1o, tap17 and
rep, g0 and gr) is equal by construction, against the 0.15 fF that the arbiter's limit allows. The
clock and reset trees of the flip-flops keep their estimates of 10 fF each.

## The extracted macro

Every row of the specification runs on the extracted netlists of both blocks, with the routes of
the floorplan in wt_top. A first run on both blocks (`bash .ci/run` on e6b4c9b) missed
stage_sigma_fall (0.0311), and the NMOS limiter grew to 1.25u/0.55u for it (a2b4cb7, every locked
transistor row met without the routes). With the routes in, the ss_cold lock of the 5 ns range
moved above the window, so the NMOS limiter grew again, to 2u/0.65u with vn legs of eight
4.2u/1.24u devices, for the PMOS copy's headroom at code 63, and the mirror went to 112 fingers.
The CI run of 80d81fc met every locked transistor row at every corner: lock codes 39, 56 and 30 in
the 5 ns range and 9, 19 and 15 in the 20 ns range (tt, ss_cold, ff_hot), and stage_sigma_fall
0.0190 at code 39 (README).

## The rule script

scripts/layout_rules.py measures two rules on the flattened top cell of each built GDS (`make
rules`, part of `make test`). A violation, a missing or unreadable file, or a layout without the
layers a rule needs fails it, and the script ends with one `FAIL rule file` line for each.

LU.b takes N+ active as Activ outside pSD and nSD:block, outside NWell and PWell:block. A
substrate tie is Activ inside pSD, outside both wells, that touches a Cont under Metal1. Each tie
is grown by 20 um with a 64-sided circle whose corners lie on the radius, and every piece of N+
active left outside the grown ties is reported. This is stricter than the PDK's deck, which only
flags an N+ area that touches no grown tie at all, so a long strip with one end near a tie fails
here.

The wide-metal rules follow the deck's M1.e, M1.f, Mn.e, Mn.f and TM2.bR. The wide part of a
layer is what is left after it is shrunk and grown again by half the width limit. The whole
layer is then checked for space against its wide part, with projection metrics, over a parallel
run above the limit:

| Rule | Wide line | Run above | Space |
|---|---|---|---|
| M1.e | Metal1 wider than 0.3 um | 1 um | 0.22 um |
| M2.e to M5.e | Metal2 to Metal5 wider than 0.39 um | 1 um | 0.24 um |
| M1.f to M5.f | wider than 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 wider than 5 um, outside IND | 50 um | 5 um |

tests/test_layout_rules.py draws small layouts that pass and fail each rule, and checks that a
missing file, an unreadable file, two top cells and a layout with no metal fail.

## Pictures

doc/wt_line.png and doc/wt_bias.png are made by `make layout-png` (scripts/layout_png.py, with
the PDK's layer colours) from the built GDS.

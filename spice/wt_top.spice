* wt_top: the delay-line macro
* wt_core splits the supply by part so the power bench can read each share. wt_top ties the
* parts to one vdd and has the macro's ports.

.subckt wt_top ref sample rst_n range cal_en trim5 trim4 trim3 trim2 trim1 trim0 ibias early
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss
xcore ref sample rst_n range cal_en trim5 trim4 trim3 trim2 trim1 trim0 ibias early
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdd vdd vdd vdd vss wt_core
.ends wt_top

.subckt wt_core ref sample rst_n range cal_en trim5 trim4 trim3 trim2 trim1 trim0 ibias early
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd_line vdd_ff vdd_bias vdd_io vdd_arb vss

* input buffers
* buf_2 on ref drives the two input gates, and buf_2 on sample the 16 clock pins. A buf_4 on
* sample drew about 3 uW more at 200 MHz, the flip-flops included (power bench, schematic).
xbref refb ref vdd_io vss sg13g2_buf_2
xbsample sampleb sample vdd_io vss sg13g2_buf_2
xbrst rstb rst_n vdd_io vss sg13g2_buf_2
xtie one vdd_io vss sg13g2_tiehi
xtie_off zero vdd_io vss sg13g2_tielo

* input gates, identical for cs and rs
xg0 g0 refb one vdd_io vss sg13g2_nand2_1
xgr gr refb cal_en vdd_io vss sg13g2_nand2_1

* line and reference path
xline g0 gr tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 r1o rep vp vn vdd_line vss wt_line

* tap flip-flops, q[k] holds tap k+1
xff1 q0 sampleb tap1 rstb vdd_ff vss sg13g2_dfrbpq_1
xff2 q1 sampleb tap2 rstb vdd_ff vss sg13g2_dfrbpq_1
xff3 q2 sampleb tap3 rstb vdd_ff vss sg13g2_dfrbpq_1
xff4 q3 sampleb tap4 rstb vdd_ff vss sg13g2_dfrbpq_1
xff5 q4 sampleb tap5 rstb vdd_ff vss sg13g2_dfrbpq_1
xff6 q5 sampleb tap6 rstb vdd_ff vss sg13g2_dfrbpq_1
xff7 q6 sampleb tap7 rstb vdd_ff vss sg13g2_dfrbpq_1
xff8 q7 sampleb tap8 rstb vdd_ff vss sg13g2_dfrbpq_1
xff9 q8 sampleb tap9 rstb vdd_ff vss sg13g2_dfrbpq_1
xff10 q9 sampleb tap10 rstb vdd_ff vss sg13g2_dfrbpq_1
xff11 q10 sampleb tap11 rstb vdd_ff vss sg13g2_dfrbpq_1
xff12 q11 sampleb tap12 rstb vdd_ff vss sg13g2_dfrbpq_1
xff13 q12 sampleb tap13 rstb vdd_ff vss sg13g2_dfrbpq_1
xff14 q13 sampleb tap14 rstb vdd_ff vss sg13g2_dfrbpq_1
xff15 q14 sampleb tap15 rstb vdd_ff vss sg13g2_dfrbpq_1
xff16 q15 sampleb tap16 rstb vdd_ff vss sg13g2_dfrbpq_1

* dummy flip-flops on tap0 and r1o load c0 and r1 like every later stage, so c1 and r2 see the
* same input ramp
* Their reset is held off like the tap flip-flops'. A flip-flop in reset holds its D input's NAND
* stage still, so its D pin loads less, and r2 then ran about 13 ps faster than c17 at tt in the
* 20 ns range.
xdff0 nc_d0 zero tap0 one vdd_ff vss sg13g2_dfrbpq_1
xdffr nc_dr zero r1o one vdd_ff vss sg13g2_dfrbpq_1

* estimated wire loads of the clock and reset trees
cwsample sampleb vss 10f
cwrst rstb vss 10f

* routes between the blocks, as placed in the floorplan of doc/layout.md
* Each is its length times the kit's capacitance per um at the minimum width of 0.2 um, area and
* fringe to substrate, from the PDK's Magic extraction rules (ihp-sg13g2-extract.tech, nominal):
* Metal2 73.2 aF/um and Metal3 65.1 aF/um. Where two routes run side by side, each also gets the
* sidewall term, 40.98 aF um over (space - 0.033 um) on Metal2 and 37.68 aF um over
* (space - 0.045 um) on Metal3. The drawn line and bias carry their own wiring in their extracted
* netlists.

* taps to the flip-flops: up on Metal3 to the row, along it on Metal2 to the D pin
crt1 tap1 vss 0.965f $ 14.82 um Metal3, 0.00 um Metal2, flip-flop row 3
crt2 tap2 vss 1.006f $ 11.86 um Metal3, 3.20 um Metal2, flip-flop row 2
crt3 tap3 vss 0.941f $ 7.26 um Metal3, 6.40 um Metal2, flip-flop row 1
crt4 tap4 vss 0.983f $ 4.30 um Metal3, 9.60 um Metal2, flip-flop row 0
crt5 tap5 vss 0.976f $ 14.82 um Metal3, 0.16 um Metal2, flip-flop row 3
crt6 tap6 vss 0.995f $ 11.86 um Metal3, 3.04 um Metal2, flip-flop row 2
crt7 tap7 vss 0.929f $ 7.26 um Metal3, 6.24 um Metal2, flip-flop row 1
crt8 tap8 vss 0.971f $ 4.30 um Metal3, 9.44 um Metal2, flip-flop row 0
crt9 tap9 vss 0.988f $ 14.82 um Metal3, 0.32 um Metal2, flip-flop row 3
crt10 tap10 vss 0.983f $ 11.86 um Metal3, 2.88 um Metal2, flip-flop row 2
crt11 tap11 vss 0.918f $ 7.26 um Metal3, 6.08 um Metal2, flip-flop row 1
crt12 tap12 vss 0.959f $ 4.30 um Metal3, 9.28 um Metal2, flip-flop row 0
crt13 tap13 vss 1.000f $ 14.82 um Metal3, 0.48 um Metal2, flip-flop row 3
crt14 tap14 vss 0.971f $ 11.86 um Metal3, 2.72 um Metal2, flip-flop row 2
crt15 tap15 vss 0.906f $ 7.26 um Metal3, 5.92 um Metal2, flip-flop row 1
crt16 tap16 vss 0.948f $ 4.30 um Metal3, 9.12 um Metal2, flip-flop row 0

* dummy flip-flops of tap0 and r1o, each on the same route: 11.86 um Metal3, 2.34 um Metal2
crd0 tap0 vss 0.943f
crdr r1o vss 0.943f

* tap17 and rep to the arbiter: 12 um Metal2 each, the last 2 um side by side at 1 um
crt17 tap17 vss 0.963f
crrep rep vss 0.963f

* input gates beside their shaping cells: 3 um Metal2 each
crg0 g0 vss 0.220f
crgr gr vss 0.220f

* reference buffer output, placed midway: 27 um Metal3 to each gate
crref refb vss 3.515f

* vp and vn from the bias to the line's rails: 15 um Metal3 each, side by side at 1 um
crvp vp vss 1.57f
crvn vn vss 1.57f

* bias and trim
xbias ibias vbn vcn vp vn range vdd_bias vss wt_bias
xdac vp vbn vcn trim5 trim4 trim3 trim2 trim1 trim0 vdd_bias vss wt_dac

* arbiter
xarb tap17 rep early vdd_arb vss wt_arbiter

.ends wt_core

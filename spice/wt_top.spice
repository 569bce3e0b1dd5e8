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
* buf_2 on ref drives the two input gates; buf_4 on sample drives 16 clock pins
xbref refb ref vdd_io vss sg13g2_buf_2
xbsample sampleb sample vdd_io vss sg13g2_buf_4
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
cwref refb vss 3f

* The line and the bias are drawn, and their extracted netlists carry their own wiring. The
* wiring between the blocks, and from the taps to the flip-flops, is not drawn yet.

* bias and trim
xbias ibias vbn vcn vp vn range vdd_bias vss wt_bias
xdac vp vbn vcn trim5 trim4 trim3 trim2 trim1 trim0 vdd_bias vss wt_dac

* arbiter
xarb tap17 rep early vdd_arb vss wt_arbiter

.ends wt_core

wharf-taps stage delay, 5 ns range, code 36
.include ../spice/wt_line.spice
.include ../spice/wt_top.spice

vdd vdd 0 {vdd}
vss vss 0 0
* 10 uA reference with 10 MOhm source impedance; like a real source it runs out of
* compliance at the supply, which keeps the operating-point search away from 100 V at ibias
bref vdd ibias i=10u*tanh((v(vdd)-v(ibias))/0.1)
rsource vdd ibias 10meg

* 200 MHz reference through 1 kOhm with 30 ps edges
vref ref_source 0 pulse(0 {vdd} 2n 30p 30p 2.47n 5n)
rref ref_source ref 1k

* static controls: fast range, code 36, reference path off, sampling clock held
rrange range vdd 1k
rcal cal_en 0 1k
rrst rst_n vdd 1k
rsample sample 0 1k
rt5 trim5 vdd 1k
rt4 trim4 0 1k
rt3 trim3 0 1k
rt2 trim2 vdd 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

xtop ref sample rst_n range cal_en trim5 trim4 trim3 trim2 trim1 trim0 ibias early
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss wt_top

* a hint for the operating point, which some mismatch draws miss without it; the levels of the
* bias at code 36 and tt, where draw 39 found none with the previous bias's levels (vn 0.74 V)
.nodeset v(ibias)=0.47 v(xtop.xcore.vbn)=0.29 v(xtop.xcore.vp)=0.51 v(xtop.xcore.vn)=0.62
* noopiter: the operating point starts with gmin stepping rather than a plain Newton solve from
* the hint. Draw 28 on the bias with five-device vp legs found no transient operating point
* (gmin and source stepping failed), while the same draw's .op converged by source stepping;
* with noopiter it converged, and so did the other 39 (doc/design_notes.md).
.options method=gear reltol=1e-4 noopiter
.save v(xtop.xcore.tap0) v(xtop.xcore.tap7) v(xtop.xcore.tap8) v(xtop.xcore.tap16)
.tran 50p 27n

* fourth edges, after the kicks on vp and vn have reached their periodic level; c8 falls on
* tap7's rising edge and rises on its falling edge
.meas tran fall_s trig v(xtop.xcore.tap7) val={vdd/2} rise=4 targ v(xtop.xcore.tap8) val={vdd/2} fall=4
.meas tran rise_s trig v(xtop.xcore.tap7) val={vdd/2} fall=4 targ v(xtop.xcore.tap8) val={vdd/2} rise=4
.meas tran line_r_s trig v(xtop.xcore.tap0) val={vdd/2} rise=4 targ v(xtop.xcore.tap16) val={vdd/2} rise=4
.meas tran line_f_s trig v(xtop.xcore.tap0) val={vdd/2} fall=4 targ v(xtop.xcore.tap16) val={vdd/2} fall=4
.meas tran fall_ps param='fall_s*1e12'
.meas tran rise_ps param='rise_s*1e12'
.meas tran mean_stage_ps param='(line_r_s+line_f_s)/32*1e12'
.end

wharf-taps simulation rate, 100 ns of the macro in the 5 ns range at code 48
.include ../spice/wt_line.spice
.include ../spice/wt_top.spice

vdd vdd 0 {vdd}
vss vss 0 0
* 10 uA reference with 10 MOhm source impedance; like a real source it runs out of
* compliance at the supply, which keeps the operating-point search away from 100 V at ibias
bref vdd ibias i=10u*tanh((v(vdd)-v(ibias))/0.1)
rsource vdd ibias 10meg

* as during a calibration: reference path and arbiter running, sampling clock held
vref ref_source 0 pulse(0 {vdd} 2n 30p 30p 2.47n 5n)
rref ref_source ref 1k
rrange range vdd 1k
rcal cal_en vdd 1k
rrst rst_n vdd 1k
rsample sample 0 1k
rt5 trim5 vdd 1k
rt4 trim4 vdd 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

xtop ref sample rst_n range cal_en trim5 trim4 trim3 trim2 trim1 trim0 ibias early
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss wt_top

* a hint for the operating point, which some mismatch draws miss without it
.nodeset v(ibias)=0.5 v(xtop.xcore.vbn)=0.32 v(xtop.xcore.vp)=0.48 v(xtop.xcore.vn)=0.74
.control
save v(xtop.xcore.tap0) v(xtop.xcore.tap7) v(xtop.xcore.tap8) v(xtop.xcore.tap16) v(vdd)

reset
option method=gear reltol=1e-4
rusage cputime
tran 50p 100n
rusage cputime
let half = v(vdd)[0] / 2
meas tran fall_s trig v(xtop.xcore.tap7) val=$&half rise=10 targ v(xtop.xcore.tap8) val=$&half fall=10
meas tran line_s trig v(xtop.xcore.tap0) val=$&half rise=10 targ v(xtop.xcore.tap16) val=$&half rise=10
echo "gear 1e-4: c8 fall $&fall_s s, line $&line_s s"

reset
option method=gear reltol=1e-3
rusage cputime
tran 50p 100n
rusage cputime
let half = v(vdd)[0] / 2
meas tran fall_s trig v(xtop.xcore.tap7) val=$&half rise=10 targ v(xtop.xcore.tap8) val=$&half fall=10
meas tran line_s trig v(xtop.xcore.tap0) val=$&half rise=10 targ v(xtop.xcore.tap16) val=$&half rise=10
echo "gear 1e-3: c8 fall $&fall_s s, line $&line_s s"

reset
option method=trap reltol=1e-3
rusage cputime
tran 50p 100n
rusage cputime
let half = v(vdd)[0] / 2
meas tran fall_s trig v(xtop.xcore.tap7) val=$&half rise=10 targ v(xtop.xcore.tap8) val=$&half fall=10
meas tran line_s trig v(xtop.xcore.tap0) val=$&half rise=10 targ v(xtop.xcore.tap16) val=$&half rise=10
echo "trap 1e-3: c8 fall $&fall_s s, line $&line_s s"
quit
.endc
.end

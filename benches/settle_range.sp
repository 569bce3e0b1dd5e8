wharf-taps settling after a range step, both ways, at code 36
.include ../spice/wt_line.spice
.include ../spice/wt_top.spice

vdd vdd 0 {vdd}
vss vss 0 0
* 10 uA reference with 10 MOhm source impedance; like a real source it runs out of
* compliance at the supply, which keeps the operating-point search away from 100 V at ibias
bref vdd ibias i=10u*tanh((v(vdd)-v(ibias))/0.1)
rsource vdd ibias 10meg

* Each step starts from the operating point at the old range. ref runs 20 ns of pulses at the
* old range's period and then the new one's, as a user sets range and ref together; the two
* sources in series each give only their own pulses.
.param period_old=20n period_new=5n fast_old=0 fast_new=1
vref_old ref_middle 0 pulse(0 {vdd} 2n 30p 30p {period_old/2-30p} {period_old} {20n/period_old})
vref_new ref_source ref_middle pulse(0 {vdd} 22n 30p 30p {period_new/2-30p} {period_new})
rref ref_source ref 1k
rt5 trim5 vdd 1k
rt4 trim4 0 1k
rt3 trim3 0 1k
rt2 trim2 vdd 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
vrange range_source 0 pwl(0 {vdd*fast_old} 22n {vdd*fast_old} 22.03n {vdd*fast_new})
rrange range_source range 1k
rcal cal_en 0 1k
rrst rst_n vdd 1k
rsample sample 0 1k

xtop ref sample rst_n range cal_en trim5 trim4 trim3 trim2 trim1 trim0 ibias early
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss wt_top

* a hint for the operating point, which some mismatch draws miss without it
.nodeset v(ibias)=0.5 v(xtop.xcore.vbn)=0.32 v(xtop.xcore.vp)=0.48 v(xtop.xcore.vn)=0.74
.options method=trap reltol=1e-3
.control
save v(xtop.xcore.tap0) v(xtop.xcore.tap16) v(vdd)
* Each tran makes a new plot, so figures carried from run to run are kept in variables.
set worst = 0
* slow to fast, then fast to slow
foreach up 1 0
    let down_v = 1 - $up
    set down = $&down_v
    let p_v = 20e-9 - 15e-9 * $up
    set p = $&p_v
    let p_old_v = 5e-9 + 15e-9 * $up
    set p_old = $&p_old_v
    * The print step caps the time step, set by the new range: 50 ps in the 5 ns range and 100 ps
    * in the 20 ns range, whose edges are four times slower, as in the calibration bench.
    let cap_v = 50e-12 + ($p - 5e-9) / 15e-9 * 50e-12
    set cap = $&cap_v

    * Final value first: the new range from its own operating point. The delay moves by about
    * 2% over the first tens of ns after any operating point, while the kicks on vp and vn reach
    * their periodic level, so it is taken from edges launched 60 ns or more after the start.
    * tap0 falls on a rising ref edge and rises on a falling one.
    alterparam period_old = $p
    alterparam period_new = $p
    alterparam fast_old = $up
    alterparam fast_new = $up
    reset
    let kfall_v = ceil((60e-9 - 2.1e-9) / $p) + 1
    let krise_v = ceil((60e-9 - 2.1e-9 - $p / 2) / $p) + 1
    set kfall = $&kfall_v
    set krise = $&krise_v
    let stop = 2e-9 + ($kfall + 2.5) * $p
    tran $cap $&stop
    let half_v = v(vdd)[0] / 2
    set half = $&half_v
    meas tran final_rise trig v(xtop.xcore.tap0) val=$half rise=$krise targ v(xtop.xcore.tap16) val=$half rise=$krise
    meas tran final_fall trig v(xtop.xcore.tap0) val=$half fall=$kfall targ v(xtop.xcore.tap16) val=$half fall=$kfall
    set final_rise = $&final_rise
    set final_fall = $&final_fall

    * The step, from the operating point at the old range. Pulses sent just after the change
    * can die in the still slow line, so tap16's edge is found near the final delay after its
    * tap0 edge rather than by counting.
    alterparam period_old = $p_old
    alterparam fast_old = $down
    reset
    let stop = 222e-9 + 2.5 * $p
    tran $cap $&stop
    meas tran tap0_fall when v(xtop.xcore.tap0)=$half fall=1 td=221.9e-9
    let after_v = tap0_fall + $final_fall - $p / 2
    meas tran tap16_fall when v(xtop.xcore.tap16)=$half fall=1 td=$&after_v
    let start_v = 221.9e-9 + $p / 2
    meas tran tap0_rise when v(xtop.xcore.tap0)=$half rise=1 td=$&start_v
    let after_v = tap0_rise + $final_rise - $p / 2
    meas tran tap16_rise when v(xtop.xcore.tap16)=$half rise=1 td=$&after_v
    let error_rise = abs(tap16_rise - tap0_rise - $final_rise) / $final_rise * 100
    let error_fall = abs(tap16_fall - tap0_fall - $final_fall) / $final_fall * 100
    echo "period $p, to fast range $up: error rise $&error_rise %, fall $&error_fall %"
    let worst_v = $worst
    if error_rise > worst_v
      let worst_v = error_rise
    end
    if error_fall > worst_v
      let worst_v = error_fall
    end
    set worst = $&worst_v
end
echo "error_pct = $worst"
quit
.endc
.end

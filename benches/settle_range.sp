wharf-taps settling after a range step, both ways, at code 40
.include ../spice/wt_line.spice
.include ../spice/wt_top.spice

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
rsource vdd ibias 10meg

* stepped settings are 0 or 1; each step starts from the operating point at the old range, and
* ref runs at the new range's period throughout
.param period=5n fast_old=0 fast_new=1
vref ref_source 0 pulse(0 {vdd} 2n 30p 30p {period/2-30p} {period})
rref ref_source ref 1k
rt5 trim5 vdd 1k
rt4 trim4 0 1k
rt3 trim3 vdd 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
vrange range_source 0 pwl(0 {vdd*fast_old} 20n {vdd*fast_old} 20.03n {vdd*fast_new})
rrange range_source range 1k
rcal cal_en 0 1k
rrst rst_n vdd 1k
rsample sample 0 1k

xtop ref sample rst_n range cal_en trim5 trim4 trim3 trim2 trim1 trim0 ibias early
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss wt_top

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
    alterparam period = $p
    alterparam fast_old = $down
    alterparam fast_new = $up
    reset

    * first rising and falling edges of tap0 launched 200 ns or more after the step
    let krise_v = ceil((220e-9 - 2.1e-9) / $p) + 1
    let kfall_v = ceil((220e-9 - 2.1e-9 - $p / 2) / $p) + 1
    set krise = $&krise_v
    set kfall = $&kfall_v
    * the line may be slower than a period after the step
    let stop = 2e-9 + ($krise + 2.5) * $p
    tran 50p $&stop
    let half_v = v(vdd)[0] / 2
    set half = $&half_v
    meas tran step_rise trig v(xtop.xcore.tap0) val=$half rise=$krise targ v(xtop.xcore.tap16) val=$half rise=$krise
    meas tran step_fall trig v(xtop.xcore.tap0) val=$half fall=$kfall targ v(xtop.xcore.tap16) val=$half fall=$kfall
    set step_rise = $&step_rise
    set step_fall = $&step_fall

    * final value: the same edges in the new range, from its own operating point
    alterparam fast_old = $up
    * The delay moves by about 2% over the first tens of ns after any operating point, while
    * the kicks on vp and vn reach their periodic level, so the final value is taken from edges
    * launched 60 ns or more after the start.
    reset
    let krise_v = ceil((60e-9 - 2.1e-9) / $p) + 1
    let kfall_v = ceil((60e-9 - 2.1e-9 - $p / 2) / $p) + 1
    set krise = $&krise_v
    set kfall = $&kfall_v
    let stop = 2e-9 + ($krise + 2.5) * $p
    tran 50p $&stop
    meas tran final_rise trig v(xtop.xcore.tap0) val=$half rise=$krise targ v(xtop.xcore.tap16) val=$half rise=$krise
    meas tran final_fall trig v(xtop.xcore.tap0) val=$half fall=$kfall targ v(xtop.xcore.tap16) val=$half fall=$kfall
    let error_rise = abs($step_rise - final_rise) / final_rise * 100
    let error_fall = abs($step_fall - final_fall) / final_fall * 100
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

wharf-taps settling after a full-scale code step, both ways, both ranges
.include ../spice/wt_line.spice
.include ../spice/wt_top.spice

vdd vdd 0 {vdd}
vss vss 0 0
* 10 uA reference with 10 MOhm source impedance; like a real source it runs out of
* compliance at the supply, which keeps the operating-point search away from 100 V at ibias
bref vdd ibias i=10u*tanh((v(vdd)-v(ibias))/0.1)
rsource vdd ibias 10meg

* stepped settings are 0 or 1; each step starts from the operating point at the old code
.param period=5n fast=1 code_old=0 code_new=1
vref ref_source 0 pulse(0 {vdd} 2n 30p 30p {period/2-30p} {period})
rref ref_source ref 1k
vcode code_source 0 pwl(0 {vdd*code_old} 20n {vdd*code_old} 20.03n {vdd*code_new})
rt5 code_source trim5 1k
rt4 code_source trim4 1k
rt3 code_source trim3 1k
rt2 code_source trim2 1k
rt1 code_source trim1 1k
rt0 code_source trim0 1k
vrange range_source 0 {vdd*fast}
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
* fast and slow range, codes 63 to 0 and 0 to 63
foreach p 5e-9 20e-9
  foreach old 1 0
    let fast_v = (20e-9 - $p) / 15e-9
    set is_fast = $&fast_v
    let new_v = 1 - $old
    set new = $&new_v
    alterparam period = $p
    alterparam fast = $is_fast
    * The print step caps the time step: 50 ps in the 5 ns range and 100 ps in the 20 ns range,
    * whose edges are four times slower, as in the calibration bench.
    let cap_v = 50e-12 + ($p - 5e-9) / 15e-9 * 50e-12
    set cap = $&cap_v

    * Final value first: the new code from its own operating point. The delay moves by about
    * 2% over the first tens of ns after any operating point, while the kicks on vp and vn reach
    * their periodic level, so it is taken from edges launched 60 ns or more after the start.
    * tap0 falls on a rising ref edge and rises on a falling one.
    alterparam code_old = $new
    alterparam code_new = $new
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

    * The step, from the operating point at the old code. A pulse sent while the current drops
    * can die in the slowing line, so tap16's edge is found near the final delay after the tap0
    * edge launched 200 ns after the step rather than by counting.
    alterparam code_old = $old
    reset
    let stop = 222e-9 + 1.5 * $p + 1.1 * $final_rise
    tran $cap $&stop
    meas tran tap0_fall when v(xtop.xcore.tap0)=$half fall=1 td=221.9e-9
    let after_v = tap0_fall + $final_fall - $p / 2
    meas tran tap16_fall when v(xtop.xcore.tap16)=$half fall=1 td=$&after_v
    let start_v = tap0_fall
    meas tran tap0_rise when v(xtop.xcore.tap0)=$half rise=1 td=$&start_v
    let after_v = tap0_rise + $final_rise - $p / 2
    meas tran tap16_rise when v(xtop.xcore.tap16)=$half rise=1 td=$&after_v
    let error_rise = abs(tap16_rise - tap0_rise - $final_rise) / $final_rise * 100
    let error_fall = abs(tap16_fall - tap0_fall - $final_fall) / $final_fall * 100
    echo "period $p, from code $old x 63: error rise $&error_rise %, fall $&error_fall %"
    let worst_v = $worst
    if error_rise > worst_v
      let worst_v = error_rise
    end
    if error_fall > worst_v
      let worst_v = error_fall
    end
    set worst = $&worst_v
  end
end
echo "error_pct = $worst"
quit
.endc
.end

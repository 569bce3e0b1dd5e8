wharf-taps untrimmed total delay against the trim code, 5 ns range
.include ../spice/wt_top.spice
.param code=0

vdd vdd 0 {vdd}
vss vss 0 0
* 10 uA reference with 10 MOhm source impedance; like a real source it runs out of
* compliance at the supply, which keeps the operating-point search away from 100 V at ibias
bref vdd ibias i=10u*tanh((v(vdd)-v(ibias))/0.1)
rsource vdd ibias 10meg

* reference at 200 MHz through 1 kOhm with 30 ps edges
vref ref_source 0 pulse(0 {vdd} 2n 30p 30p 2.47n 5n)
rref ref_source ref 1k

* trim and range through 1k; reference path off, sampling clock held
vtrim5 drive5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vtrim4 drive4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim3 drive3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 drive2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 drive1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 drive0 0 {vdd*(code-2*floor(code/2))}
rtrim5 drive5 trim5 1k
rtrim4 drive4 trim4 1k
rtrim3 drive3 trim3 1k
rtrim2 drive2 trim2 1k
rtrim1 drive1 trim1 1k
rtrim0 drive0 trim0 1k
rrange range vdd 1k
rcal cal_en 0 1k
rrst rst_n vdd 1k
rsample sample 0 1k

xtop ref sample rst_n range cal_en trim5 trim4 trim3 trim2 trim1 trim0 ibias early
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss wt_top

* a hint for the operating point, which some mismatch draws miss without it
.nodeset v(ibias)=0.5 v(xtop.xcore.vbn)=0.32 v(xtop.xcore.vp)=0.48 v(xtop.xcore.vn)=0.7

* Each total is tap0 to tap16 at mid-supply, the mean of one rising and one falling edge, taken
* from the sixth reference edge, about 30 ns after the operating point, once the kicks on vp and
* vn have come near their periodic level. At low codes the total exceeds the period, so several
* edges are in the line at once, and the measures pair them by count.
.control
save v(xtop.xcore.tap0) v(xtop.xcore.tap16) v(vdd)
option method=trap reltol=1e-3
foreach c 0 8 16 24 32 40 48 56 63
  alterparam code=$c
  reset
  tran 50p 50n
  rusage time

  let half = v(vdd)[0] / 2
  let total_r = -1
  let total_f = -1
  meas tran total_r trig v(xtop.xcore.tap0) val=$&half rise=6 targ v(xtop.xcore.tap16) val=$&half rise=6
  meas tran total_f trig v(xtop.xcore.tap0) val=$&half fall=6 targ v(xtop.xcore.tap16) val=$&half fall=6
  if total_r < 0
    echo "sweep: no edge at code $c"
    quit 1
  end
  if total_f < 0
    echo "sweep: no edge at code $c"
    quit 1
  end

  let total_ns = (total_r + total_f) / 2 * 1e9
  echo "fast_c$c = $&total_ns"
  destroy all
end
quit
.endc
.end

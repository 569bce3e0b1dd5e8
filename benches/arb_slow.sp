wharf-taps arbiter offset, 20 ns range
.include ../spice/wt_line.spice
.include ../spice/wt_top.spice

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
rsource vdd ibias 10meg

* ref falls at edge A, rises half a spacing later and falls again at edge B. The arbiter compares
* tap17 of edge A with rep of edge B, both rising.
.param spacing=20e-9
vref ref_source 0 pwl(0 {vdd} 3n {vdd} 3.03n 0 {3n+spacing/2} 0 {3.03n+spacing/2} {vdd}
+ {3n+spacing} {vdd} {3.03n+spacing} 0)
rref ref_source ref 1k

* static controls: 20 ns range, code 30, reference path on
rrange range 0 1k
rcal cal_en vdd 1k
rrst rst_n vdd 1k
rsample sample 0 1k
rt5 trim5 0 1k
rt4 trim4 vdd 1k
rt3 trim3 vdd 1k
rt2 trim2 vdd 1k
rt1 trim1 vdd 1k
rt0 trim0 0 1k

xtop ref sample rst_n range cal_en trim5 trim4 trim3 trim2 trim1 trim0 ibias early
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss wt_top

.options method=gear reltol=1e-4
.control
save v(xtop.xcore.tap0) v(xtop.xcore.tap16) v(early) v(vdd)
let read_after = 5e-9

* the line's own delay at this code sets the bracket
let spacing = 20e-9
alterparam spacing = $&spacing
reset
let stop = 3e-9 + spacing + read_after
tran 10p $&stop
let half = v(vdd)[0] / 2
meas tran line_delay trig v(xtop.xcore.tap0) val=$&half fall=1 targ v(xtop.xcore.tap16) val=$&half fall=1
echo "line delay at this code $&line_delay s"

* bisection on the spacing; early is 1 where the spacing exceeds the line's delay
let width = 60e-12
let tries = 0
let bracketed = 0
while tries < 2
  let low = line_delay - width
  let high = line_delay + width
  foreach side low high
    let spacing = $side
    alterparam spacing = $&spacing
    reset
    let stop = 3e-9 + spacing + read_after
    tran 10p $&stop
    let at_read = 3e-9 + spacing + read_after - 10e-12
    meas tran decision find v(early) at=$&at_read
    meas tran tap16_a when v(xtop.xcore.tap16)=$&half fall=1
    meas tran tap0_b when v(xtop.xcore.tap0)=$&half fall=2
    let early_$side = decision
    let lead_$side = tap16_a - tap0_b
    unlet decision tap16_a tap0_b
  end
  if early_low < half
    if early_high > half
      let bracketed = 1
      break
    end
  end
  let width = 400e-12
  let tries = tries + 1
end
if bracketed < 0.5
  echo "arbiter: no flip between spacings $&low and $&high s"
  quit 1
end

let step = 0
while step < 9
  let spacing = (low + high) / 2
  alterparam spacing = $&spacing
  reset
  let stop = 3e-9 + spacing + read_after
  tran 10p $&stop
  let at_read = 3e-9 + spacing + read_after - 10e-12
  meas tran decision find v(early) at=$&at_read
  meas tran tap16_a when v(xtop.xcore.tap16)=$&half fall=1
  meas tran tap0_b when v(xtop.xcore.tap0)=$&half fall=2
  if decision > half
    let high = spacing
    let lead_high = tap16_a - tap0_b
  else
    let low = spacing
    let lead_low = tap16_a - tap0_b
  end
  unlet decision tap16_a tap0_b
  let step = step + 1
end

* tap16 of edge A minus tap0 of edge B at the flip
let offset_ps = ((lead_high + lead_low) / 2) * 1e12
print offset_ps
quit
.endc
.end

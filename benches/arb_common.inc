* wharf-taps arbiter offset bench, shared by arb_fast and arb_slow
.include ../spice/wt_line.spice
.include ../spice/wt_top.spice

vdd vdd 0 {vdd}
vss vss 0 0
* 10 uA reference with 10 MOhm source impedance; like a real source it runs out of
* compliance at the supply, which keeps the operating-point search away from 100 V at ibias
bref vdd ibias i=10u*tanh((v(vdd)-v(ibias))/0.1)
rsource vdd ibias 10meg

* ref falls at edge A, rises half a spacing later and falls again at edge B. The arbiter compares
* tap17 of edge A with rep of edge B, both rising.
vref ref_source 0 pwl(0 {vdd} 3n {vdd} 3.03n 0 {3n+spacing/2} 0 {3.03n+spacing/2} {vdd}
+ {3n+spacing} {vdd} {3.03n+spacing} 0)
rref ref_source ref 1k

* reference path on
rcal cal_en vdd 1k
rrst rst_n vdd 1k
rsample sample 0 1k

xtop ref sample rst_n range cal_en trim5 trim4 trim3 trim2 trim1 trim0 ibias early
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss wt_top

* a hint for the operating point, which some mismatch draws miss without it
.nodeset v(ibias)=0.5 v(xtop.xcore.vbn)=0.32 v(xtop.xcore.vp)=0.48 v(xtop.xcore.vn)=0.74
.options method=gear reltol=1e-4
.control
save v(xtop.xcore.tap0) v(xtop.xcore.tap16) v(early) v(vdd)
* Each tran makes a new plot, so figures carried from run to run are kept in variables.
set read_after = $&read_after

* the line's own delay at this code sets the bracket
alterparam spacing = $&period_guess
reset
let stop = 3e-9 + period_guess + $read_after
tran 10p $&stop
let half_v = v(vdd)[0] / 2
set half = $&half_v
meas tran line_delay trig v(xtop.xcore.tap0) val=$half fall=1 targ v(xtop.xcore.tap16) val=$half fall=1
set line_delay = $&line_delay
echo "line delay at this code $line_delay s"

* bracket the flip; early is 1 where the spacing exceeds the line's delay
set bracketed = 0
foreach width 60e-12 400e-12
  let low_v = $line_delay - $width
  set low = $&low_v
  alterparam spacing = $low
  reset
  let stop = 3e-9 + $low + $read_after
  tran 10p $&stop
  let at_read = stop - 10e-12
  meas tran decision find v(early) at=$&at_read
  meas tran tap16_a when v(xtop.xcore.tap16)=$half fall=1
  meas tran tap0_b when v(xtop.xcore.tap0)=$half fall=2
  let lead_v = tap16_a - tap0_b
  set early_low = $&decision
  set lead_low = $&lead_v

  let high_v = $line_delay + $width
  set high = $&high_v
  alterparam spacing = $high
  reset
  let stop = 3e-9 + $high + $read_after
  tran 10p $&stop
  let at_read = stop - 10e-12
  meas tran decision find v(early) at=$&at_read
  meas tran tap16_a when v(xtop.xcore.tap16)=$half fall=1
  meas tran tap0_b when v(xtop.xcore.tap0)=$half fall=2
  let lead_v = tap16_a - tap0_b
  set early_high = $&decision
  set lead_high = $&lead_v

  if $early_low < $half
    if $early_high > $half
      set bracketed = 1
      break
    end
  end
end
if $bracketed < 1
  echo "arbiter: no flip between spacings $low and $high s"
  quit 1
end

* bisection, nine halvings
repeat 9
  let middle_v = ($low + $high) / 2
  set middle = $&middle_v
  alterparam spacing = $middle
  reset
  let stop = 3e-9 + $middle + $read_after
  tran 10p $&stop
  let at_read = stop - 10e-12
  meas tran decision find v(early) at=$&at_read
  meas tran tap16_a when v(xtop.xcore.tap16)=$half fall=1
  meas tran tap0_b when v(xtop.xcore.tap0)=$half fall=2
  let lead_v = tap16_a - tap0_b
  if decision > $half
    set high = $middle
    set lead_high = $&lead_v
  else
    set low = $middle
    set lead_low = $&lead_v
  end
end

* tap16 of edge A minus tap0 of edge B at the flip
let offset_ps = ($lead_high + $lead_low) / 2 * 1e12
print offset_ps
quit
.endc

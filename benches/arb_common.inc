* wharf-taps arbiter offset bench, shared by arb_fast and arb_slow
.include ../spice/wt_line.spice
.include ../spice/wt_top.spice

vdd vdd 0 {vdd}
vss vss 0 0
* 10 uA reference with 10 MOhm source impedance; like a real source it runs out of
* compliance at the supply, which keeps the operating-point search away from 100 V at ibias
bref vdd ibias i=10u*tanh((v(vdd)-v(ibias))/0.1)
rsource vdd ibias 10meg

* ref falls half a spacing before edge A, rises at edge A, falls again and rises at edge B. A
* rising ref edge makes a rising tap17 and rep, and a falling tap0 and tap16. The arbiter compares
* tap17 of edge A with rep of edge B.
* We send the first fall so that c17, like r2, makes its compared edge half a spacing after its
* previous one, as in use. Straight from the operating point the floating limiter sources make a
* cell's first edge slower, which put about 5 ps on the offset at tt in the 5 ns range.
vref ref_source 0 pwl(0 {vdd} 3n {vdd} 3.03n 0 {3n+spacing/2} 0 {3.03n+spacing/2} {vdd}
+ {3n+spacing} {vdd} {3.03n+spacing} 0 {3n+1.5*spacing} 0 {3.03n+1.5*spacing} {vdd})
rref ref_source ref 1k

* static trim code
vt5 trim5_source 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt4 trim4_source 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 trim3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 trim2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 trim0_source 0 {vdd*(code-2*floor(code/2))}
rt5 trim5_source trim5 1k
rt4 trim4_source trim4 1k
rt3 trim3_source trim3 1k
rt2 trim2_source trim2 1k
rt1 trim1_source trim1 1k
rt0 trim0_source trim0 1k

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
save v(xtop.xcore.tap0) v(xtop.xcore.tap16) v(xtop.xcore.tap17) v(xtop.xcore.rep) v(early) v(vdd)
save v(xtop.xcore.xarb.latp) v(xtop.xcore.xarb.latm)
* Each tran makes a new plot, so figures carried from run to run are kept in variables. A failed
* meas leaves its vector untouched, so every result is set to -1 before its meas and checked after.
set latch_time = $&latch_time

* line delay and reference path delay at this code
alterparam spacing = $&period_guess
reset
let stop = 3e-9 + 2.2 * period_guess
tran $&time_step $&stop
let half_v = v(vdd)[0] / 2
set half = $&half_v
let edge_a = 3e-9 + period_guess / 2
let edge_b = 3e-9 + 1.5 * period_guess
let line_delay = -1
let tap16_a = -1
let tap0_b = -1
let rep_a = -1
meas tran line_delay trig v(xtop.xcore.tap0) val=$half fall=1 td=$&edge_a targ v(xtop.xcore.tap16) val=$half fall=1
meas tran tap16_a when v(xtop.xcore.tap16)=$half fall=1
meas tran tap0_b when v(xtop.xcore.tap0)=$half fall=1 td=$&edge_b
meas tran rep_a when v(xtop.xcore.rep)=$half rise=1 td=$&edge_a
if line_delay < 0
  echo "arbiter: no line delay"
  quit 1
end
if tap16_a < 0
  echo "arbiter: no tap16 edge"
  quit 1
end
if tap0_b < 0
  echo "arbiter: no second tap0 edge"
  quit 1
end
if rep_a < 0
  echo "arbiter: rep did not rise"
  quit 1
end
set line_delay = $&line_delay
let read_after_v = rep_a - edge_a + $latch_time
set read_after = $&read_after_v

* tap16 of edge A minus tap0 of edge B (its lead) falls faster than the spacing grows, because
* a cell's delay depends on the time since its previous edge (the line delay fell by 0.14 ps a
* ps of spacing at tt in the 20 ns range). The first trial goes where the first run's lead would
* reach zero at a slope of one, and the bracket is centred where the line through the two
* runs' leads reaches zero.
let lead_v = tap16_a - tap0_b
set lead_first = $&lead_v
set spacing_first = $&period_guess
let centre_v = period_guess + lead_v
set centre = $&centre_v
echo "line delay at this code $line_delay s, early read $read_after s after edge B"

* Bracket, then bisect down to about 2 ps. early is 0 below the flip spacing and 1 above it.
* The first bracket reaches 16 ps past the centre, which holds any offset that meets its limit.
* A side that lands beyond the flip becomes the other side of a wider bracket.
set width = 16e-12
set widened = 0
set probe = 1
set have_low = 0
set have_high = 0
set finished = 0
repeat 20
  if $probe > 0.5
    let spacing_v = $centre
    set side = 3
  else
    if $have_low < 0.5
      let spacing_v = $centre - $width
      if $have_high > 0.5
        if $high < $centre
          let spacing_v = $high - $width
        end
      end
      set side = 0
    else
      if $have_high < 0.5
        let spacing_v = $centre + $width
        if $low > $centre
          let spacing_v = $low + $width
        end
        set side = 1
      else
        let spacing_v = ($low + $high) / 2
        set side = 2
      end
    end
  end
  set spacing = $&spacing_v
  alterparam spacing = $spacing
  reset
  let stop = 3e-9 + 1.5 * $spacing + $read_after
  tran $&time_step $&stop

  * Each edge is taken as the first crossing after the one before it has passed. In the 20 ns
  * range rep crossed mid-supply upward again just after a falling crossing, so a count of
  * crossings from the start is not safe there.
  let edge_a = 3e-9 + $spacing / 2
  let edge_b = 3e-9 + 1.5 * $spacing
  let after_a = edge_a + $line_delay - $spacing / 4
  let at_read = stop - 10e-12
  let at_latch = stop - 500e-12
  let decision = -1
  let latch_p = -1
  let latch_m = -1
  let tap16_a = -1
  let tap0_b = -1
  let tap17_a = -1
  let rep_b = -1
  meas tran decision find v(early) at=$&at_read
  meas tran latch_p find v(xtop.xcore.xarb.latp) at=$&at_latch
  meas tran latch_m find v(xtop.xcore.xarb.latm) at=$&at_latch
  meas tran tap16_a when v(xtop.xcore.tap16)=$half fall=1 td=$&after_a
  meas tran tap0_b when v(xtop.xcore.tap0)=$half fall=1 td=$&edge_b
  meas tran rep_b when v(xtop.xcore.rep)=$half rise=1 td=$&edge_b
  if decision < -0.5
    echo "arbiter: no decision at spacing $spacing s"
    quit 1
  end
  if latch_p < -0.5
    echo "arbiter: no latch state at spacing $spacing s"
    quit 1
  end
  if latch_m < -0.5
    echo "arbiter: no latch state at spacing $spacing s"
    quit 1
  end
  if tap16_a < 0
    echo "arbiter: no tap16 edge at spacing $spacing s"
    quit 1
  end
  meas tran tap17_a when v(xtop.xcore.tap17)=$half rise=1 td=$&tap16_a
  if tap0_b < 0
    echo "arbiter: no second tap0 edge at spacing $spacing s"
    quit 1
  end
  if tap17_a < 0
    echo "arbiter: no tap17 edge at spacing $spacing s"
    quit 1
  end
  if rep_b < 0
    echo "arbiter: no second rep edge at spacing $spacing s"
    quit 1
  end

  let lead_v = tap16_a - tap0_b
  let latch_v = tap17_a - rep_b
  set lead = $&lead_v
  set latch = $&latch_v

  * The latch must have resolved 0.5 ns before early is read, and early must sit at a rail. A
  * bisection trial inside the bracket can land so close to the flip that the latch is still
  * near metastable then (ss_cold, 5 ns range, less than a ps of lead), so that trial is taken
  * as the flip itself.
  let latch_diff = abs(latch_p - latch_m)
  if latch_diff < 1.6 * $half
    if $side > 1.5
      if $side < 2.5
        echo "spacing $spacing s: latch undecided, taken as the flip, tap16 - tap0 $lead s"
        set low = $spacing
        set high = $spacing
        set lead_low = $lead
        set lead_high = $lead
        set latch_low = $latch
        set latch_high = $latch
        set finished = 1
        break
      end
    end
    echo "arbiter: latch unresolved at spacing $spacing s, latp - latm $&latch_diff V"
    quit 1
  end
  if abs(decision - $half) < 0.8 * $half
    echo "arbiter: early at $&decision V at spacing $spacing s"
    quit 1
  end
  echo "spacing $spacing s: early $&decision V, tap16 - tap0 $lead s, tap17 - rep $latch s"

  * centre from the first two runs
  if $side > 2.5
    let run_v = $spacing - $spacing_first
    let slope_v = 1
    if abs(run_v) > 1e-12
      let slope_v = ($lead_first - $lead) / run_v
    end
    if slope_v < 0.5
      let slope_v = 1
    end
    if slope_v > 2
      let slope_v = 1
    end
    let centre_v = $spacing + $lead / slope_v
    set centre = $&centre_v
    set probe = 0
    echo "lead slope $&slope_v, bracket centred at spacing $centre s"
  end

  * sort the trial into the bracket
  if decision > $half
    set high = $spacing
    set lead_high = $lead
    set latch_high = $latch
    set have_high = 1
    if $side < 0.5
      set have_low = 0
      set widen = 1
    else
      set widen = 0
    end
  else
    set low = $spacing
    set lead_low = $lead
    set latch_low = $latch
    set have_low = 1
    if $side > 0.5
      if $side < 1.5
        set have_high = 0
        set widen = 1
      else
        set widen = 0
      end
    else
      set widen = 0
    end
  end

  * A first trial that lands far from the centre would make a wide bracket, so it is dropped.
  if $side > 2.5
    let distance_v = abs($spacing - $centre)
    if distance_v > $width
      set have_low = 0
      set have_high = 0
    end
  end

  * wider bracket, as far as 400 ps
  if $widen > 0.5
    if $widened > 1.5
      echo "arbiter: no flip within 400 ps of the centre"
      quit 1
    end
    if $widened > 0.5
      set width = 400e-12
    else
      set width = 60e-12
    end
    let widened_v = $widened + 1
    set widened = $&widened_v
  end

  if $have_low > 0.5
    if $have_high > 0.5
      let gap_v = $high - $low
      if gap_v < 2.5e-12
        set finished = 1
        break
      end
    end
  end
end
if $finished < 0.5
  echo "arbiter: the bisection did not close"
  quit 1
end

* tap16 of edge A minus tap0 of edge B at the flip, and the latch's own part
let offset_ps = ($lead_high + $lead_low) / 2 * 1e12
let latch_ps = ($latch_high + $latch_low) / 2 * 1e12
let low_ps = ($low - $centre) * 1e12
let high_ps = ($high - $centre) * 1e12
echo "flip between $&low_ps and $&high_ps ps from the centre"
print offset_ps
print latch_ps
quit
.endc

wharf-taps line alone: two-stage delay spread along the line, 5 ns range current
.include ../spice/wt_line.spice

vdd vdd 0 {vdd}
vss vss 0 0

* 200 MHz edges through the macro's input buffer and gates
vref ref_source 0 pulse(0 {vdd} 2n 30p 30p 2.47n 5n)
rref ref_source ref 1k
xbref refb ref vdd vss sg13g2_buf_2
xg0 g0 refb vdd vdd vss sg13g2_nand2_1
xgr gr refb vdd vdd vss sg13g2_nand2_1

* diode replicas of the limiters, each under a copy of the cell's switch held on
* 52 uA is the limiter current at lock in the 5 ns range. The replicas are far weaker than the
* bias legs, so without the 1 pF the kicks that passing edges give vp and vn set the figure
* (4.4% extracted and 4.9% schematic at tt, against 0.8% and 1.0% with it).
xreplp vp vp replp_source vdd sg13_lv_pmos w=4.8u l=0.24u ng=1
xreplp_switch replp_source vss vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=2
ip vp vss 52u
xrepln vn vn repln_source vss sg13_lv_nmos w=2u l=0.65u ng=1
xrepln_switch repln_source vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=2
in vdd vn 52u
cvp vp vdd 1p
cvn vn vss 1p

xline g0 gr tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 r1o rep vp vn vdd vss wt_line

* tap loads as in the macro: a flip-flop D pin, clock held low and reset off
xff0 q0 vss tap0 vdd vdd vss sg13g2_dfrbpq_1
xff1 q1 vss tap1 vdd vdd vss sg13g2_dfrbpq_1
xff2 q2 vss tap2 vdd vdd vss sg13g2_dfrbpq_1
xff3 q3 vss tap3 vdd vdd vss sg13g2_dfrbpq_1
xff4 q4 vss tap4 vdd vdd vss sg13g2_dfrbpq_1
xff5 q5 vss tap5 vdd vdd vss sg13g2_dfrbpq_1
xff6 q6 vss tap6 vdd vdd vss sg13g2_dfrbpq_1
xff7 q7 vss tap7 vdd vdd vss sg13g2_dfrbpq_1
xff8 q8 vss tap8 vdd vdd vss sg13g2_dfrbpq_1
xff9 q9 vss tap9 vdd vdd vss sg13g2_dfrbpq_1
xff10 q10 vss tap10 vdd vdd vss sg13g2_dfrbpq_1
xff11 q11 vss tap11 vdd vdd vss sg13g2_dfrbpq_1
xff12 q12 vss tap12 vdd vdd vss sg13g2_dfrbpq_1
xff13 q13 vss tap13 vdd vdd vss sg13g2_dfrbpq_1
xff14 q14 vss tap14 vdd vdd vss sg13g2_dfrbpq_1
xff15 q15 vss tap15 vdd vdd vss sg13g2_dfrbpq_1
xff16 q16 vss tap16 vdd vdd vss sg13g2_dfrbpq_1
xffr qr vss r1o vdd vdd vss sg13g2_dfrbpq_1

* the arbiter's inputs on tap17 and rep
carb_line tap17 vss 3f
carb_ref rep vss 3f

.options method=gear reltol=1e-4

* Two-stage delays (tap k-1 to tap k+1, same edge) cancel the rise and fall difference of one
* cell. Taps 0 to 16 carry flip-flops, so k runs from 1 to 15. The fourth edges are taken, after
* the kicks on vp and vn have reached their periodic level.
.control
save v(vdd) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9)
+ v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16)
tran 50p 28n
let half = v(vdd)[0] / 2
let sums = vector(2) * 0
let lows = vector(2) * 0 + 1
let highs = vector(2) * 0
let count = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let before_v = $k - 1
  let after_v = $k + 1
  set before = $&before_v
  set after = $&after_v
  let two_stage = -1
  meas tran two_stage trig v(tap$before) val=$&half rise=4 targ v(tap$after) val=$&half rise=4
  let rising = two_stage
  let two_stage = -1
  meas tran two_stage trig v(tap$before) val=$&half fall=4 targ v(tap$after) val=$&half fall=4
  let falling = two_stage
  if rising > 0
    if falling > 0
      let count = count + 1
    end
  end
  let sums[0] = sums[0] + rising
  let sums[1] = sums[1] + falling
  if rising < lows[0]
    let lows[0] = rising
  end
  if rising > highs[0]
    let highs[0] = rising
  end
  if falling < lows[1]
    let lows[1] = falling
  end
  if falling > highs[1]
    let highs[1] = falling
  end
end

* a missed edge leaves spread_pct unprinted, which fails the row
if count = 15
  let means = sums / 15
  let above = (highs - means) / means * 100
  let below = (means - lows) / means * 100
  let spread_pct = vecmax(above)
  if vecmax(below) > spread_pct
    let spread_pct = vecmax(below)
  end
  let stage_ps = (means[0] + means[1]) / 4 * 1e12
  echo "spread_pct = $&spread_pct"
  echo "stage_ps = $&stage_ps"
else
  echo "line: $&count of 15 tap pairs measured"
end
.endc
.end

startup: bias and DAC with the supply ramped from 0 V and every node at 0, code 32, fast range
.param vdd=1.2
.param rampfrom=0

vdd vdd 0 pwl(0 {vdd*rampfrom} 1u {vdd})
vss vss 0 0

* 10 uA reference with 10 MOhm source impedance; like a real source it runs out of
* compliance at the supply, which keeps the operating-point search away from 100 V at ibias
bref vdd ibias i=10u*tanh((v(vdd)-v(ibias))/0.1)
ribias vdd ibias 10meg

* code 32, fast range, from the rails through 1k
rtrim5 vdd trim5 1k
rtrim4 vss trim4 1k
rtrim3 vss trim3 1k
rtrim2 vss trim2 1k
rtrim1 vss trim1 1k
rtrim0 vss trim0 1k
rrange vdd range 1k

xbias ibias vbn vcn vp vn range vdd vss wt_bias
xdac vp vbn vcn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss wt_dac

rlow inlow vss 1k
rhigh inhigh vdd 1k
xload1 inlow out1 vp vn vdd vss wt_osi
xload2 inlow out2 vp vn vdd vss wt_osi
xload3 inlow out3 vp vn vdd vss wt_osi
xload4 inlow out4 vp vn vdd vss wt_osi
xload5 inlow out5 vp vn vdd vss wt_osi
xload6 inlow out6 vp vn vdd vss wt_osi
xload7 inlow out7 vp vn vdd vss wt_osi
xload8 inlow out8 vp vn vdd vss wt_osi
xload9 inlow out9 vp vn vdd vss wt_osi
xload10 inlow out10 vp vn vdd vss wt_osi
xload11 inhigh out11 vp vn vdd vss wt_osi
xload12 inhigh out12 vp vn vdd vss wt_osi
xload13 inhigh out13 vp vn vdd vss wt_osi
xload14 inhigh out14 vp vn vdd vss wt_osi
xload15 inhigh out15 vp vn vdd vss wt_osi
xload16 inhigh out16 vp vn vdd vss wt_osi
xload17 inhigh out17 vp vn vdd vss wt_osi
xload18 inhigh out18 vp vn vdd vss wt_osi
xload19 inhigh out19 vp vn vdd vss wt_osi
xload20 inhigh out20 vp vn vdd vss wt_osi

* limiter replicas behind a switch of the cell's size, drain held at half the ramping supply by a probe source
xreplp drainp vp replp_source vdd sg13_lv_pmos w=4.8u l=0.24u ng=1
xreplp_switch replp_source vss vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=2
vammp drainp half 0
xrepln drainn vn repln_source vss sg13_lv_nmos w=2u l=0.65u ng=1
xrepln_switch repln_source vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=2
vammn drainn half 0
ehalf half 0 vdd 0 0.5

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vammp) i(vammn) v(vp) v(vn) v(vbn)

* ramp from 0 V, every node starting at 0
tran 2n 3u uic
let last = length(time) - 1
let ip_ramp_ua = i(vammp)[last] * 1e6
let in_ramp_ua = -i(vammn)[last] * 1e6
meas tran vbn_at_1u find v(vbn) at=1u
meas tran vp_at_3u find v(vp) at=3u
meas tran vn_at_3u find v(vn) at=3u
echo "ip_ramp_ua = $&ip_ramp_ua"
echo "in_ramp_ua = $&in_ramp_ua"
set ipramp = $&ip_ramp_ua
set inramp = $&in_ramp_ua
destroy all

* plain run: constant supply, from the operating point
alterparam rampfrom=1
reset
tran 0.5n 300n
let last = length(time) - 1
let ip_plain_ua = i(vammp)[last] * 1e6
let in_plain_ua = -i(vammn)[last] * 1e6
let ip_start_over_plain = $ipramp / ip_plain_ua
let in_start_over_plain = $inramp / in_plain_ua
echo "ip_plain_ua = $&ip_plain_ua"
echo "in_plain_ua = $&in_plain_ua"
echo "ip_start_over_plain = $&ip_start_over_plain"
echo "in_start_over_plain = $&in_start_over_plain"
let error_pct = abs(ip_start_over_plain - 1) * 100
if abs(in_start_over_plain - 1) * 100 > error_pct
  let error_pct = abs(in_start_over_plain - 1) * 100
end
echo "error_pct = $&error_pct"
.endc
.end

bias: wt_bias and wt_dac under 20 wt_osi gate loads, limiter replicas at vdd/2
.param vdd=1.2
.param code=32 fastrange=1

vdd vdd 0 {vdd}
vss vss 0 0

* 10 uA reference with 10 MOhm source impedance; like a real source it runs out of
* compliance at the supply, which keeps the operating-point search away from 100 V at ibias
bref vdd ibias i=10u*tanh((v(vdd)-v(ibias))/0.1)
ribias vdd ibias 10meg

* trim and range through 1k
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
vrange driverange 0 {vdd*fastrange}
rrange driverange range 1k

xbias ibias vbn vcn vp vn range vdd vss wt_bias
xdac vp vbn vcn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss wt_dac

* 20 line cells as gate loads, half with the input low and half high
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

* limiter replicas behind a switch of the cell's size, drain held at vdd/2 by the ammeter source
xreplp drainp vp replp_source vdd sg13_lv_pmos w=4.8u l=0.24u ng=1
xreplp_switch replp_source vss vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=2
vammp drainp 0 {vdd/2}
xrepln drainn vn repln_source vss sg13_lv_nmos w=2u l=0.65u ng=1
xrepln_switch repln_source vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=2
vammn drainn 0 {vdd/2}

* copy of the PMOS copy's drain-end device (xpc0.xm1), its terminals set from the bias's
* operating point; device probes inside wt_bias fail on the extracted netlist
xcopy_replica copy_d copy_g copy_s copy_b sg13_lv_pmos w=7.2u l=0.36u ng=3
vcopy_d copy_d 0 0
vcopy_g copy_g 0 0
vcopy_s copy_s 0 0
vcopy_b copy_b 0 0

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vammp) i(vammn) v(vp) v(vn) v(vdd) v(xbias.xpc0.n1)

* one settled transient a point, values at its last step (300 ns)
set worst = 0
foreach c 0 32 63
  alterparam code=$c
  alterparam fastrange=1
  reset
  tran 0.5n 300n
  let last = length(time) - 1
  let ipfast = i(vammp)[last]
  let infast = -i(vammn)[last]
  let vpfast = v(vp)[last]
  let vnfast = v(vn)[last]
  set ipfast = $&ipfast
  set infast = $&infast
  set vpfast = $&vpfast
  set vnfast = $&vnfast
  destroy all

  alterparam fastrange=0
  reset
  tran 0.5n 300n
  let last = length(time) - 1
  let ipslow = i(vammp)[last]
  let inslow = -i(vammn)[last]
  let ratio_p = $ipfast / ipslow
  let ratio_n = $infast / inslow
  echo "ratio_p_c$c = $&ratio_p"
  echo "ratio_n_c$c = $&ratio_n"
  let error_p = abs(ratio_p - 4) / 4 * 100
  let error_n = abs(ratio_n - 4) / 4 * 100
  let worst_now = $worst
  if error_p > worst_now
    let worst_now = error_p
  end
  if error_n > worst_now
    let worst_now = error_n
  end
  set worst = $&worst_now
  if $c = 32
    let ip_ua = $ipfast * 1e6
    let in_ua = $infast * 1e6
    echo "ip_c32_ua = $&ip_ua"
    echo "in_c32_ua = $&in_ua"
  end
  if $c = 63
    echo "vp_c63 = $vpfast"
    echo "vn_c63 = $vnfast"
  end
  destroy all

  * headroom of the PMOS copy at the top code, fast range: its drain-end device leaves
  * saturation first
  if $c = 63
    alterparam fastrange=1
    reset
    op
    let copy_d = v(vn)
    let copy_g = v(vp)
    let copy_s = v(xbias.xpc0.n1)
    let copy_b = v(vdd)
    alter vcopy_d dc = $&copy_d
    alter vcopy_g dc = $&copy_g
    alter vcopy_s dc = $&copy_s
    alter vcopy_b dc = $&copy_b
    op
    let copy_vds = @n.xcopy_replica.nsg13_lv_pmos[vds]
    let copy_vdsat = @n.xcopy_replica.nsg13_lv_pmos[vdss]
    let copy_margin = copy_vds - copy_vdsat
    echo "copy_margin_c63 = $&copy_margin"
  end
  destroy all
end
echo "ratio_error_pct = $worst"
.endc

.end

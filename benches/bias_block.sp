bias_block: wt_bias alone, the DAC replaced by one sink of its units on vp, limiter replicas at vdd/2
.param vdd=1.2
.param code=32 fastrange=1

vdd vdd 0 {vdd}
vss vss 0 0

* 10 uA reference as in the bias bench
bref vdd ibias i=10u*tanh((v(vdd)-v(ibias))/0.1)
ribias vdd ibias 10meg

* the DAC's current at the code: 55 + code units of 0.3u/16u on vbn, under a switch like its own
* An ideal sink leaves out the units' output conductance. vp sits higher in the slow range, so the
* real units then sink about 1% more, and an ideal sink read 5.03% at ss_cold against 4.02% with
* wt_dac itself (schematic).
xsink sink vbn vss vss sg13_lv_nmos w={0.3u*(55+code)} l=16u ng={55+code}
xsink_switch vp vdd sink vss sg13_lv_nmos w=2u l=0.13u ng=1
vrange driverange 0 {vdd*fastrange}
rrange driverange range 1k

xbias ibias vbn vcn vp vn range vdd vss wt_bias

* limiter replicas behind a switch of the cell's size, drain held at vdd/2 by the ammeter source
xreplp drainp vp replp_source vdd sg13_lv_pmos w=4.8u l=0.24u ng=1
xreplp_switch replp_source vss vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=2
vammp drainp 0 {vdd/2}
xrepln drainn vn repln_source vss sg13_lv_nmos w=2u l=0.65u ng=1
xrepln_switch repln_source vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=2
vammn drainn 0 {vdd/2}

.option reltol=1e-4

.control
set num_threads=1
set worst = 0
foreach c 0 32 63
  alterparam code=$c
  alterparam fastrange=1
  reset
  op
  let ipfast = i(vammp)
  let infast = -i(vammn)
  set ipfast = $&ipfast
  set infast = $&infast
  destroy all

  alterparam fastrange=0
  reset
  op
  let ratio_p = $ipfast / i(vammp)
  let ratio_n = $infast / (-i(vammn))
  echo "ratio_p_c$c = $&ratio_p"
  echo "ratio_n_c$c = $&ratio_n"
  let worst_now = $worst
  if abs(ratio_p - 4) / 4 * 100 > worst_now
    let worst_now = abs(ratio_p - 4) / 4 * 100
  end
  if abs(ratio_n - 4) / 4 * 100 > worst_now
    let worst_now = abs(ratio_n - 4) / 4 * 100
  end
  set worst = $&worst_now
  destroy all
end
echo "ratio_error_pct = $worst"
.endc

.end

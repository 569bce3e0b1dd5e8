* wt_osi: output-split delay cell
* The switching pair sits at the rails and the limiters next to the output, so the output
* ramps from the rail at the limiter current and no charge is shared with a middle node.

.subckt wt_osi in out vp vn vdd vss

* switching pair at the rails
* 1.0u/0.13u: on-resistance well under the limiter's, gate load small for the stage before
xps np in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
* 0.5u/0.13u: same on-resistance argument, NMOS being twice as strong
xns nn in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* current limiters next to the output
* 2.4u/0.24u: about 40 uA at lock in the fast range with vp near 0.5 V; longer L slows the
* output through the limiter's own channel charge
xpl out vp np vdd sg13_lv_pmos w=2.4u l=0.24u ng=1
* 0.6u/0.4u: matches the PMOS limiter's current with vn near 0.72 V
xnl out vn nn vss sg13_lv_nmos w=0.6u l=0.4u ng=1

.ends wt_osi

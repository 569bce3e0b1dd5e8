* wt_csi: current-starved inverter, the comparison cell for wt_osi
* The four devices of wt_osi at the same sizes, with the limiters at the rails and the switching
* pair at the output. The node between a limiter and its switch sits at the rail while that side
* is off and shares its charge with the output when the switch closes.

.subckt wt_csi in out vp vn vdd vss

* current limiters at the rails
* 4.8u/0.24u, as wt_osi's PMOS limiter, so the two cells differ only in the order of the stack
xpl np vp vdd vdd sg13_lv_pmos w=4.8u l=0.24u ng=1
* 2u/0.65u, as wt_osi's NMOS limiter
xnl nn vn vss vss sg13_lv_nmos w=2u l=0.65u ng=1

* switching pair at the output
* 3.5u/0.13u in two fingers, as wt_osi's PMOS switch. Here the shared drain sits on the output and
* the two sources on np, which is the charge that reaches the output when the switch closes.
xps out in np vdd sg13_lv_pmos w=3.5u l=0.13u ng=2
* 2u/0.13u in two fingers, as wt_osi's NMOS switch
xns out in nn vss sg13_lv_nmos w=2u l=0.13u ng=2

.ends wt_csi

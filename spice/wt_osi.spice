* wt_osi: output-split delay cell
* The switching pair sits at the rails and the limiters next to the output, so the output
* ramps from the rail at the limiter current and no charge is shared with a middle node.

.subckt wt_osi in out vp vn vdd vss

* switching pair at the rails
* 3.5u/0.13u in two fingers: its gate is the largest part of the previous tap's load, so it
* sets much of the line's power, while a weaker switch adds to the part of the fast-range delay
* that the current does not scale. 4u drew about 5 uW more in the line. At 3u the current that
* the corners need spread 1.78 times against the 1.81 of codes 8 to 59, and at 2u 1.90 times.
* Two fingers share the drain and halve the junction on np, whose charge the idle limiter dumps
* into the output.
xps np in vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=2
* 2u/0.13u in two fingers: the same argument for the NMOS side
xns nn in vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* current limiters next to the output
* 4.8u/0.24u: about 54 uA at lock in the fast range with vp near 0.5 V. Its overdrive is low
* enough that the PMOS copy in the bias still carries the trim current at ss_cold and code 63,
* where vn reaches 0.7 V. A larger gate carries more channel charge, which the output must swing
* at every edge.
xpl out vp np vdd sg13_lv_pmos w=4.8u l=0.24u ng=1
* 2u/0.65u: the fall delay's spread comes from this device. Against 1.25u/0.55u it has 1.9 times
* the gate area for matching and 1.35 times the W/L, so vn at the top code sits about 50 mV lower
* and the PMOS copy in the bias keeps its saturation at ss_cold once the current is centred. With
* the vn legs of wt_bias it carries about the PMOS limiter's current, so rise and fall take about
* the same time.
xnl out vn nn vss sg13_lv_nmos w=2u l=0.65u ng=1

.ends wt_osi

* wt_arbiter: StrongARM latch clocked from rep at a voltage, with SR latch and input dummy

.subckt wt_arbiter inp inm early vdd vss

* squarer on inm
* 0.8u over 1u, close to balanced. On these slow ramps the squarer's own delay adds ramp before
* the latch clock rises, so a static trip of 0.57 V clocks at about 0.64 V (slow range) and
* 0.79 V (fast range) at tt. A trip skewed higher would sample the fast ramps near their top.
xsq1p sq1 inm vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xsq1n sq1 inm vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* small, to load sq1 little
xsq2p clk sq1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsq2n clk sq1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* dummy squarer on inp
xdq1p dsq1 inp vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xdq1n dsq1 inp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdq2p dclk dsq1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdq2n dclk dsq1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* dummy clock load, the tail and precharge gates as seen from clk
xdtail vss dclk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdpre vdd dclk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* StrongARM input pair
* 2u/0.4u: the kit's Avt gives about 6 mV sigma across the pair, while the gates add only a
* few fF to the input ramps
xinp midp inp tail vss sg13_lv_nmos w=2u l=0.4u ng=1
xinm midm inm tail vss sg13_lv_nmos w=2u l=0.4u ng=1
* 1u/0.13u: W/L close to the pair's, and a small clock load
xtail tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* cross-coupled pair
* 1u/0.13u: at ss_cold a 20 ps lead reaches early about 0.8 ns after the clock, well inside
* half a period
xlnp latp latm midp vss sg13_lv_nmos w=1u l=0.13u ng=1
xlnm latm latp midm vss sg13_lv_nmos w=1u l=0.13u ng=1
xlpp latp latm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlpm latm latp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* precharge, outputs and pair drains
* 0.3u: precharge has half a period, so these stay small for the clock load
xprp latp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xprm latm clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpmp midp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpmm midm clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* estimated wire loads
cwclk clk vss 1f
cwdclk dclk vss 1f
cwlatp latp vss 0.5f
cwlatm latm vss 0.5f

* output inverters
* Each latch output sees one inverter input whatever the SR state is. NAND inputs straight on
* latp and latm load them by the SR state, and the decision then leans towards the previous
* one (about 9 ps in the fast range at tt).
xsetinv set latp vdd vss sg13g2_inv_1
xrstinv reset latm vdd vss sg13g2_inv_1

* SR latch, holds through precharge
xsrq q reset qb vdd vss sg13g2_nor2_1
xsrqb qb set q vdd vss sg13g2_nor2_1

xbuf early q vdd vss sg13g2_buf_1

.ends wt_arbiter

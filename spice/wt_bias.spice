* wt_bias: cascode input mirror, vp diode, PMOS copy and vn diode with four range legs

* PMOS leg of the vp diode: five devices of 2.57u/0.36u in series under a copy of the cell's
* switch
* A stack of short devices keeps the limiter's halo threshold, and 0.36u a device (against the
* limiter's 0.24u) makes up for the diode running at a larger Vds than the limiter, so the leg
* current scales 4:1 like a limiter's. The stack's W/L, 2.57u over 5 x 0.36u (1.43), sets the
* limiter/leg current ratio, about 14 as W/L goes, so the DAC carries half the current of a
* leg of twice the W/L for the same limiter current. Five devices of one finger give 4.6 um2 of
* gate a leg: vp's time constant after a code step is its gate capacitance (these legs, the copy
* legs and the limiters) over the vp diode's transconductance, and seven of 3.6u in three
* fingers (9.1 um2) left settle_code at 0.975% at ss_cold in the 20 ns range, five of 2.57u
* 0.737% (doc/design_notes.md). The switch at the rail copies the drop that the cell's switch
* takes from its limiter. 0.3u is the narrowest device that the layout draws, so the length sets
* its strength. 0.3u/0.19u, a little weaker than the cell's switch scaled by the leg ratio, lifts
* the range ratio at the top codes, where the fast range at ss_cold needs the most current. At
* 0.13u the ratio fell to 3.80 at ss_cold and code 63 (bias bench, schematic).
.subckt wt_bias_pleg d g s b on
xm1 d g n1 b sg13_lv_pmos w=2.57u l=0.36u ng=1
xm2 n1 g n2 b sg13_lv_pmos w=2.57u l=0.36u ng=1
xm3 n2 g n3 b sg13_lv_pmos w=2.57u l=0.36u ng=1
xm4 n3 g n4 b sg13_lv_pmos w=2.57u l=0.36u ng=1
xm5 n4 g n5 b sg13_lv_pmos w=2.57u l=0.36u ng=1
xsw n5 on s b sg13_lv_pmos w=0.3u l=0.19u ng=1
.ends wt_bias_pleg

* PMOS copy leg: the vp leg's W/L twice over, so the copy feeds the vn diode twice the DAC's
* current and the vn legs keep their size. Four devices of 4.1u/0.36u in two fingers (W/L 2.85
* against the vp leg's 1.43), 5.9 um2 of gate a leg, since its gate hangs on vp as well: seven
* of 7.2u (18.1 um2) left settle_code at 1.805% at ss_cold. The devices keep the vp leg's
* 0.36u, so the stack has the same halo threshold and W/L sets the ratio. Its switch is twice
* the vp leg's in strength, so the copy follows the vp legs in both ranges.
.subckt wt_bias_pcopy d g s b on
xm1 d g n1 b sg13_lv_pmos w=4.1u l=0.36u ng=2
xm2 n1 g n2 b sg13_lv_pmos w=4.1u l=0.36u ng=2
xm3 n2 g n3 b sg13_lv_pmos w=4.1u l=0.36u ng=2
xm4 n3 g n4 b sg13_lv_pmos w=4.1u l=0.36u ng=2
xsw n4 on s b sg13_lv_pmos w=0.52u l=0.13u ng=1
.ends wt_bias_pcopy

* NMOS leg: eight devices of 4.2u/1.24u in series over a copy of the cell's switch
* Same argument as the PMOS leg against the 2u/0.65u limiter. The device length sets the range
* ratio: 4.1u/1.2u devices read 2.6, 2.9 and 4.6% of ratio error at tt, ss_cold and ff_hot, 4.3u/1.25u
* 2.6, 4.6 and 4.1% (bias bench, schematic), and this length sits between. The stack length
* (8 x 1.24u) sets the limiter/leg ratio, about 7 as W/L goes, and gives 42 um2 of gate.
.subckt wt_bias_nleg d g s b on
xm1 d g n1 b sg13_lv_nmos w=4.2u l=1.24u ng=2
xm2 n1 g n2 b sg13_lv_nmos w=4.2u l=1.24u ng=2
xm3 n2 g n3 b sg13_lv_nmos w=4.2u l=1.24u ng=2
xm4 n3 g n4 b sg13_lv_nmos w=4.2u l=1.24u ng=2
xm5 n4 g n5 b sg13_lv_nmos w=4.2u l=1.24u ng=2
xm6 n5 g n6 b sg13_lv_nmos w=4.2u l=1.24u ng=2
xm7 n6 g n7 b sg13_lv_nmos w=4.2u l=1.24u ng=2
xm8 n7 g n8 b sg13_lv_nmos w=4.2u l=1.24u ng=2
xsw n8 on s b sg13_lv_nmos w=0.36u l=0.13u ng=1
.ends wt_bias_nleg

.subckt wt_bias ibias vbn vcn vp vn range vdd vss

* range decode
xinvs slow range vdd vss sg13g2_inv_1
xinvf fast slow vdd vss sg13g2_inv_1

* input mirror
* ibias and the cascode gate share one node, so the 10 uA through xrset sets vcn and vbn
* together and no zero-current state can hold. About 18k: the mirror runs near weak inversion,
* and a drop of about 0.17 V holds the bottom device near 0.2 V of Vds, close to the DAC units'
* lowest drain voltage. The cascode itself gets only 60 to 140 mV of Vds.
xrset ibias vbn vss rppd w=0.5u l=35u b=0
* 0.3u/16u fingers, 236 of them: the DAC unit, 10 uA against 42 nA a unit. The finger count
* centres the limiter current on the extracted line with the routes of the floorplan, so every
* lock code lies between 8 and 59 at the three corners: the calibrations locked the 20 ns range
* at code 8 at tt and the 5 ns range at 55 at ss_cold (CI run of a219618). More fingers would
* lift the first, but the 20 ns step to code 0 at ss_cold settles slower with less current: it
* read 0.737% at 228 fingers and 0.930% at 236 against the 1% row (doc/design_notes.md).
xmin mid vbn vss vss sg13_lv_nmos w=70.8u l=16u ng=236
* wide, so its Vgs stays below vcn by more than the bottom device needs
xmcas vbn vcn mid vss sg13_lv_nmos w=40u l=4u ng=4
* no DC current, a filter between the pin and the cascode gates
xrfilt ibias vcn vss rppd w=0.5u l=8u b=0

* vp diode, leg 0 always on
xpd0 vp vp vdd vdd vss wt_bias_pleg
xpd1 vp gp vdd vdd vss wt_bias_pleg
xpd2 vp gp vdd vdd vss wt_bias_pleg
xpd3 vp gp vdd vdd vss wt_bias_pleg

* PMOS copy into the vn diode, legs switched with the vp legs
xpc0 vn vp vdd vdd vss wt_bias_pcopy
xpc1 vn gp vdd vdd vss wt_bias_pcopy
xpc2 vn gp vdd vdd vss wt_bias_pcopy
xpc3 vn gp vdd vdd vss wt_bias_pcopy

* vn diode, leg 0 always on
xnd0 vn vn vss vss vdd wt_bias_nleg
xnd1 vn gn vss vss vdd wt_bias_nleg
xnd2 vn gn vss vss vdd wt_bias_nleg
xnd3 vn gn vss vss vdd wt_bias_nleg

* gate switches of legs 1 to 3, closed in the slow range
* 4u: at ss_cold vp and vn sit near mid-supply, where both devices of a small gate switch have
* little overdrive. With 0.5u switches the leg gates lagged vp and vn by tens of ns after a code
* step, and the diodes overshot (vp 0.46 to 0.60 to 0.525 V over 100 ns).
xtgpn vp slow gp vss sg13_lv_nmos w=4u l=0.13u ng=1
xtgpp vp fast gp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xpullp gp slow vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xtgnn vn slow gn vss sg13_lv_nmos w=4u l=0.13u ng=1
xtgnp vn fast gn vdd sg13_lv_pmos w=4u l=0.13u ng=1
xpulln gn fast vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends wt_bias

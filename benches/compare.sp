wharf-taps comparison: output-split and current-starved lines at matched mean delay, 5 ns range
.include ../spice/wt_line.spice
.include ../spice/wt_csi_line.spice
.include ../spice/wt_csi.spice

vdd vdd 0 {vdd}
vss vss 0 0

* one rising and one falling edge through 1 kOhm with 30 ps edges
* The falling edge leaves 6.1 ns after the rising one, once the rising edge has passed tap16 on
* both lines, so neither edge kicks vp and vn under the other.
vref ref_source 0 pulse(0 {vdd} 0.3n 30p 30p 6.07n 30n)
rref ref_source ref 1k

* input buffer and gates as in wt_top, the buffer driving both lines' gates
xbref refb ref vdd vss sg13g2_buf_2
xtie one vdd vss sg13g2_tiehi
xg0 g0 refb one vdd vss sg13g2_nand2_1
xgc g0c refb one vdd vss sg13g2_nand2_1
crref refb vss 3.515f
crg0 g0 vss 0.220f
crgc g0c vss 0.220f

* output-split line, its reference path held idle
xline g0 one tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 r1o rep vp vn vdd vss wt_line

* current-starved line
xcsi g0c ctap0 ctap1 ctap2 ctap3 ctap4 ctap5 ctap6 ctap7 ctap8 ctap9 ctap10 ctap11 ctap12 ctap13
+ ctap14 ctap15 ctap16 ctap17 cvp cvn vdd vss wt_csi_line

* tap flip-flops, clock held low and reset off; tap0's is the dummy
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
xcff0 cq0 vss ctap0 vdd vdd vss sg13g2_dfrbpq_1
xcff1 cq1 vss ctap1 vdd vdd vss sg13g2_dfrbpq_1
xcff2 cq2 vss ctap2 vdd vdd vss sg13g2_dfrbpq_1
xcff3 cq3 vss ctap3 vdd vdd vss sg13g2_dfrbpq_1
xcff4 cq4 vss ctap4 vdd vdd vss sg13g2_dfrbpq_1
xcff5 cq5 vss ctap5 vdd vdd vss sg13g2_dfrbpq_1
xcff6 cq6 vss ctap6 vdd vdd vss sg13g2_dfrbpq_1
xcff7 cq7 vss ctap7 vdd vdd vss sg13g2_dfrbpq_1
xcff8 cq8 vss ctap8 vdd vdd vss sg13g2_dfrbpq_1
xcff9 cq9 vss ctap9 vdd vdd vss sg13g2_dfrbpq_1
xcff10 cq10 vss ctap10 vdd vdd vss sg13g2_dfrbpq_1
xcff11 cq11 vss ctap11 vdd vdd vss sg13g2_dfrbpq_1
xcff12 cq12 vss ctap12 vdd vdd vss sg13g2_dfrbpq_1
xcff13 cq13 vss ctap13 vdd vdd vss sg13g2_dfrbpq_1
xcff14 cq14 vss ctap14 vdd vdd vss sg13g2_dfrbpq_1
xcff15 cq15 vss ctap15 vdd vdd vss sg13g2_dfrbpq_1
xcff16 cq16 vss ctap16 vdd vdd vss sg13g2_dfrbpq_1

* routes as in wt_top, the same on both lines
crd0 tap0 vss 0.943f
crt1 tap1 vss 0.965f
crt2 tap2 vss 1.006f
crt3 tap3 vss 0.941f
crt4 tap4 vss 0.983f
crt5 tap5 vss 0.976f
crt6 tap6 vss 0.995f
crt7 tap7 vss 0.929f
crt8 tap8 vss 0.971f
crt9 tap9 vss 0.988f
crt10 tap10 vss 0.983f
crt11 tap11 vss 0.918f
crt12 tap12 vss 0.959f
crt13 tap13 vss 1.000f
crt14 tap14 vss 0.971f
crt15 tap15 vss 0.906f
crt16 tap16 vss 0.948f
crt17 tap17 vss 0.963f
ccd0 ctap0 vss 0.943f
cct1 ctap1 vss 0.965f
cct2 ctap2 vss 1.006f
cct3 ctap3 vss 0.941f
cct4 ctap4 vss 0.983f
cct5 ctap5 vss 0.976f
cct6 ctap6 vss 0.995f
cct7 ctap7 vss 0.929f
cct8 ctap8 vss 0.971f
cct9 ctap9 vss 0.988f
cct10 ctap10 vss 0.983f
cct11 ctap11 vss 0.918f
cct12 ctap12 vss 0.959f
cct13 ctap13 vss 1.000f
cct14 ctap14 vss 0.971f
cct15 ctap15 vss 0.906f
cct16 ctap16 vss 0.948f
cct17 ctap17 vss 0.963f
crvp vp vss 1.57f
crvn vn vss 1.57f
ccvp cvp vss 1.57f
ccvn cvn vss 1.57f

* the arbiter's input on tap17, as in the line bench
carb tap17 vss 3f
ccarb ctap17 vss 3f

* biases, each fed by a current reference with 10 MOhm source impedance
bref vdd ibias i=10u*tanh((v(vdd)-v(ibias))/0.1)
rsource vdd ibias 10meg
* 4.43 uA matches the starved line's mean stage delay to the output-split line's at code 39: on
* the bias with five-device vp legs and 236 mirror fingers the nominal run read -9.09% at 4.97 uA,
* -3.05% at 4.6 uA and -0.23% at 4.45 uA (doc/design_notes.md)
bcref vdd cibias i=4.43u*tanh((v(vdd)-v(cibias))/0.1)
rcsource vdd cibias 10meg
rrange range vdd 1k
xbias ibias vbn vcn vp vn range vdd vss wt_bias
xdac vp vbn vcn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss wt_dac
xcbias cibias cvbn cvcn cvp cvn range vdd vss wt_bias
xcdac cvp cvbn cvcn ctrim5 ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 vdd vss wt_dac

* output-split line at code 39 (100111)
rt5 trim5 vdd 1k
rt4 trim4 0 1k
rt3 trim3 0 1k
rt2 trim2 vdd 1k
rt1 trim1 vdd 1k
rt0 trim0 vdd 1k

* current-starved line at code 39 (100111)
rct5 ctrim5 vdd 1k
rct4 ctrim4 0 1k
rct3 ctrim3 0 1k
rct2 ctrim2 vdd 1k
rct1 ctrim1 vdd 1k
rct0 ctrim0 vdd 1k

* Newton from these levels fails, and the operating point then starts from gmin stepping
* (noopiter). gminsteps=0 went straight to source stepping, in about a third of the iterations
* (4 s against 17 s at tt), but with the starved line's input at 4.43 uA draw 25 found no
* operating point that way, and found it through gmin and then source stepping
* (doc/design_notes.md).
.nodeset v(ibias)=0.53 v(vbn)=0.35 v(vcn)=0.53 v(vp)=0.52 v(vn)=0.62
.nodeset v(cibias)=0.38 v(cvbn)=0.29 v(cvcn)=0.38 v(cvp)=0.62 v(cvn)=0.51
.options method=gear reltol=1e-4 noopiter

.control
save v(vdd) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9)
+ v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16)
+ v(ctap0) v(ctap1) v(ctap2) v(ctap3) v(ctap4) v(ctap5) v(ctap6) v(ctap7) v(ctap8) v(ctap9)
+ v(ctap10) v(ctap11) v(ctap12) v(ctap13) v(ctap14) v(ctap15) v(ctap16)
tran 50p 12.8n
set wr_singlescale
set wr_vecnames
wrdata taps.txt v(vdd) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9)
+ v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16)
+ v(ctap0) v(ctap1) v(ctap2) v(ctap3) v(ctap4) v(ctap5) v(ctap6) v(ctap7) v(ctap8) v(ctap9)
+ v(ctap10) v(ctap11) v(ctap12) v(ctap13) v(ctap14) v(ctap15) v(ctap16)
rusage
.endc
.end

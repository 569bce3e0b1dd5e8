* wt_dac: 6-bit binary-weighted current-steering DAC into vp

.subckt wt_dac vp vbn vcn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* The units are not cascoded (vcn is left unused), because vp falls to about 0.30 V at
* ss_cold, code 63, fast range, and one 0.3u/16u unit with its switch just fits there.

* bit polarity from kit inverters
xib0 b0 trim0 vdd vss sg13g2_inv_1
xit0 t0 b0 vdd vss sg13g2_inv_1
xib1 b1 trim1 vdd vss sg13g2_inv_1
xit1 t1 b1 vdd vss sg13g2_inv_1
xib2 b2 trim2 vdd vss sg13g2_inv_1
xit2 t2 b2 vdd vss sg13g2_inv_1
xib3 b3 trim3 vdd vss sg13g2_inv_1
xit3 t3 b3 vdd vss sg13g2_inv_1
xib4 b4 trim4 vdd vss sg13g2_inv_1
xit4 t4 b4 vdd vss sg13g2_inv_1
xib5 b5 trim5 vdd vss sg13g2_inv_1
xit5 t5 b5 vdd vss sg13g2_inv_1

* unit sinks, one 0.3u/16u finger a unit (89 nA, 4.8 um2 each for DNL)
xuf df vbn vss vss sg13_lv_nmos w=16.5u l=16u ng=55
xu0 d0 vbn vss vss sg13_lv_nmos w=0.3u l=16u ng=1
xu1 d1 vbn vss vss sg13_lv_nmos w=0.6u l=16u ng=2
xu2 d2 vbn vss vss sg13_lv_nmos w=1.2u l=16u ng=4
xu3 d3 vbn vss vss sg13_lv_nmos w=2.4u l=16u ng=8
xu4 d4 vbn vss vss sg13_lv_nmos w=4.8u l=16u ng=16
xu5 d5 vbn vss vss sg13_lv_nmos w=9.6u l=16u ng=32

* fixed 55 units through an always-on switch, so their drain sits where the steered ones do
xsf vp vdd df vss sg13_lv_nmos w=2u l=0.13u ng=1

* steering pairs, to vp when the bit is set and to vdd otherwise
xsp0 vp t0 d0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsd0 vdd b0 d0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsp1 vp t1 d1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsd1 vdd b1 d1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsp2 vp t2 d2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsd2 vdd b2 d2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsp3 vp t3 d3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsd3 vdd b3 d3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsp4 vp t4 d4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xsd4 vdd b4 d4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xsp5 vp t5 d5 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsd5 vdd b5 d5 vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends wt_dac

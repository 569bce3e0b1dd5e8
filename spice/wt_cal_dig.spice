* wt_cal_dig: wt_cal run by Verilator inside d_cosim, with kit buffers on the outputs
* The library is build/cosim/wt_cal_cosim.so (make -f Makefile.cal cal-so), which the bench
* links into its run folder. Its vectors are din = {clk, rst_n, start, range, early} and
* dout = {trim[5:0], cal_en, done}, both listed MSB first below.

.subckt wt_cal_dig clk rst_n start range early trim5 trim4 trim3 trim2 trim1 trim0 cal_en done
+ vdd vss

* inputs to digital
ain [clk rst_n start range early] [dclk drst_n dstart drange dearly] wt_cal_in

* logic
acore [dclk drst_n dstart drange dearly] [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcal_en ddone]
+ wt_cal_core

* outputs to analog
aout [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcal_en ddone]
+ [atrim5 atrim4 atrim3 atrim2 atrim1 atrim0 acal_en adone] wt_cal_out

* output buffers
xbtrim5 trim5 atrim5 vdd vss sg13g2_buf_1
xbtrim4 trim4 atrim4 vdd vss sg13g2_buf_1
xbtrim3 trim3 atrim3 vdd vss sg13g2_buf_1
xbtrim2 trim2 atrim2 vdd vss sg13g2_buf_1
xbtrim1 trim1 atrim1 vdd vss sg13g2_buf_1
xbtrim0 trim0 atrim0 vdd vss sg13g2_buf_1
xbcal_en cal_en acal_en vdd vss sg13g2_buf_1
xbdone done adone vdd vss sg13g2_buf_1

* The bridges read and drive levels against ground, so vss must be at 0 V. Their levels follow
* the deck's vdd parameter.
.model wt_cal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model wt_cal_core d_cosim simulation="./wt_cal_cosim.so" delay=10p
.model wt_cal_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

.ends wt_cal_dig

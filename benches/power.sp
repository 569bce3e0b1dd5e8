wharf-taps power, reference and sampling clock at the range's rate, arbiter idle
* code, fastrange and period default to the sign-off row's point, the 5 ns range at 200 MHz
.param code=36 fastrange=1 period=5n
.include ../spice/wt_line.spice
.include ../spice/wt_top.spice

* one source for each part of the macro, all at the same supply
vline vdd_line 0 {vdd}
vff vdd_ff 0 {vdd}
vbias vdd_bias 0 {vdd}
vio vdd_io 0 {vdd}
varb vdd_arb 0 {vdd}
vss vss 0 0

* the reference current is taken from the bias supply, so its power counts
* 10 uA reference with 10 MOhm source impedance; like a real source it runs out of
* compliance at the supply, which keeps the operating-point search away from 100 V at ibias
bref vdd_bias ibias i=10u*tanh((v(vdd_bias)-v(ibias))/0.1)
rsource vdd_bias ibias 10meg

vref ref_source 0 pulse(0 {vdd} 2n 30p 30p {period/2-30e-12} {period})
rref ref_source ref 1k
* sampling clock rises a quarter period after ref
vsample sample_source 0 pulse(0 {vdd} {2e-9+period/4} 30p 30p {period/2-30e-12} {period})
rsample sample_source sample 1k

vrange range_source 0 {vdd*fastrange}
rrange range_source range 1k
rcal cal_en 0 1k
rrst rst_n vdd_io 1k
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

xtop ref sample rst_n range cal_en trim5 trim4 trim3 trim2 trim1 trim0 ibias early
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd_line vdd_ff vdd_bias vdd_io vdd_arb vss wt_core

* a hint for the operating point, which some mismatch draws miss without it
.nodeset v(ibias)=0.5 v(xtop.vbn)=0.32 v(xtop.vp)=0.48 v(xtop.vn)=0.74
.options method=trap reltol=1e-3
.save i(vline) i(vff) i(vbias) i(vio) i(varb)
.tran 50p {30*period}

* 20 cycles after the bias and the flip-flops have settled
.meas tran i_line avg i(vline) from={10*period} to={30*period}
.meas tran i_ff avg i(vff) from={10*period} to={30*period}
.meas tran i_bias avg i(vbias) from={10*period} to={30*period}
.meas tran i_io avg i(vio) from={10*period} to={30*period}
.meas tran i_arb avg i(varb) from={10*period} to={30*period}
.meas tran line_uw param='-i_line*vdd*1e6'
.meas tran ff_uw param='-i_ff*vdd*1e6'
.meas tran bias_uw param='-i_bias*vdd*1e6'
.meas tran io_uw param='-i_io*vdd*1e6'
.meas tran arb_uw param='-i_arb*vdd*1e6'
.meas tran total_uw param='line_uw+ff_uw+bias_uw+io_uw+arb_uw'
.end

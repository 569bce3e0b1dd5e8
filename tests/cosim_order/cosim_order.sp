Bit order of d_cosim vectors built by vlnggen

.param vdd=1.2

vclk clk 0 pulse(0 {vdd} 1n 20p 20p 0.98n 2n)
vrst rst_n 0 pwl(0 0 0.4n 0 0.42n {vdd})

* Pins MSB first on both vectors
aadc [clk rst_n] [dclk drst] to_digital
acount [dclk drst] [dq3 dq2 dq1 dq0] counter
adac [dq3 dq2 dq1 dq0] [q3 q2 q1 q0] to_analog

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model counter d_cosim simulation="./counter.so" delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

.control
set num_threads=1
save q3 q2 q1 q0
tran 10p 42n
let half = 0.6
let failures = 0
let k = 0

* Sample midway between rising clock edges, the first before any edge
while k lt 21
  let t = 0.2n + 2n*k
  meas tran b3 find v(q3) at=$&t
  meas tran b2 find v(q2) at=$&t
  meas tran b1 find v(q1) at=$&t
  meas tran b0 find v(q0) at=$&t
  let code = 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
  let expected = k - 16*floor(k/16)
  if code ne expected
    echo "count mismatch at $&t s: read $&code, expected $&expected"
    let failures = failures + 1
  end
  let k = k + 1
end

if failures eq 0
  echo "cosim_order PASS"
else
  echo "cosim_order FAIL ($&failures samples)"
end
.endc

.end

osi try
.param vdd=1.2
vdd vdd 0 {vdd}
vss vss 0 0
vvp vp 0 0.5
vvn vn 0 0.72
vin a 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)
x1 a b vp vn vdd vss wt_osi
x2 b c vp vn vdd vss wt_osi
x3 c d vp vn vdd vss wt_osi
x4 d e vp vn vdd vss wt_osi
c1 b 0 5f
c2 c 0 5f
c3 d 0 5f
c4 e 0 5f
.tran 5p 6n
.meas tran fall_ps trig v(c) val=0.6 rise=1 targ v(d) val=0.6 fall=1
.meas tran rise_ps trig v(b) val=0.6 fall=1 targ v(c) val=0.6 rise=1
.end

ob_plff_1 capture bench

* D held this long after the rising edge (50% to 50%): P falls 1066 ps after the edge at ss_100C_1v80 on
* the extracted cell, and the race cases fail there with 900 ps
.param hold_ps = 1200

* supplies
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

* clock, rising 50% points at 1.05n + k*3n, high for 2 ns so that the hold cases and the D pulse fall in
* the high phase
vclk CLK 0 PULSE(0 {vdd} 1n 100p 100p 1.9n 3n)

* data, with Q expected after each edge
*   edge 0 1.05n: 0, sets the state
*   edges 1 and 2: 1 and 0, the settled CLK to Q
*   edges 3 to 8: 1 0 1 1 0 0, and a 0-1-0 pulse on D while CLK is high, 100 ps past hold_ps after edge 7
*   edges 9 to 12: 1 over 0, 1 over 1, 0 over 1 and 0 over 0, D moving hold_ps after each edge
*   edge 13: 1 over 0
* D is set mid low phase, 0.5 ns before the edge
vd D 0 PWL(0 0 3.5n 0 3.6n {vdd} 6.5n {vdd} 6.6n 0
+ 9.5n 0 9.6n {vdd} 12.5n {vdd} 12.6n 0 15.5n 0 15.6n {vdd} 21.5n {vdd} 21.6n 0
+ {22.0n + hold_ps*1p + 100p} 0 {22.1n + hold_ps*1p + 100p} {vdd} {22.3n + hold_ps*1p + 100p} {vdd} {22.4n + hold_ps*1p + 100p} 0
+ 27.5n 0 27.6n {vdd} {28.0n + hold_ps*1p} {vdd} {28.1n + hold_ps*1p} 0
+ 30.5n 0 30.6n {vdd} {31.0n + hold_ps*1p} {vdd} {31.1n + hold_ps*1p} 0
+ {34.0n + hold_ps*1p} 0 {34.1n + hold_ps*1p} {vdd}
+ 36.5n {vdd} 36.6n 0 {37.0n + hold_ps*1p} 0 {37.1n + hold_ps*1p} {vdd})

xdut CLK D VGND VNB VPB VPWR Q ob_plff_1
cload Q 0 5f

* qk is Q until the kick swings it across vdd/2 twice after the last edge, so that every crossing
* measure below finds a crossing; a missing one reads as a late time, and no measure fails
vkick kick 0 PWL(0 0 43.6n 0 43.7n {-2*vdd} 43.8n {2*vdd} 43.9n 0)
ekick qk 0 Q kick 1

.tran 5p 44n

* settled CLK to Q
.measure tran clk_to_q_rise TRIG v(CLK) VAL={vdd/2} TD=4n RISE=1 TARG v(Q) VAL={vdd/2} TD=4n RISE=1
.measure tran clk_to_q_fall TRIG v(CLK) VAL={vdd/2} TD=7n RISE=1 TARG v(Q) VAL={vdd/2} TD=7n FALL=1

* pulse window at edge 1
.measure tran ckd_fall_delay TRIG v(CLK) VAL={vdd/2} TD=4n RISE=1 TARG v(xdut.ckd) VAL={vdd/2} TD=4n FALL=1
.measure tran p_fall_delay TRIG v(CLK) VAL={vdd/2} TD=4n RISE=1 TARG v(xdut.p) VAL={vdd/2} TD=4n FALL=1

* first and second crossing of Q after each judged edge
.measure tran cross3 WHEN v(qk)={vdd/2} CROSS=1 FROM=10.05n
.measure tran again3 WHEN v(qk)={vdd/2} CROSS=2 FROM=10.05n
.measure tran cross4 WHEN v(qk)={vdd/2} CROSS=1 FROM=13.05n
.measure tran again4 WHEN v(qk)={vdd/2} CROSS=2 FROM=13.05n
.measure tran cross5 WHEN v(qk)={vdd/2} CROSS=1 FROM=16.05n
.measure tran again5 WHEN v(qk)={vdd/2} CROSS=2 FROM=16.05n
.measure tran cross6 WHEN v(qk)={vdd/2} CROSS=1 FROM=19.05n
.measure tran cross7 WHEN v(qk)={vdd/2} CROSS=1 FROM=22.05n
.measure tran again7 WHEN v(qk)={vdd/2} CROSS=2 FROM=22.05n
.measure tran cross8 WHEN v(qk)={vdd/2} CROSS=1 FROM=25.05n
.measure tran cross9 WHEN v(qk)={vdd/2} CROSS=1 FROM=28.05n
.measure tran again9 WHEN v(qk)={vdd/2} CROSS=2 FROM=28.05n
.measure tran cross10 WHEN v(qk)={vdd/2} CROSS=1 FROM=31.05n
.measure tran cross11 WHEN v(qk)={vdd/2} CROSS=1 FROM=34.05n
.measure tran again11 WHEN v(qk)={vdd/2} CROSS=2 FROM=34.05n
.measure tran cross12 WHEN v(qk)={vdd/2} CROSS=1 FROM=37.05n
.measure tran cross13 WHEN v(qk)={vdd/2} CROSS=1 FROM=40.05n
.measure tran again13 WHEN v(qk)={vdd/2} CROSS=2 FROM=40.05n

* a new value crosses once, within 110% of the settled CLK to Q, and not again before the next edge;
* a held value does not cross before the next edge
.measure tran capture_errors param='(cross3 > 10.05n + 1.1*clk_to_q_rise) + (again3 < 13.05n)
+ + (cross4 > 13.05n + 1.1*clk_to_q_fall) + (again4 < 16.05n)
+ + (cross5 > 16.05n + 1.1*clk_to_q_rise) + (again5 < 19.05n)
+ + (cross6 < 22.05n)
+ + (cross7 > 22.05n + 1.1*clk_to_q_fall) + (again7 < 25.05n)
+ + (cross8 < 28.05n)
+ + (cross9 > 28.05n + 1.1*clk_to_q_rise) + (again9 < 31.05n)
+ + (cross10 < 34.05n)
+ + (cross11 > 34.05n + 1.1*clk_to_q_fall) + (again11 < 37.05n)
+ + (cross12 < 40.05n)
+ + (cross13 > 40.05n + 1.1*clk_to_q_rise) + (again13 < 43.05n)'

.end

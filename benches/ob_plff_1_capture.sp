ob_plff_1 capture bench

* D held this long after the rising edge (50% to 50%): P falls 683 ps after the edge at ss_100C_1v80 on
* the extracted cell, and the race cases fail there with 550 ps
.param hold_ps = 750

* supplies
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

* clock, rising 50% points at 1.05n + k*2n, high for 1.3 ns so that the hold cases fall in the high phase
vclk CLK 0 PULSE(0 {vdd} 1n 100p 100p 1.2n 2n)

* data, with Q expected after each edge
*   edge 0 1.05n: 0, sets the state
*   edges 1 and 2: 1 and 0 with D set 0.5 ns before, the settled CLK to Q
*   edges 3 to 8: 1 0 1 1 0 0 with D set mid low phase, and a 0-1-0 pulse on D while CLK is high, 100 ps past hold_ps after edge 7
*   edges 9 to 12: 1 over 0, 1 over 1, 0 over 1 and 0 over 0, D moving hold_ps after each edge
*   edge 13: 1 over 0
vd D 0 PWL(0 0 2.5n 0 2.6n {vdd} 4.5n {vdd} 4.6n 0
+ 6.5n 0 6.6n {vdd} 8.5n {vdd} 8.6n 0 10.5n 0 10.6n {vdd} 14.5n {vdd} 14.6n 0
+ {15.0n + hold_ps*1p + 100p} 0 {15.1n + hold_ps*1p + 100p} {vdd} {15.3n + hold_ps*1p + 100p} {vdd} {15.4n + hold_ps*1p + 100p} 0
+ 18.5n 0 18.6n {vdd} {19.0n + hold_ps*1p} {vdd} {19.1n + hold_ps*1p} 0
+ 20.5n 0 20.6n {vdd} {21.0n + hold_ps*1p} {vdd} {21.1n + hold_ps*1p} 0
+ {23.0n + hold_ps*1p} 0 {23.1n + hold_ps*1p} {vdd}
+ 24.5n {vdd} 24.6n 0 {25.0n + hold_ps*1p} 0 {25.1n + hold_ps*1p} {vdd})

xdut CLK D VGND VNB VPB VPWR Q ob_plff_1
cload Q 0 5f

* qk is Q until the kick swings it across vdd/2 twice after the last edge, so that every crossing
* measure below finds a crossing; a missing one reads as a late time, and no measure fails
vkick kick 0 PWL(0 0 29.6n 0 29.7n {-2*vdd} 29.8n {2*vdd} 29.9n 0)
ekick qk 0 Q kick 1

.tran 5p 30n

* settled CLK to Q
.measure tran clk_to_q_rise TRIG v(CLK) VAL={vdd/2} TD=3n RISE=1 TARG v(Q) VAL={vdd/2} TD=3n RISE=1
.measure tran clk_to_q_fall TRIG v(CLK) VAL={vdd/2} TD=5n RISE=1 TARG v(Q) VAL={vdd/2} TD=5n FALL=1

* pulse window at edge 1
.measure tran ckd_fall_delay TRIG v(CLK) VAL={vdd/2} TD=3n RISE=1 TARG v(xdut.ckd) VAL={vdd/2} TD=3n FALL=1
.measure tran p_fall_delay TRIG v(CLK) VAL={vdd/2} TD=3n RISE=1 TARG v(xdut.p) VAL={vdd/2} TD=3n FALL=1

* first and second crossing of Q after each judged edge
.measure tran cross3 WHEN v(qk)={vdd/2} CROSS=1 FROM=7.05n
.measure tran again3 WHEN v(qk)={vdd/2} CROSS=2 FROM=7.05n
.measure tran cross4 WHEN v(qk)={vdd/2} CROSS=1 FROM=9.05n
.measure tran again4 WHEN v(qk)={vdd/2} CROSS=2 FROM=9.05n
.measure tran cross5 WHEN v(qk)={vdd/2} CROSS=1 FROM=11.05n
.measure tran again5 WHEN v(qk)={vdd/2} CROSS=2 FROM=11.05n
.measure tran cross6 WHEN v(qk)={vdd/2} CROSS=1 FROM=13.05n
.measure tran cross7 WHEN v(qk)={vdd/2} CROSS=1 FROM=15.05n
.measure tran again7 WHEN v(qk)={vdd/2} CROSS=2 FROM=15.05n
.measure tran cross8 WHEN v(qk)={vdd/2} CROSS=1 FROM=17.05n
.measure tran cross9 WHEN v(qk)={vdd/2} CROSS=1 FROM=19.05n
.measure tran again9 WHEN v(qk)={vdd/2} CROSS=2 FROM=19.05n
.measure tran cross10 WHEN v(qk)={vdd/2} CROSS=1 FROM=21.05n
.measure tran cross11 WHEN v(qk)={vdd/2} CROSS=1 FROM=23.05n
.measure tran again11 WHEN v(qk)={vdd/2} CROSS=2 FROM=23.05n
.measure tran cross12 WHEN v(qk)={vdd/2} CROSS=1 FROM=25.05n
.measure tran cross13 WHEN v(qk)={vdd/2} CROSS=1 FROM=27.05n
.measure tran again13 WHEN v(qk)={vdd/2} CROSS=2 FROM=27.05n

* a new value crosses once, within 110% of the settled CLK to Q, and not again before the next edge;
* a held value does not cross before the next edge
.measure tran capture_errors param='(cross3 > 7.05n + 1.1*clk_to_q_rise) + (again3 < 9.05n)
+ + (cross4 > 9.05n + 1.1*clk_to_q_fall) + (again4 < 11.05n)
+ + (cross5 > 11.05n + 1.1*clk_to_q_rise) + (again5 < 13.05n)
+ + (cross6 < 15.05n)
+ + (cross7 > 15.05n + 1.1*clk_to_q_fall) + (again7 < 17.05n)
+ + (cross8 < 19.05n)
+ + (cross9 > 19.05n + 1.1*clk_to_q_rise) + (again9 < 21.05n)
+ + (cross10 < 23.05n)
+ + (cross11 > 23.05n + 1.1*clk_to_q_fall) + (again11 < 25.05n)
+ + (cross12 < 27.05n)
+ + (cross13 > 27.05n + 1.1*clk_to_q_rise) + (again13 < 29.05n)'

.end

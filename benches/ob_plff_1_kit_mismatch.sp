ob_plff_1 capture of pseudo-random data through kit cells

* flop supplies
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

* driver supplies, each on its own source
vclkbuf VCLKBUF 0 {vdd}
vbuf VBUF 0 {vdd}

* clock through clkbuf_1, rising 50% points at its input at 4.025n + k*8n
vclock clock 0 PULSE(0 {vdd} 4n 50p 50p 3.95n 8n)
xdriver_clk clock VGND VGND VCLKBUF VCLKBUF CLK sky130_fd_sc_hd__clkbuf_1

* data through buf_1, set 2.5 ns before each edge (50% to 50% at the ideal inputs)
*   edge 0: 0, over the initial 0
*   edges 1 to 20: 1 0 0 0 0 1 1 1 0 0 1 1 0 1 0 1 0 1 0 0, the first 20 output bits (bit 0 before
*   each shift) of the 16-bit Fibonacci LFSR x^16 + x^14 + x^13 + x^11 + 1 from seed 0xACE1
vdata data 0 PWL(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 49.5n 0 49.55n {vdd}
+ 73.5n {vdd} 73.55n 0 89.5n 0 89.55n {vdd} 105.5n {vdd} 105.55n 0 113.5n 0 113.55n {vdd}
+ 121.5n {vdd} 121.55n 0 129.5n 0 129.55n {vdd} 137.5n {vdd} 137.55n 0 145.5n 0 145.55n {vdd}
+ 153.5n {vdd} 153.55n 0)
xdriver_data data VGND VGND VBUF VBUF D sky130_fd_sc_hd__buf_1

xdut CLK D VGND VNB VPB VPWR Q ob_plff_1
xload Q VGND VNB VPB VPWR q_load sky130_fd_sc_hd__inv_1

* qk is Q until the kick swings it across vdd/2 at least twice after the last judged window, so that
* every crossing measure finds a crossing and a missing one reads as a late time
vkick kick 0 PWL(0 0 172.8n 0 172.9n {-2*vdd} 173n {2*vdd} 173.1n 0)
ekick qk 0 Q kick 1

* the latch starts with M low, because the operating point can leave it near its metastable point,
* where the gate does not fire at the first edge
.ic v(xdut.m)=0

.tran 5p 173.2n

* clkbuf_1 delay, which moves every edge at the flop
.measure tran clk_delay TRIG v(clock) VAL={vdd/2} RISE=1 TARG v(CLK) VAL={vdd/2} RISE=1

* first crossing after each judged edge, in the new value's direction, and the crossing after it
.measure tran q_cross1 WHEN v(qk)={vdd/2} RISE=1 FROM=12.025n
.measure tran q_again1 WHEN v(qk)={vdd/2} CROSS=2 FROM=12.025n
.measure tran q_cross2 WHEN v(qk)={vdd/2} FALL=1 FROM=20.025n
.measure tran q_again2 WHEN v(qk)={vdd/2} CROSS=2 FROM=20.025n
.measure tran q_cross3 WHEN v(qk)={vdd/2} CROSS=1 FROM=28.025n
.measure tran q_cross4 WHEN v(qk)={vdd/2} CROSS=1 FROM=36.025n
.measure tran q_cross5 WHEN v(qk)={vdd/2} CROSS=1 FROM=44.025n
.measure tran q_cross6 WHEN v(qk)={vdd/2} RISE=1 FROM=52.025n
.measure tran q_again6 WHEN v(qk)={vdd/2} CROSS=2 FROM=52.025n
.measure tran q_cross7 WHEN v(qk)={vdd/2} CROSS=1 FROM=60.025n
.measure tran q_cross8 WHEN v(qk)={vdd/2} CROSS=1 FROM=68.025n
.measure tran q_cross9 WHEN v(qk)={vdd/2} FALL=1 FROM=76.025n
.measure tran q_again9 WHEN v(qk)={vdd/2} CROSS=2 FROM=76.025n
.measure tran q_cross10 WHEN v(qk)={vdd/2} CROSS=1 FROM=84.025n
.measure tran q_cross11 WHEN v(qk)={vdd/2} RISE=1 FROM=92.025n
.measure tran q_again11 WHEN v(qk)={vdd/2} CROSS=2 FROM=92.025n
.measure tran q_cross12 WHEN v(qk)={vdd/2} CROSS=1 FROM=100.025n
.measure tran q_cross13 WHEN v(qk)={vdd/2} FALL=1 FROM=108.025n
.measure tran q_again13 WHEN v(qk)={vdd/2} CROSS=2 FROM=108.025n
.measure tran q_cross14 WHEN v(qk)={vdd/2} RISE=1 FROM=116.025n
.measure tran q_again14 WHEN v(qk)={vdd/2} CROSS=2 FROM=116.025n
.measure tran q_cross15 WHEN v(qk)={vdd/2} FALL=1 FROM=124.025n
.measure tran q_again15 WHEN v(qk)={vdd/2} CROSS=2 FROM=124.025n
.measure tran q_cross16 WHEN v(qk)={vdd/2} RISE=1 FROM=132.025n
.measure tran q_again16 WHEN v(qk)={vdd/2} CROSS=2 FROM=132.025n
.measure tran q_cross17 WHEN v(qk)={vdd/2} FALL=1 FROM=140.025n
.measure tran q_again17 WHEN v(qk)={vdd/2} CROSS=2 FROM=140.025n
.measure tran q_cross18 WHEN v(qk)={vdd/2} RISE=1 FROM=148.025n
.measure tran q_again18 WHEN v(qk)={vdd/2} CROSS=2 FROM=148.025n
.measure tran q_cross19 WHEN v(qk)={vdd/2} FALL=1 FROM=156.025n
.measure tran q_again19 WHEN v(qk)={vdd/2} CROSS=2 FROM=156.025n
.measure tran q_cross20 WHEN v(qk)={vdd/2} CROSS=1 FROM=164.025n

* a new value crosses once, within 1.5 ns of the edge at the flop, and not again before the next
* edge, and a held value does not cross before the next edge. The bound is over twice the slowest settled
* CLK to Q with an ideal D (0.64 ns at ss 100 C) and leaves room for the slower write through a kit
* driver, so that only a missed or stalled write counts.
.measure tran capture_errors param='(q_cross1 > 12.025n + clk_delay + 1.5n) + (q_again1 < 20.025n + clk_delay)
+ + (q_cross2 > 20.025n + clk_delay + 1.5n) + (q_again2 < 28.025n + clk_delay)
+ + (q_cross3 < 36.025n + clk_delay)
+ + (q_cross4 < 44.025n + clk_delay)
+ + (q_cross5 < 52.025n + clk_delay)
+ + (q_cross6 > 52.025n + clk_delay + 1.5n) + (q_again6 < 60.025n + clk_delay)
+ + (q_cross7 < 68.025n + clk_delay)
+ + (q_cross8 < 76.025n + clk_delay)
+ + (q_cross9 > 76.025n + clk_delay + 1.5n) + (q_again9 < 84.025n + clk_delay)
+ + (q_cross10 < 92.025n + clk_delay)
+ + (q_cross11 > 92.025n + clk_delay + 1.5n) + (q_again11 < 100.025n + clk_delay)
+ + (q_cross12 < 108.025n + clk_delay)
+ + (q_cross13 > 108.025n + clk_delay + 1.5n) + (q_again13 < 116.025n + clk_delay)
+ + (q_cross14 > 116.025n + clk_delay + 1.5n) + (q_again14 < 124.025n + clk_delay)
+ + (q_cross15 > 124.025n + clk_delay + 1.5n) + (q_again15 < 132.025n + clk_delay)
+ + (q_cross16 > 132.025n + clk_delay + 1.5n) + (q_again16 < 140.025n + clk_delay)
+ + (q_cross17 > 140.025n + clk_delay + 1.5n) + (q_again17 < 148.025n + clk_delay)
+ + (q_cross18 > 148.025n + clk_delay + 1.5n) + (q_again18 < 156.025n + clk_delay)
+ + (q_cross19 > 156.025n + clk_delay + 1.5n) + (q_again19 < 164.025n + clk_delay)
+ + (q_cross20 < 172.025n + clk_delay)'

.end

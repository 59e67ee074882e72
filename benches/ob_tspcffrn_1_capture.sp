ob_tspcffrn_1 capture bench

.param tlow = 1n

* supplies
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

* clock, rising 50% points at 1.05n + k*2n
* tlow is the low phase between 50% points, and the rising edges do not move with it
vclk CLK 0 PULSE(0 {vdd} 1n 100p 100p {1.9n - tlow} 2n)

* data: captures 1 0 1 1 0 0, with a 0-1-0 pulse on D while CLK is high after the fifth edge
vd D 0 PWL(0 {vdd} 2.5n {vdd} 2.6n 0 4.5n 0 4.6n {vdd} 8.5n {vdd} 8.6n 0
+ 9.3n 0 9.4n {vdd} 9.6n {vdd} 9.7n 0)

vreset RESET_B 0 {vdd}

xdut CLK D RESET_B VGND VNB VPB VPWR Q ob_tspcffrn_1
cload Q 0 5f

* Q as the delays see it, held at its starting level until 0.1 ns before the edge and forced to its
* final level 1.5 ns after it, so that each delay measure decides even when Q does not switch
bqrise qrise 0 V = time < 4.95n ? 0 : time > 6.55n ? {vdd} : v(Q)
bqfall qfall 0 V = time < 2.95n ? {vdd} : time > 4.55n ? 0 : v(Q)

.tran 5p 13n

* delays
.measure tran clk_to_q_rise TRIG v(CLK) VAL={vdd/2} TD=4.5n RISE=1 TARG v(qrise) VAL={vdd/2} TD=4.5n RISE=1
.measure tran clk_to_q_fall TRIG v(CLK) VAL={vdd/2} TD=2.5n RISE=1 TARG v(qfall) VAL={vdd/2} TD=2.5n FALL=1

* Q sampled 0.3 ns before each following rising edge
.measure tran q_sample1 FIND v(Q) AT=2.75n
.measure tran q_sample2 FIND v(Q) AT=4.75n
.measure tran q_sample3 FIND v(Q) AT=6.75n
.measure tran q_sample4 FIND v(Q) AT=8.75n
.measure tran q_sample5 FIND v(Q) AT=10.75n
.measure tran q_sample6 FIND v(Q) AT=12.75n
.measure tran capture_errors param='(abs(q_sample1 - vdd) > vdd/2) + (abs(q_sample2) > vdd/2)
+ + (abs(q_sample3 - vdd) > vdd/2) + (abs(q_sample4 - vdd) > vdd/2)
+ + (abs(q_sample5) > vdd/2) + (abs(q_sample6) > vdd/2)'

* qb at the sixth edge, where 0 is captured over 0 and y is still precharged
.measure tran qb_dip_min MIN v(xdut.qb) FROM=11n TO=11.6n
.measure tran qb_dip_depth param='vdd - qb_dip_min'
.measure tran q_glitch_max MAX v(Q) FROM=11n TO=11.6n

.end

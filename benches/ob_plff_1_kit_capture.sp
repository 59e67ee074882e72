ob_plff_1 capture with D from kit cells

* flop supplies
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

* driver supplies, each on its own source
vnor VNOR 0 {vdd}
vbuf VBUF 0 {vdd}

* clock, rising 50% points at 5.025n + k*10n
vclk CLK 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)

* data, D set 2.5 ns before each edge (50% to 50% at the driver's input)
*   edge 0: 0, over the initial 0
*   edges 1 to 10: 0 1 0 1 1 0 0 1 1 0
vdata data 0 PWL(0 0 22.5n 0 22.55n {vdd} 32.5n {vdd} 32.55n 0 42.5n 0 42.55n {vdd}
+ 62.5n {vdd} 62.55n 0 82.5n 0 82.55n {vdd} 102.5n {vdd} 102.55n 0)
edatab datab 0 VOL='vdd - v(data)'

* D from nor2_1 with B low
xdriver_nor datab VGND VGND VGND VNOR VNOR dnor sky130_fd_sc_hd__nor2_1
xdut_nor CLK dnor VGND VNB VPB VPWR qnor ob_plff_1
xload_nor qnor VGND VNB VPB VPWR qnor_load sky130_fd_sc_hd__inv_1

* D from buf_1
xdriver_buf data VGND VGND VBUF VBUF dbuf sky130_fd_sc_hd__buf_1
xdut_buf CLK dbuf VGND VNB VPB VPWR qbuf ob_plff_1
xload_buf qbuf VGND VNB VPB VPWR qbuf_load sky130_fd_sc_hd__inv_1

* each kicked Q swings across vdd/2 at least twice after the last judged window, so that every
* crossing measure finds a crossing and a missing one reads as a late time
vkick kick 0 PWL(0 0 115.5n 0 115.6n {-2*vdd} 115.7n {2*vdd} 115.8n 0)
ekick_nor qnork 0 qnor kick 1
ekick_buf qbufk 0 qbuf kick 1

* the latches start with M low, because the operating point can leave a latch near its metastable
* point, where the gate does not fire at the first edge
.ic v(xdut_nor.m)=0 v(xdut_buf.m)=0

.tran 5p 116n

* first crossing after each judged edge, in the new value's direction, and the crossing after it
.measure tran nor_cross1 WHEN v(qnork)={vdd/2} CROSS=1 FROM=15.025n
.measure tran nor_cross2 WHEN v(qnork)={vdd/2} RISE=1 FROM=25.025n
.measure tran nor_again2 WHEN v(qnork)={vdd/2} CROSS=2 FROM=25.025n
.measure tran nor_cross3 WHEN v(qnork)={vdd/2} FALL=1 FROM=35.025n
.measure tran nor_again3 WHEN v(qnork)={vdd/2} CROSS=2 FROM=35.025n
.measure tran nor_cross4 WHEN v(qnork)={vdd/2} RISE=1 FROM=45.025n
.measure tran nor_again4 WHEN v(qnork)={vdd/2} CROSS=2 FROM=45.025n
.measure tran nor_cross5 WHEN v(qnork)={vdd/2} CROSS=1 FROM=55.025n
.measure tran nor_cross6 WHEN v(qnork)={vdd/2} FALL=1 FROM=65.025n
.measure tran nor_again6 WHEN v(qnork)={vdd/2} CROSS=2 FROM=65.025n
.measure tran nor_cross7 WHEN v(qnork)={vdd/2} CROSS=1 FROM=75.025n
.measure tran nor_cross8 WHEN v(qnork)={vdd/2} RISE=1 FROM=85.025n
.measure tran nor_again8 WHEN v(qnork)={vdd/2} CROSS=2 FROM=85.025n
.measure tran nor_cross9 WHEN v(qnork)={vdd/2} CROSS=1 FROM=95.025n
.measure tran nor_cross10 WHEN v(qnork)={vdd/2} FALL=1 FROM=105.025n
.measure tran nor_again10 WHEN v(qnork)={vdd/2} CROSS=2 FROM=105.025n

.measure tran buf_cross1 WHEN v(qbufk)={vdd/2} CROSS=1 FROM=15.025n
.measure tran buf_cross2 WHEN v(qbufk)={vdd/2} RISE=1 FROM=25.025n
.measure tran buf_again2 WHEN v(qbufk)={vdd/2} CROSS=2 FROM=25.025n
.measure tran buf_cross3 WHEN v(qbufk)={vdd/2} FALL=1 FROM=35.025n
.measure tran buf_again3 WHEN v(qbufk)={vdd/2} CROSS=2 FROM=35.025n
.measure tran buf_cross4 WHEN v(qbufk)={vdd/2} RISE=1 FROM=45.025n
.measure tran buf_again4 WHEN v(qbufk)={vdd/2} CROSS=2 FROM=45.025n
.measure tran buf_cross5 WHEN v(qbufk)={vdd/2} CROSS=1 FROM=55.025n
.measure tran buf_cross6 WHEN v(qbufk)={vdd/2} FALL=1 FROM=65.025n
.measure tran buf_again6 WHEN v(qbufk)={vdd/2} CROSS=2 FROM=65.025n
.measure tran buf_cross7 WHEN v(qbufk)={vdd/2} CROSS=1 FROM=75.025n
.measure tran buf_cross8 WHEN v(qbufk)={vdd/2} RISE=1 FROM=85.025n
.measure tran buf_again8 WHEN v(qbufk)={vdd/2} CROSS=2 FROM=85.025n
.measure tran buf_cross9 WHEN v(qbufk)={vdd/2} CROSS=1 FROM=95.025n
.measure tran buf_cross10 WHEN v(qbufk)={vdd/2} FALL=1 FROM=105.025n
.measure tran buf_again10 WHEN v(qbufk)={vdd/2} CROSS=2 FROM=105.025n

* a new value crosses once, within 1.5 ns of the edge, and not again before the next edge, and a
* held value does not cross before the next edge. The bound is over twice the slowest settled CLK to Q
* with an ideal D (0.64 ns at ss 100 C) and leaves room for the slower write through a kit driver,
* so that only a missed or stalled write counts.
.measure tran nor_errors param='(nor_cross1 < 25.025n)
+ + (nor_cross2 > 25.025n + 1.5n) + (nor_again2 < 35.025n)
+ + (nor_cross3 > 35.025n + 1.5n) + (nor_again3 < 45.025n)
+ + (nor_cross4 > 45.025n + 1.5n) + (nor_again4 < 55.025n)
+ + (nor_cross5 < 65.025n)
+ + (nor_cross6 > 65.025n + 1.5n) + (nor_again6 < 75.025n)
+ + (nor_cross7 < 85.025n)
+ + (nor_cross8 > 85.025n + 1.5n) + (nor_again8 < 95.025n)
+ + (nor_cross9 < 105.025n)
+ + (nor_cross10 > 105.025n + 1.5n) + (nor_again10 < 115.025n)'
.measure tran buf_errors param='(buf_cross1 < 25.025n)
+ + (buf_cross2 > 25.025n + 1.5n) + (buf_again2 < 35.025n)
+ + (buf_cross3 > 35.025n + 1.5n) + (buf_again3 < 45.025n)
+ + (buf_cross4 > 45.025n + 1.5n) + (buf_again4 < 55.025n)
+ + (buf_cross5 < 65.025n)
+ + (buf_cross6 > 65.025n + 1.5n) + (buf_again6 < 75.025n)
+ + (buf_cross7 < 85.025n)
+ + (buf_cross8 > 85.025n + 1.5n) + (buf_again8 < 95.025n)
+ + (buf_cross9 < 105.025n)
+ + (buf_cross10 > 105.025n + 1.5n) + (buf_again10 < 115.025n)'
.measure tran capture_errors param='nor_errors + buf_errors'

.end

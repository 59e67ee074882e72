ob_tspcffrn_1 reset bench

* supplies
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

* clock, rising 50% points at 1.05n + k*6n, falling at 4.05n + k*6n
vclk CLK 0 PULSE(0 {vdd} 1n 100p 100p 2.9n 6n)

* case k spans three rising edges from 7.05n + (k-1)*18n: the first stores Q, RESET_B is low across
* the second, and the third captures D. RESET_B falls 1.5 ns (CLK high) or 4.5 ns (CLK low) after the
* first edge and rises 1.5 ns or 4.5 ns after the second, so both moves are 1.5 ns from any CLK edge.
* D takes the stored value 5.5 ns before the first edge and the case's value 0.5 ns after it.
vreset RESET_B 0 PWL(0 {vdd} 11.5n {vdd} 11.6n 0 17.5n 0 17.6n {vdd} 29.5n {vdd} 29.6n 0 35.5n 0
+ 35.6n {vdd} 47.5n {vdd} 47.6n 0 53.5n 0 53.6n {vdd} 65.5n {vdd} 65.6n 0 71.5n 0 71.6n {vdd}
+ 83.5n {vdd} 83.6n 0 86.5n 0 86.6n {vdd} 101.5n {vdd} 101.6n 0 104.5n 0 104.6n {vdd} 119.5n {vdd}
+ 119.6n 0 122.5n 0 122.6n {vdd} 137.5n {vdd} 137.6n 0 140.5n 0 140.6n {vdd} 152.5n {vdd} 152.6n 0
+ 161.5n 0 161.6n {vdd} 170.5n {vdd} 170.6n 0 179.5n 0 179.6n {vdd} 188.5n {vdd} 188.6n 0 197.5n 0
+ 197.6n {vdd} 206.5n {vdd} 206.6n 0 215.5n 0 215.6n {vdd} 224.5n {vdd} 224.6n 0 230.5n 0
+ 230.6n {vdd} 242.5n {vdd} 242.6n 0 248.5n 0 248.6n {vdd} 260.5n {vdd} 260.6n 0 266.5n 0
+ 266.6n {vdd} 278.5n {vdd} 278.6n 0 284.5n 0 284.6n {vdd})
vd D 0 PWL(0 0 25.5n 0 25.6n {vdd} 43.5n {vdd} 43.6n 0 55.5n 0 55.6n {vdd} 73.5n {vdd} 73.6n 0
+ 97.5n 0 97.6n {vdd} 115.5n {vdd} 115.6n 0 127.5n 0 127.6n {vdd} 145.5n {vdd} 145.6n 0 169.5n 0
+ 169.6n {vdd} 187.5n {vdd} 187.6n 0 199.5n 0 199.6n {vdd} 217.5n {vdd} 217.6n 0 241.5n 0
+ 241.6n {vdd} 259.5n {vdd} 259.6n 0 271.5n 0 271.6n {vdd})

xdut CLK D RESET_B VGND VNB VPB VPWR Q ob_tspcffrn_1
cload Q 0 5f

* Q as the delays see it, held at its starting level until 0.1 ns before the move and forced to its
* final level 1.5 ns after it, so that each delay measure decides even when Q does not switch
bqlow qlow 0 V = time < 65.45n ? {vdd} : time > 67.05n ? 0 : v(Q)
bqhigh qhigh 0 V = time < 206.45n ? {vdd} : time > 208.05n ? 0 : v(Q)
bqafter qafter 0 V = time < 252.95n ? 0 : time > 254.55n ? {vdd} : v(Q)

.tran 5p 295.05n

* Q is sampled 0.3 ns before RESET_B falls and 0.5 ns after, 0.3 ns before and 0.5 ns after the edge
* under reset, 0.3 ns before and 0.5 ns after RESET_B rises, 0.3 ns before the capturing edge, and
* 5.7 ns after it. The peak runs from 1 ns after RESET_B falls to the capturing edge.

* case 1: asserted while CLK low, released while CLK low, Q 0, D 0
.measure tran c1_stored FIND v(Q) AT=11.25n
.measure tran c1_asserted FIND v(Q) AT=12.05n
.measure tran c1_before_edge FIND v(Q) AT=12.75n
.measure tran c1_after_edge FIND v(Q) AT=13.55n
.measure tran c1_before_release FIND v(Q) AT=17.25n
.measure tran c1_after_release FIND v(Q) AT=18.05n
.measure tran c1_before_capture FIND v(Q) AT=18.75n
.measure tran c1_captured FIND v(Q) AT=24.75n
.measure tran c1_peak MAX v(Q) FROM=12.55n TO=19.05n
.measure tran c1_errors param='(c1_stored > vdd/2) + (c1_asserted > vdd/2) + (c1_before_edge > vdd/2)
+ + (c1_after_edge > vdd/2) + (c1_before_release > vdd/2) + (c1_after_release > vdd/2)
+ + (c1_before_capture > vdd/2) + (c1_captured > vdd/2) + (c1_peak > vdd/2)'

* case 2: asserted while CLK low, released while CLK low, Q 0, D 1
.measure tran c2_stored FIND v(Q) AT=29.25n
.measure tran c2_asserted FIND v(Q) AT=30.05n
.measure tran c2_before_edge FIND v(Q) AT=30.75n
.measure tran c2_after_edge FIND v(Q) AT=31.55n
.measure tran c2_before_release FIND v(Q) AT=35.25n
.measure tran c2_after_release FIND v(Q) AT=36.05n
.measure tran c2_before_capture FIND v(Q) AT=36.75n
.measure tran c2_captured FIND v(Q) AT=42.75n
.measure tran c2_peak MAX v(Q) FROM=30.55n TO=37.05n
.measure tran c2_errors param='(c2_stored > vdd/2) + (c2_asserted > vdd/2) + (c2_before_edge > vdd/2)
+ + (c2_after_edge > vdd/2) + (c2_before_release > vdd/2) + (c2_after_release > vdd/2)
+ + (c2_before_capture > vdd/2) + (c2_captured < vdd/2) + (c2_peak > vdd/2)'

* case 3: asserted while CLK low, released while CLK low, Q 1, D 0
.measure tran c3_stored FIND v(Q) AT=47.25n
.measure tran c3_asserted FIND v(Q) AT=48.05n
.measure tran c3_before_edge FIND v(Q) AT=48.75n
.measure tran c3_after_edge FIND v(Q) AT=49.55n
.measure tran c3_before_release FIND v(Q) AT=53.25n
.measure tran c3_after_release FIND v(Q) AT=54.05n
.measure tran c3_before_capture FIND v(Q) AT=54.75n
.measure tran c3_captured FIND v(Q) AT=60.75n
.measure tran c3_peak MAX v(Q) FROM=48.55n TO=55.05n
.measure tran c3_errors param='(c3_stored < vdd/2) + (c3_asserted > vdd/2) + (c3_before_edge > vdd/2)
+ + (c3_after_edge > vdd/2) + (c3_before_release > vdd/2) + (c3_after_release > vdd/2)
+ + (c3_before_capture > vdd/2) + (c3_captured > vdd/2) + (c3_peak > vdd/2)'

* case 4: asserted while CLK low, released while CLK low, Q 1, D 1
.measure tran c4_stored FIND v(Q) AT=65.25n
.measure tran c4_asserted FIND v(Q) AT=66.05n
.measure tran c4_before_edge FIND v(Q) AT=66.75n
.measure tran c4_after_edge FIND v(Q) AT=67.55n
.measure tran c4_before_release FIND v(Q) AT=71.25n
.measure tran c4_after_release FIND v(Q) AT=72.05n
.measure tran c4_before_capture FIND v(Q) AT=72.75n
.measure tran c4_captured FIND v(Q) AT=78.75n
.measure tran c4_peak MAX v(Q) FROM=66.55n TO=73.05n
.measure tran c4_errors param='(c4_stored < vdd/2) + (c4_asserted > vdd/2) + (c4_before_edge > vdd/2)
+ + (c4_after_edge > vdd/2) + (c4_before_release > vdd/2) + (c4_after_release > vdd/2)
+ + (c4_before_capture > vdd/2) + (c4_captured < vdd/2) + (c4_peak > vdd/2)'

* case 5: asserted while CLK low, released while CLK high, Q 0, D 0
.measure tran c5_stored FIND v(Q) AT=83.25n
.measure tran c5_asserted FIND v(Q) AT=84.05n
.measure tran c5_before_edge FIND v(Q) AT=84.75n
.measure tran c5_after_edge FIND v(Q) AT=85.55n
.measure tran c5_before_release FIND v(Q) AT=86.25n
.measure tran c5_after_release FIND v(Q) AT=87.05n
.measure tran c5_before_capture FIND v(Q) AT=90.75n
.measure tran c5_captured FIND v(Q) AT=96.75n
.measure tran c5_peak MAX v(Q) FROM=84.55n TO=91.05n
.measure tran c5_errors param='(c5_stored > vdd/2) + (c5_asserted > vdd/2) + (c5_before_edge > vdd/2)
+ + (c5_after_edge > vdd/2) + (c5_before_release > vdd/2) + (c5_after_release > vdd/2)
+ + (c5_before_capture > vdd/2) + (c5_captured > vdd/2) + (c5_peak > vdd/2)'

* case 6: asserted while CLK low, released while CLK high, Q 0, D 1
.measure tran c6_stored FIND v(Q) AT=101.25n
.measure tran c6_asserted FIND v(Q) AT=102.05n
.measure tran c6_before_edge FIND v(Q) AT=102.75n
.measure tran c6_after_edge FIND v(Q) AT=103.55n
.measure tran c6_before_release FIND v(Q) AT=104.25n
.measure tran c6_after_release FIND v(Q) AT=105.05n
.measure tran c6_before_capture FIND v(Q) AT=108.75n
.measure tran c6_captured FIND v(Q) AT=114.75n
.measure tran c6_peak MAX v(Q) FROM=102.55n TO=109.05n
.measure tran c6_errors param='(c6_stored > vdd/2) + (c6_asserted > vdd/2) + (c6_before_edge > vdd/2)
+ + (c6_after_edge > vdd/2) + (c6_before_release > vdd/2) + (c6_after_release > vdd/2)
+ + (c6_before_capture > vdd/2) + (c6_captured < vdd/2) + (c6_peak > vdd/2)'

* case 7: asserted while CLK low, released while CLK high, Q 1, D 0
.measure tran c7_stored FIND v(Q) AT=119.25n
.measure tran c7_asserted FIND v(Q) AT=120.05n
.measure tran c7_before_edge FIND v(Q) AT=120.75n
.measure tran c7_after_edge FIND v(Q) AT=121.55n
.measure tran c7_before_release FIND v(Q) AT=122.25n
.measure tran c7_after_release FIND v(Q) AT=123.05n
.measure tran c7_before_capture FIND v(Q) AT=126.75n
.measure tran c7_captured FIND v(Q) AT=132.75n
.measure tran c7_peak MAX v(Q) FROM=120.55n TO=127.05n
.measure tran c7_errors param='(c7_stored < vdd/2) + (c7_asserted > vdd/2) + (c7_before_edge > vdd/2)
+ + (c7_after_edge > vdd/2) + (c7_before_release > vdd/2) + (c7_after_release > vdd/2)
+ + (c7_before_capture > vdd/2) + (c7_captured > vdd/2) + (c7_peak > vdd/2)'

* case 8: asserted while CLK low, released while CLK high, Q 1, D 1
.measure tran c8_stored FIND v(Q) AT=137.25n
.measure tran c8_asserted FIND v(Q) AT=138.05n
.measure tran c8_before_edge FIND v(Q) AT=138.75n
.measure tran c8_after_edge FIND v(Q) AT=139.55n
.measure tran c8_before_release FIND v(Q) AT=140.25n
.measure tran c8_after_release FIND v(Q) AT=141.05n
.measure tran c8_before_capture FIND v(Q) AT=144.75n
.measure tran c8_captured FIND v(Q) AT=150.75n
.measure tran c8_peak MAX v(Q) FROM=138.55n TO=145.05n
.measure tran c8_errors param='(c8_stored < vdd/2) + (c8_asserted > vdd/2) + (c8_before_edge > vdd/2)
+ + (c8_after_edge > vdd/2) + (c8_before_release > vdd/2) + (c8_after_release > vdd/2)
+ + (c8_before_capture > vdd/2) + (c8_captured < vdd/2) + (c8_peak > vdd/2)'

* case 9: asserted while CLK high, released while CLK low, Q 0, D 0
.measure tran c9_stored FIND v(Q) AT=152.25n
.measure tran c9_asserted FIND v(Q) AT=153.05n
.measure tran c9_before_edge FIND v(Q) AT=156.75n
.measure tran c9_after_edge FIND v(Q) AT=157.55n
.measure tran c9_before_release FIND v(Q) AT=161.25n
.measure tran c9_after_release FIND v(Q) AT=162.05n
.measure tran c9_before_capture FIND v(Q) AT=162.75n
.measure tran c9_captured FIND v(Q) AT=168.75n
.measure tran c9_peak MAX v(Q) FROM=153.55n TO=163.05n
.measure tran c9_errors param='(c9_stored > vdd/2) + (c9_asserted > vdd/2) + (c9_before_edge > vdd/2)
+ + (c9_after_edge > vdd/2) + (c9_before_release > vdd/2) + (c9_after_release > vdd/2)
+ + (c9_before_capture > vdd/2) + (c9_captured > vdd/2) + (c9_peak > vdd/2)'

* case 10: asserted while CLK high, released while CLK low, Q 0, D 1
.measure tran c10_stored FIND v(Q) AT=170.25n
.measure tran c10_asserted FIND v(Q) AT=171.05n
.measure tran c10_before_edge FIND v(Q) AT=174.75n
.measure tran c10_after_edge FIND v(Q) AT=175.55n
.measure tran c10_before_release FIND v(Q) AT=179.25n
.measure tran c10_after_release FIND v(Q) AT=180.05n
.measure tran c10_before_capture FIND v(Q) AT=180.75n
.measure tran c10_captured FIND v(Q) AT=186.75n
.measure tran c10_peak MAX v(Q) FROM=171.55n TO=181.05n
.measure tran c10_errors param='(c10_stored > vdd/2) + (c10_asserted > vdd/2)
+ + (c10_before_edge > vdd/2) + (c10_after_edge > vdd/2) + (c10_before_release > vdd/2)
+ + (c10_after_release > vdd/2) + (c10_before_capture > vdd/2) + (c10_captured < vdd/2)
+ + (c10_peak > vdd/2)'

* case 11: asserted while CLK high, released while CLK low, Q 1, D 0
.measure tran c11_stored FIND v(Q) AT=188.25n
.measure tran c11_asserted FIND v(Q) AT=189.05n
.measure tran c11_before_edge FIND v(Q) AT=192.75n
.measure tran c11_after_edge FIND v(Q) AT=193.55n
.measure tran c11_before_release FIND v(Q) AT=197.25n
.measure tran c11_after_release FIND v(Q) AT=198.05n
.measure tran c11_before_capture FIND v(Q) AT=198.75n
.measure tran c11_captured FIND v(Q) AT=204.75n
.measure tran c11_peak MAX v(Q) FROM=189.55n TO=199.05n
.measure tran c11_errors param='(c11_stored < vdd/2) + (c11_asserted > vdd/2)
+ + (c11_before_edge > vdd/2) + (c11_after_edge > vdd/2) + (c11_before_release > vdd/2)
+ + (c11_after_release > vdd/2) + (c11_before_capture > vdd/2) + (c11_captured > vdd/2)
+ + (c11_peak > vdd/2)'

* case 12: asserted while CLK high, released while CLK low, Q 1, D 1
.measure tran c12_stored FIND v(Q) AT=206.25n
.measure tran c12_asserted FIND v(Q) AT=207.05n
.measure tran c12_before_edge FIND v(Q) AT=210.75n
.measure tran c12_after_edge FIND v(Q) AT=211.55n
.measure tran c12_before_release FIND v(Q) AT=215.25n
.measure tran c12_after_release FIND v(Q) AT=216.05n
.measure tran c12_before_capture FIND v(Q) AT=216.75n
.measure tran c12_captured FIND v(Q) AT=222.75n
.measure tran c12_peak MAX v(Q) FROM=207.55n TO=217.05n
.measure tran c12_errors param='(c12_stored < vdd/2) + (c12_asserted > vdd/2)
+ + (c12_before_edge > vdd/2) + (c12_after_edge > vdd/2) + (c12_before_release > vdd/2)
+ + (c12_after_release > vdd/2) + (c12_before_capture > vdd/2) + (c12_captured < vdd/2)
+ + (c12_peak > vdd/2)'

* case 13: asserted while CLK high, released while CLK high, Q 0, D 0
.measure tran c13_stored FIND v(Q) AT=224.25n
.measure tran c13_asserted FIND v(Q) AT=225.05n
.measure tran c13_before_edge FIND v(Q) AT=228.75n
.measure tran c13_after_edge FIND v(Q) AT=229.55n
.measure tran c13_before_release FIND v(Q) AT=230.25n
.measure tran c13_after_release FIND v(Q) AT=231.05n
.measure tran c13_before_capture FIND v(Q) AT=234.75n
.measure tran c13_captured FIND v(Q) AT=240.75n
.measure tran c13_peak MAX v(Q) FROM=225.55n TO=235.05n
.measure tran c13_errors param='(c13_stored > vdd/2) + (c13_asserted > vdd/2)
+ + (c13_before_edge > vdd/2) + (c13_after_edge > vdd/2) + (c13_before_release > vdd/2)
+ + (c13_after_release > vdd/2) + (c13_before_capture > vdd/2) + (c13_captured > vdd/2)
+ + (c13_peak > vdd/2)'

* case 14: asserted while CLK high, released while CLK high, Q 0, D 1
.measure tran c14_stored FIND v(Q) AT=242.25n
.measure tran c14_asserted FIND v(Q) AT=243.05n
.measure tran c14_before_edge FIND v(Q) AT=246.75n
.measure tran c14_after_edge FIND v(Q) AT=247.55n
.measure tran c14_before_release FIND v(Q) AT=248.25n
.measure tran c14_after_release FIND v(Q) AT=249.05n
.measure tran c14_before_capture FIND v(Q) AT=252.75n
.measure tran c14_captured FIND v(Q) AT=258.75n
.measure tran c14_peak MAX v(Q) FROM=243.55n TO=253.05n
.measure tran c14_errors param='(c14_stored > vdd/2) + (c14_asserted > vdd/2)
+ + (c14_before_edge > vdd/2) + (c14_after_edge > vdd/2) + (c14_before_release > vdd/2)
+ + (c14_after_release > vdd/2) + (c14_before_capture > vdd/2) + (c14_captured < vdd/2)
+ + (c14_peak > vdd/2)'

* case 15: asserted while CLK high, released while CLK high, Q 1, D 0
.measure tran c15_stored FIND v(Q) AT=260.25n
.measure tran c15_asserted FIND v(Q) AT=261.05n
.measure tran c15_before_edge FIND v(Q) AT=264.75n
.measure tran c15_after_edge FIND v(Q) AT=265.55n
.measure tran c15_before_release FIND v(Q) AT=266.25n
.measure tran c15_after_release FIND v(Q) AT=267.05n
.measure tran c15_before_capture FIND v(Q) AT=270.75n
.measure tran c15_captured FIND v(Q) AT=276.75n
.measure tran c15_peak MAX v(Q) FROM=261.55n TO=271.05n
.measure tran c15_errors param='(c15_stored < vdd/2) + (c15_asserted > vdd/2)
+ + (c15_before_edge > vdd/2) + (c15_after_edge > vdd/2) + (c15_before_release > vdd/2)
+ + (c15_after_release > vdd/2) + (c15_before_capture > vdd/2) + (c15_captured > vdd/2)
+ + (c15_peak > vdd/2)'

* case 16: asserted while CLK high, released while CLK high, Q 1, D 1
.measure tran c16_stored FIND v(Q) AT=278.25n
.measure tran c16_asserted FIND v(Q) AT=279.05n
.measure tran c16_before_edge FIND v(Q) AT=282.75n
.measure tran c16_after_edge FIND v(Q) AT=283.55n
.measure tran c16_before_release FIND v(Q) AT=284.25n
.measure tran c16_after_release FIND v(Q) AT=285.05n
.measure tran c16_before_capture FIND v(Q) AT=288.75n
.measure tran c16_captured FIND v(Q) AT=294.75n
.measure tran c16_peak MAX v(Q) FROM=279.55n TO=289.05n
.measure tran c16_errors param='(c16_stored < vdd/2) + (c16_asserted > vdd/2)
+ + (c16_before_edge > vdd/2) + (c16_after_edge > vdd/2) + (c16_before_release > vdd/2)
+ + (c16_after_release > vdd/2) + (c16_before_capture > vdd/2) + (c16_captured < vdd/2)
+ + (c16_peak > vdd/2)'

.measure tran reset_errors param='c1_errors + c2_errors + c3_errors + c4_errors + c5_errors + c6_errors
+ + c7_errors + c8_errors + c9_errors + c10_errors + c11_errors + c12_errors + c13_errors + c14_errors
+ + c15_errors + c16_errors'
.measure tran reset_q_peak param='max(c1_peak, max(c2_peak, max(c3_peak, max(c4_peak, max(c5_peak,
+ max(c6_peak, max(c7_peak, max(c8_peak, max(c9_peak, max(c10_peak, max(c11_peak, max(c12_peak,
+ max(c13_peak, max(c14_peak, max(c15_peak, c16_peak)))))))))))))))'

* delays, in cases 4 and 12 and at the capture after case 14's release
.measure tran reset_to_q_clk_low TRIG v(RESET_B) VAL={vdd/2} TD=65.35n FALL=1 TARG v(qlow) VAL={vdd/2} TD=65.35n FALL=1
.measure tran reset_to_q_clk_high TRIG v(RESET_B) VAL={vdd/2} TD=206.35n FALL=1 TARG v(qhigh) VAL={vdd/2} TD=206.35n FALL=1
.measure tran first_clk_to_q TRIG v(CLK) VAL={vdd/2} TD=252.85n RISE=1 TARG v(qafter) VAL={vdd/2} TD=252.85n RISE=1

.end

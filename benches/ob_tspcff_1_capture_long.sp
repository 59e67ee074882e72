ob_tspcff_1 capture after long runs, at the stated setup times and over a 1 us clock-low phase

* supplies
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

* clock: rising 50% points at 1.05n + k*2n up to 53.05n, then low from 54.05n for 1 us, then one more
* pulse rising at 1054.05n
vcp cp 0 PULSE(0 {vdd} 1n 100p 100p 0.9n 2n)
vcl cl 0 PWL(0 0 1054n 0 1054.1n {vdd} 1055n {vdd} 1055.1n 0)
bclk CLK 0 V = time < 54.5n ? v(cp) : v(cl)

* data: 0 for ten edges, 1 for ten edges, 0, 1 at the rising setup time (0.40 ns), 1, 0 at the
* falling setup time (0.26 ns), 0, 1, then 0 during the long low phase
vd D 0 PWL(0 0 20.5n 0 20.6n {vdd} 40.5n {vdd} 40.6n 0
+ 44.6n 0 44.7n {vdd} 48.74n {vdd} 48.84n 0
+ 52.5n 0 52.6n {vdd} 54.5n {vdd} 54.6n 0)

xdut CLK D VGND VNB VPB VPWR Q ob_tspcff_1
cload Q 0 5f

.tran 5p 1056n

* Q 0.3 ns before the edge after each case, and 1.5 ns after the last edge
.measure tran q_long0 FIND v(Q) AT=20.75n
.measure tran q_1over0 FIND v(Q) AT=22.75n
.measure tran q_long1 FIND v(Q) AT=40.75n
.measure tran q_0over1 FIND v(Q) AT=42.75n
.measure tran q_setup_rise FIND v(Q) AT=46.75n
.measure tran q_setup_fall FIND v(Q) AT=50.75n
.measure tran q_low_held FIND v(Q) AT=1053.75n
.measure tran q_after_low FIND v(Q) AT=1055.55n
.measure tran q_low_min MIN v(Q) FROM=55n TO=1054n
.measure tran capture_long_errors param='(q_long0 > vdd/2) + (q_1over0 < vdd/2) + (q_long1 < vdd/2)
+ + (q_0over1 > vdd/2) + (q_setup_rise < vdd/2) + (q_setup_fall > vdd/2)
+ + (q_low_held < vdd/2) + (q_low_min < vdd/2) + (q_after_low > vdd/2)'

.end

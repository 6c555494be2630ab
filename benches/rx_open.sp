Cobafer receiver with the loop open, conversion gain at fLO + 20 MHz
.include cells/rx_top.spice

* -45 dBm at fLO + 20 MHz and -35 dBm at fLO + 50 MHz
.param fb_level = 0 lo_smooth = 1
.param a_p1 = 0 a_m1 = 0 a_p2 = 0 a_m2 = 0 a_p3 = 0 a_m3 = 0 a_p4 = 0 a_m4 = 0 a_p20 = 5.03m a_p50 = 15.9m
.include $ROOT/benches/rx_bench.spice

xrx rf_p rf_n lo_0 lo_90 lo_180 lo_270 fb_en if_ip if_in if_qp if_qn vdd 0 rx_top

.save v(rf_p) v(rf_n) v(if_ip) v(if_in) v(if_qp) v(if_qn)
* 130 ns, read from 80 ns. Against the first cut's 300 ns read from 200 ns, at typical:
*   setting            gain_db   gain50_db   CPU
*   300 ns, 200-300    19.434    15.910      3.9 min
*   130 ns, 80-130     19.430    15.907      1.0 min
* The 300 ns run read over 80 to 130 ns gave the same 19.430 and 15.907.
* Step, tolerances and LO as in rx_closed.sp. Against 5 ps, the default tolerances and the
* pulse LO, at typical:
*   setting   gain_db   gain50_db   CPU
*   before    20.908    16.596      3.4 min
*   after     20.901    16.584      1.5 min
.tran 2p 130n 0 10p

.control
run
set wr_singlescale
set wr_vecnames
set numdgt = 15
let vp = v(rf_p)
let vn = v(rf_n)
let ip = v(if_ip)
let in = v(if_in)
let qp = v(if_qp)
let qn = v(if_qn)
wrdata rx_open.txt vp vn ip in qp qn
.endc
.end

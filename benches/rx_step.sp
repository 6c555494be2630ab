Cobafer loop stability, differential and common-mode current steps at the HPF outputs
* Both steps in one run. By symmetry the differential I output carries the differential step,
* the output common mode carries the common-mode step, and the Q output the turn of the loop.

* 20 uA into y_ip and out of y_in at 150 ns
istep_dp 0 y_ip pwl(0 0 150n 0 151n 20u)
istep_dn y_in 0 pwl(0 0 150n 0 151n 20u)
* 20 uA into each HPF output at 150 ns
istep_ip 0 y_ip pwl(0 0 150n 0 151n 20u)
istep_in 0 y_in pwl(0 0 150n 0 151n 20u)
istep_qp 0 y_qp pwl(0 0 150n 0 151n 20u)
istep_qn 0 y_qn pwl(0 0 150n 0 151n 20u)

* loop closed, no RF tones
.param fb_level = {vdd}
* The pulse LO stays here. With the smooth one the fast-part overshoot read 1.055% against
* 0.382 at typical, though the two differential responses differed by 0.03% of the step at most,
* because the plateau of that reading is only 3% of the step.
.param lo_smooth = 0
.param a_p1 = 0 a_m1 = 0 a_p2 = 0 a_m2 = 0 a_p3 = 0 a_m3 = 0 a_p4 = 0 a_m4 = 0 a_p20 = 0 a_p50 = 0
.include $ROOT/benches/rx_bench.spice

* top level, so that the steps reach the HPF outputs
vground vss 0 0
.include $ROOT/cells/rx_netlist.spice

.save v(if_ip) v(if_in) v(if_qp) v(if_qn)
* Steps at 150 ns, 600 ns of record after them. Against the first cut's steps at 300 ns in
* runs of 900 ns, at typical:
*   setting                           overshoot_pct  overshoot_cm_pct  qi_angle_deg  CPU
*   differential step alone, 300 ns   0.324                            20.834        12.2 min
*   both steps, 300 ns, 900 ns        0.319          0.164             20.894         9.0 min
*   both steps, 150 ns, 750 ns        0.319          0.164             20.894         6.2 min
*   common-mode step alone, 150 ns                   0.163
* The Q response creeps with a time constant of 120 ns at typical and 150 ns at slow_cold, so
* 500 ns after the step moved the angle by 0.25 degrees at typical, and 550 ns left no final
* value at slow_cold.
* Step and tolerances as in rx_closed.sp. Against 5 ps and the default tolerances, at typical:
*   setting   overshoot_pct  overshoot_cm_pct  qi_angle_deg
*   before    0.382          0.258             0.185
*   after     0.381          0.260             0.234
.tran 2p 750n 0 10p

.control
run
set wr_singlescale
set wr_vecnames
set numdgt = 15
let ip = v(if_ip)
let in = v(if_in)
let qp = v(if_qp)
let qn = v(if_qn)
wrdata rx_step.txt ip in qp qn
.endc
.end

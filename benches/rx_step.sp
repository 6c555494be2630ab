Cobafer loop stability, differential current step at the I outputs of the HPF

* no RF tones, loop closed
.param fb_level = {vdd}
.param a_p1 = 0 a_p2 = 0 a_m2 = 0 a_p20 = 0 a_p50 = 0
.include $ROOT/benches/rx_bench.spice

* the receiver at the top level, so that the step reaches the HPF outputs
vground vss 0 0
.include $ROOT/cells/rx_netlist.spice

* 20 uA into y_ip and out of y_in at 300 ns
istep_p 0 y_ip pwl(0 0 300n 0 301n 20u)
istep_n y_in 0 pwl(0 0 300n 0 301n 20u)

.save v(if_ip) v(if_in) v(if_qp) v(if_qn)
.tran 2p 900n 0 5p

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

* Cobafer step benches: the receiver at the top level, loop closed, no RF tones
* The deck adds its step sources and sets step_file, the waveform file for its post.

.param fb_level = {vdd}
.param a_p1 = 0 a_p2 = 0 a_m2 = 0 a_p20 = 0 a_p50 = 0
.include $ROOT/benches/rx_bench.spice

* top level, so that the steps reach the HPF outputs
vground vss 0 0
.include $ROOT/cells/rx_netlist.spice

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
wrdata $step_file ip in qp qn
.endc

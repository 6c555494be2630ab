Cobafer receiver with the loop closed, rejection, S11, supply current and start-up
.include cells/rx_top.spice

* -55 dBm at +1, +2 and -2 MHz, -45 dBm at +20 MHz, -35 dBm at +50 MHz
.param fb_level = {vdd}
.param a_p1 = 1.59m a_p2 = 1.59m a_m2 = 1.59m a_p20 = 5.03m a_p50 = 15.9m
.include $ROOT/benches/rx_bench.spice

xrx rf_p rf_n lo_0 lo_90 lo_180 lo_270 fb_en if_ip if_in if_qp if_qn vdd 0 rx_top

.save v(rf_p) v(rf_n) i(vport) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd) v(vdd)
+ v(xrx.vbias_gm) v(xrx.vcm_if) v(xrx.vgate) v(xrx.x_ip) v(xrx.x_in) v(xrx.x_qp) v(xrx.x_qn)
+ v(xrx.tia_ip) v(xrx.tia_in) v(xrx.tia_qp) v(xrx.tia_qn)
+ v(xrx.xhpf_i.middle) v(xrx.xhpf_q.middle)
+ v(xrx.xcore.xlna_p.gate) v(xrx.xcore.xlna_n.gate) v(xrx.xcore.xfb_ip.gate) v(xrx.xcore.xfb_in.gate)
+ v(xrx.xcore.xfb_qp.gate) v(xrx.xcore.xfb_qn.gate)
.tran 2p 1.3u 0 5p

* operating points over the read window
.meas tran if_cm_mv avg par('(v(if_ip)+v(if_in)+v(if_qp)+v(if_qn))*250') from=0.3u to=1.3u
.meas tran vcm_if_mv avg par('v(xrx.vcm_if)*1000') from=0.3u to=1.3u
.meas tran x_ip_mv avg par('(v(xrx.x_ip)-v(xrx.vbias_gm))*1000') from=0.3u to=1.3u
.meas tran x_in_mv avg par('(v(xrx.x_in)-v(xrx.vbias_gm))*1000') from=0.3u to=1.3u
.meas tran x_qp_mv avg par('(v(xrx.x_qp)-v(xrx.vbias_gm))*1000') from=0.3u to=1.3u
.meas tran x_qn_mv avg par('(v(xrx.x_qn)-v(xrx.vbias_gm))*1000') from=0.3u to=1.3u
.meas tran tia_in_mv avg par('(v(xrx.tia_ip)+v(xrx.tia_in)+v(xrx.tia_qp)+v(xrx.tia_qn))*250') from=0.3u to=1.3u

.control
run
set wr_singlescale
set wr_vecnames
set numdgt = 15
let vp = v(rf_p)
let vn = v(rf_n)
let iport = i(vport)
let ip = v(if_ip)
let in = v(if_in)
let qp = v(if_qp)
let qn = v(if_qn)
let idd = i(vdd)
wrdata rx_closed.txt vp vn iport ip in qp qn idd
let vbias_gm = v(xrx.vbias_gm)
let vcm_if = v(xrx.vcm_if)
let vgate = v(xrx.vgate)
let x_cm_i = v(xrx.xhpf_i.middle)
let x_cm_q = v(xrx.xhpf_q.middle)
let tia_cm = (v(xrx.tia_ip)+v(xrx.tia_in)+v(xrx.tia_qp)+v(xrx.tia_qn))/4
let if_cm = (ip+in+qp+qn)/4
let lna_gate_p = v(xrx.xcore.xlna_p.gate)
let lna_gate_n = v(xrx.xcore.xlna_n.gate)
* the feedback gates carry the wanted signal, so their common mode stands for them
let fb_gate_i = (v(xrx.xcore.xfb_ip.gate)+v(xrx.xcore.xfb_in.gate))/2
let fb_gate_q = (v(xrx.xcore.xfb_qp.gate)+v(xrx.xcore.xfb_qn.gate))/2
let vdd = v(vdd)
wrdata rx_closed_bias.txt vdd vbias_gm vcm_if vgate x_cm_i x_cm_q tia_cm if_cm lna_gate_p lna_gate_n fb_gate_i fb_gate_q
.endc
.end

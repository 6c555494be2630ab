Cobafer receiver with the loop closed, rejection, S11, supply current and start-up
.include cells/rx_top.spice

* -55 dBm at +-1, +-2, +-3 and +-4 MHz, -45 dBm at +20 MHz, -35 dBm at +50 MHz
.param fb_level = {vdd} lo_smooth = 1
.param a_p1 = 1.59m a_m1 = 1.59m a_p2 = 1.59m a_m2 = 1.59m a_p3 = 1.59m a_m3 = 1.59m
+ a_p4 = 1.59m a_m4 = 1.59m a_p20 = 5.03m a_p50 = 15.9m
.include $ROOT/benches/rx_bench.spice

xrx rf_p rf_n lo_0 lo_90 lo_180 lo_270 fb_en if_ip if_in if_qp if_qn vdd 0 rx_top

.save v(rf_p) v(rf_n) i(vport) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd) v(vdd)
+ v(xrx.vbias_gm) v(xrx.vcm_if) v(xrx.vgate) v(xrx.x_ip) v(xrx.x_in) v(xrx.x_qp) v(xrx.x_qn)
+ v(xrx.tia_ip) v(xrx.tia_in) v(xrx.tia_qp) v(xrx.tia_qn)
+ v(xrx.xhpf_i.middle) v(xrx.xhpf_q.middle)
+ v(xrx.xcore.xlna_p.gate) v(xrx.xcore.xlna_n.gate) v(xrx.xcore.xfb_ip.gate) v(xrx.xcore.xfb_in.gate)
+ v(xrx.xcore.xfb_qp.gate) v(xrx.xcore.xfb_qn.gate)
* The tones lie on a 1 MHz grid, so the window holds one whole microsecond, here from 150 ns.
* Against the first cut's 300 to 1300 ns, one run of 1.3 us at typical read both ways:
*   window     gain1   gainm1  gain2   gainm2  gain3   gainm3  gain4   gainm4  gain20  gain50
*   300-1300   19.338  21.431  17.203  19.911  15.310  17.792  13.653  15.829  2.842   -1.992
*   150-1150   19.396  21.429  17.242  19.930  15.296  17.818  13.634  15.827  2.841   -1.992
*   window     rejection  peak    tilt   edges low/high  turn     rms    s11      idd     settle
*   300-1300   21.330     -0.781  2.709  2.659/1.383     -18.744  0.020  -15.244  33.892  21.526
*   150-1150   21.388     -0.810  2.688  2.647/1.377     -18.722  0.008  -15.242  33.892  21.526
* The run of 1.15 us gave the same figures.
* The step is held to 10 ps, with trtol 40 so that it gets there without rejected points,
* abstol 1 nA and vntol 0.1 mV (rx_bench.spice), and the LO is its smooth source. Against
* 5 ps, the default tolerances and the pulse LO, one run of each at typical:
*   setting   gain1   gainm1  gain2   gainm2  gain4   gainm4  gain20  gain50  rejection
*   before    22.427  22.295  20.632  20.524  16.953  16.883  4.954   -0.908  23.335
*   after     22.432  22.285  20.639  20.508  16.955  16.866  4.950   -0.907  23.339
*   setting   peak    tilt   edges low/high  turn   s11      idd     settle
*   before    -1.849  0.109  2.188/2.244     0.783  -14.949  35.666  25.393
*   after     -1.859  0.131  2.180/2.247     0.939  -14.893  35.750  25.393
* The run took 13.7 CPU-minutes after, and rx_closed and rx_step together 51.5 before.
.tran 2p 1.15u 0 10p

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

* operating points over the read window, in mV
* The RF node has no DC path but the switches, so no DC current flows into the TIA inputs,
* and their level against vcm_if is printed instead.
let if_cm_level = if_cm*1000
let vcm_if_level = vcm_if*1000
let tia_in_level = (tia_cm - vcm_if)*1000
* The feedback outputs are read as pairs, because the differential part of each holds the
* channel's transient from start-up within the window.
let x_i_level = ((v(xrx.x_ip) + v(xrx.x_in))/2 - vbias_gm)*1000
let x_q_level = ((v(xrx.x_qp) + v(xrx.x_qn))/2 - vbias_gm)*1000
meas tran if_cm_mv avg if_cm_level from=0.15u to=1.15u
meas tran vcm_if_mv avg vcm_if_level from=0.15u to=1.15u
meas tran tia_in_mv avg tia_in_level from=0.15u to=1.15u
meas tran x_i_mv avg x_i_level from=0.15u to=1.15u
meas tran x_q_mv avg x_q_level from=0.15u to=1.15u
.endc
.end

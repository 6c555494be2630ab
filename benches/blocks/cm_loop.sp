Common-mode loop gain of the receiver, quads replaced by their average conductance
* Below the LO a quad joins each RF node to each IF node for a quarter of the period, so
* for the common mode at IF a quad acts as a conductance of G_sw/4 between every RF node
* and every IF node. This bench uses that surrogate to break the common-mode loop at the
* feedback inputs and read its gain in .ac; it says nothing about the differential loop.

.param r_quarter = 120

vdd vdd 0 {vdd}

ven fb_en 0 {vdd}
xbias fb_en en enb vbias_gm vcm_if vdd 0 bias

* LNA into the RF nodes
xlna_p 0 rfnode_p vdd 0 lna_gm
xlna_n 0 rfnode_n vdd 0 lna_gm

* feedback units, driven by the test source
xfb_ip test x_ip vbias_gm en enb vdd 0 gm_fb
xfb_in test x_in vbias_gm en enb vdd 0 gm_fb
xfb_qp test x_qp vbias_gm en enb vdd 0 gm_fb
xfb_qn test x_qn vbias_gm en enb vdd 0 gm_fb
vtest test vref dc 0 ac 1
* ideal copy of vcm_if, so that the test source does not move the replica
evref vref 0 vcm_if 0 1

xhpf_i x_ip x_in y_ip y_in vdd 0 hpf
xhpf_q x_qp x_qn y_qp y_qn vdd 0 hpf

* up quad surrogate, every HPF output to both RF nodes
rup1 y_ip rfnode_p {r_quarter}
rup2 y_ip rfnode_n {r_quarter}
rup3 y_in rfnode_p {r_quarter}
rup4 y_in rfnode_n {r_quarter}
rup5 y_qp rfnode_p {r_quarter}
rup6 y_qp rfnode_n {r_quarter}
rup7 y_qn rfnode_p {r_quarter}
rup8 y_qn rfnode_n {r_quarter}

* down quad surrogate, both RF nodes to every TIA input
rdn1 rfnode_p tia_ip {r_quarter}
rdn2 rfnode_n tia_ip {r_quarter}
rdn3 rfnode_p tia_in {r_quarter}
rdn4 rfnode_n tia_in {r_quarter}
rdn5 rfnode_p tia_qp {r_quarter}
rdn6 rfnode_n tia_qp {r_quarter}
rdn7 rfnode_p tia_qn {r_quarter}
rdn8 rfnode_n tia_qn {r_quarter}

xtia_i tia_ip tia_in if_ip if_in vcm_if vdd 0 tia
xtia_q tia_qp tia_qn if_qp if_qn vcm_if vdd 0 tia

* loads of the outputs: IF load and the feedback unit that the loop break removed
rload_i if_ip if_in 10k
rload_q if_qp if_qn 10k
cload_ip if_ip 0 1p
cload_in if_in 0 1p
cload_qp if_qp 0 1p
cload_qn if_qn 0 1p
xdummy_ip if_ip dx_ip vbias_gm en enb vdd 0 gm_fb
xdummy_in if_in dx_in vbias_gm en enb vdd 0 gm_fb
xdummy_qp if_qp dx_qp vbias_gm en enb vdd 0 gm_fb
xdummy_qn if_qn dx_qn vbias_gm en enb vdd 0 gm_fb
vdx_ip dx_ip vref 0
vdx_in dx_in vref 0
vdx_qp dx_qp vref 0
vdx_qn dx_qn vref 0

.control
ac dec 40 1meg 3g
let loop = (v(if_ip)+v(if_in)+v(if_qp)+v(if_qn))/4
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_peak max loop_mag
meas ac loop_peak_hz max_at loop_mag
let loop_peak_mhz = loop_peak_hz/1e6
echo "loop_peak_mhz = $&loop_peak_mhz"
meas ac loop_35m find loop_mag at=35meg
meas ac loop_phase_35m find loop_phase at=35meg
.endc
.end

RF node of the receiver at fLO, LNA unit through Co against the off switches of both quads

vdd vdd 0 {vdd}
ven fb_en 0 {vdd}
xbias fb_en en enb vbias_gm vcm_if vdd 0 bias
* ideal copy of vcm_if for the held pins
evref vref 0 vcm_if 0 1

* LO inputs low, so every gate rests at vgate and every switch is off
xlo 0 0 0 0 d0 d90 d180 d270 vcm_if vgate vdd 0 lo_buffer

* input port, 50 Ohm source on the 50 Ohm termination
rsp rf_p 0 25
rsn rf_n 0 25

xcore rf_p rf_n tia_ip tia_in tia_qp tia_qn fb_ip fb_in fb_qp fb_qn
+ x_ip x_in x_qp x_qn y_ip y_in y_qp y_qn d0 d90 d180 d270 vgate vbias_gm en enb vdd 0 rf_core

* TIA inputs, HPF outputs and feedback inputs held at vcm_if
vtip tia_ip vref 0
vtin tia_in vref 0
vtqp tia_qp vref 0
vtqn tia_qn vref 0
vyip y_ip vref 0
vyin y_in vref 0
vyqp y_qp vref 0
vyqn y_qn vref 0
vfip fb_ip vref 0
vfin fb_in vref 0
vfqp fb_qp vref 0
vfqn fb_qn vref 0
rxip x_ip vref 1k
rxin x_in vref 1k
rxqp x_qp vref 1k
rxqn x_qn vref 1k

* RF nodes fed at DC through 1 H, which no switch does while they are off
lfp xcore.rfnode_p vref 1
lfn xcore.rfnode_n vref 1
* differential test current, 1 A each way
iprobe xcore.rfnode_n xcore.rfnode_p dc 0 ac 1

.control
ac lin 1 2.4g 2.4g
* admittance of one node, half the differential impedance
let z_node = (v(xcore.rfnode_p) - v(xcore.rfnode_n))/2
let y_node = 1/z_node
let r_o_ohm = 1/real(y_node)
let c_o_ff = imag(y_node)/(2*pi*2.4g)*1e15
echo "r_o_ohm = $&r_o_ohm"
echo "c_o_ff = $&c_o_ff"
.endc
.end

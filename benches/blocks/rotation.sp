Rotation network, the cross resistance from one IF pin into the other pair's TIA input

* the network has no supply, vdd only holds the idle core
vdd vdd 0 {vdd}
vqn if_qn 0 dc 0 ac 1
vip if_ip 0 0
vin if_in 0 0
vqp if_qp 0 0
* TIA inputs held as virtual grounds
vtip tia_ip 0 0
vtin tia_in 0 0
vtqp tia_qp 0 0
vtqn tia_qn 0 0
xrotation if_ip if_in if_qp if_qn tia_ip tia_in tia_qp tia_qn 0 rotation

.control
ac lin 1 1meg 1meg
let y_cross = i(vtip)
let r_cross_ohm = 1/real(y_cross)
let c_cross_ff = imag(y_cross)/(2*pi*1meg)*1e15
echo "r_cross_ohm = $&r_cross_ohm"
echo "c_cross_ff = $&c_cross_ff"
.endc
.end

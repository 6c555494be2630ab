Feedback high-pass with the clocked up quad, share and zero of the feedback current that reaches the RF node
* The loop is open: the feedback units take their inputs from vcm_if, and a test current at
* 10 and 60 MHz enters the I pair's HPF nodes. The up quad's RF current is sensed on its way
* into the RF nodes, which carry the LNA units, the down quad and the TIAs as in the receiver.

vdd vdd 0 {vdd}
vfb fb_en 0 {vdd}
vground vss 0 0

* LO, as the receiver bench drives it
.param tlo = {1/2.4g}
.param twidth = {tlo/4 - 25p}
vlo0 lo0_source 0 pulse(0 {vdd} 0 25p 25p {twidth} {tlo})
vlo90 lo90_source 0 pulse(0 {vdd} {tlo/4} 25p 25p {twidth} {tlo})
vlo180 lo180_source 0 pulse(0 {vdd} {tlo/2} 25p 25p {twidth} {tlo})
vlo270 lo270_source 0 pulse(0 {vdd} {3*tlo/4} 25p 25p {twidth} {tlo})
rlo0 lo0_source lo_0 50
rlo90 lo90_source lo_90 50
rlo180 lo180_source lo_180 50
rlo270 lo270_source lo_270 50
xlo lo_0 lo_90 lo_180 lo_270 d0 d90 d180 d270 vcm_if vgate vdd vss lo_buffer
* u are the up quad's gates, g the down quad's
xdriver d0 d90 d180 d270 u0 u90 u180 u270 g0 g90 g180 g270 vgate vdd vss lo_driver
xbias fb_en en enb vbias_gm vcm_if vdd vss bias

* RF nodes, LNA units from a matched port
xtp rf_p vss vss rppd w=4u l=0.5u b=0
xtn rf_n vss vss rppd w=4u l=0.5u b=0
rsource_p rf_p 0 50
rsource_n rf_n 0 50
xlna_p rf_p rfnode_p vdd vss lna_gm
xlna_n rf_n rfnode_n vdd vss lna_gm
cwire_p rfnode_p 0 40f
cwire_n rfnode_n 0 40f
xdown rfnode_p rfnode_n tia_ip tia_in tia_qp tia_qn g0 g90 g180 g270 vss mixer_quad
xtia_i tia_ip tia_in if_ip if_in vcm_if vdd vss tia
xtia_q tia_qp tia_qn if_qp if_qn vcm_if vdd vss tia
xrotation if_ip if_in if_qp if_qn tia_ip tia_in tia_qp tia_qn vss rotation
rload_i if_ip if_in 10k
rload_q if_qp if_qn 10k
cload_ip if_ip 0 1p
cload_in if_in 0 1p
cload_qp if_qp 0 1p
cload_qn if_qn 0 1p

* feedback units, HPF and up quad with its IF pairs swapped
xfb_ip vcm_if x_ip vbias_gm en enb vdd vss gm_fb
xfb_in vcm_if x_in vbias_gm en enb vdd vss gm_fb
xfb_qp vcm_if x_qp vbias_gm en enb vdd vss gm_fb
xfb_qn vcm_if x_qn vbias_gm en enb vdd vss gm_fb
xhpf_i x_ip x_in y_ip y_in vdd vss hpf
xhpf_q x_qp x_qn y_qp y_qn vdd vss hpf
xup up_p up_n y_in y_ip y_qn y_qp u0 u90 u180 u270 vss mixer_quad
vsense_p up_p rfnode_p 0
vsense_n up_n rfnode_n 0

* 5 uA at 10 and at 60 MHz into x_ip and out of x_in
itest_p10 0 x_ip dc 0 sin(0 5u 10meg)
itest_p60 0 x_ip dc 0 sin(0 5u 60meg)
itest_n10 x_in 0 dc 0 sin(0 5u 10meg)
itest_n60 x_in 0 dc 0 sin(0 5u 60meg)
* impedance of the I pair's HPF outputs with the feedback units off, which the idle up quad
* presents to the RF node when the loop is open
iprobe_p 0 y_ip dc 0 ac 0.5
iprobe_n y_in 0 dc 0 ac 0.5

.save i(vsense_p) i(vsense_n) v(u0) v(vdd) v(y_ip) v(y_in)
.tran 2p 250n 0 5p

.control
op
let supply = v(vdd)
set supply_level = "$&supply"
alter vfb dc = 0
ac lin 1 20meg 20meg
let z_y = v(y_ip) - v(y_in)
let r_x_off = real(z_y)
let c_hpf = -1/(2*pi*20e6*imag(z_y))
echo "r_x_off = $&r_x_off"
echo "c_hpf = $&c_hpf"
alter vfb dc = $supply_level
run
set wr_singlescale
set wr_vecnames
set numdgt = 15
let irf = i(vsense_p) - i(vsense_n)
let gate = v(u0)
wrdata hpf_clocked.txt irf gate
.endc
.end

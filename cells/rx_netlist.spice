* Cobafer receiver netlist, the body of rx_top
* Step benches include it at the top level to reach the HPF outputs.

* 100 Ohm differential termination, centre at ground
xtp rf_p vss vss rppd w=4u l=0.5u b=0
* 50 Ohm; the centre tap also terminates common mode
xtn rf_n vss vss rppd w=4u l=0.5u b=0

xcore rf_p rf_n tia_ip tia_in tia_qp tia_qn if_ip if_in if_qp if_qn
+ x_ip x_in x_qp x_qn y_ip y_in y_qp y_qn d0 d90 d180 d270 vgate vbias_gm en enb vdd vss rf_core

xtia_i tia_ip tia_in if_ip if_in vcm_if vdd vss tia
xtia_q tia_qp tia_qn if_qp if_qn vcm_if vdd vss tia
xrotation if_ip if_in if_qp if_qn tia_ip tia_in tia_qp tia_qn vss rotation

xhpf_i x_ip x_in y_ip y_in vdd vss hpf
xhpf_q x_qp x_qn y_qp y_qn vdd vss hpf

xlo lo_0 lo_90 lo_180 lo_270 d0 d90 d180 d270 vcm_if vgate vdd vss lo_buffer
xbias fb_en en enb vbias_gm vcm_if vdd vss bias

* estimated wire loads between the blocks
xwtip tia_ip vss cparasitic c=25f
xwtin tia_in vss cparasitic c=25f
xwtqp tia_qp vss cparasitic c=25f
xwtqn tia_qn vss cparasitic c=25f
xwyip y_ip vss cparasitic c=25f
xwyin y_in vss cparasitic c=25f
xwyqp y_qp vss cparasitic c=25f
xwyqn y_qn vss cparasitic c=25f
* 20 fF of wire and the MIM bottom plate of C_hpf
xwip if_ip vss cparasitic c=30f
xwin if_in vss cparasitic c=30f
xwqp if_qp vss cparasitic c=30f
xwqn if_qn vss cparasitic c=30f
xwd0 d0 vss cparasitic c=40f
xwd90 d90 vss cparasitic c=40f
xwd180 d180 vss cparasitic c=40f
xwd270 d270 vss cparasitic c=40f
xwrp rf_p vss cparasitic c=60f
xwrn rf_n vss cparasitic c=60f
* pad and input wiring

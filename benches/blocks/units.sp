LNA and feedback units at their operating point
.include corner.spice
.include ../../../cells/lna_gm.spice
.include ../../../cells/gm_fb.spice
.include ../../../cells/bias.spice

vdd vdd 0 {vdd}
ven fb_en 0 {vdd}
xbias fb_en en enb vbias_gm vcm_if vdd 0 bias
xlna rf rfnode vdd 0 lna_gm
xfb fbin x vbias_gm en enb vdd 0 gm_fb
vrf rf 0 dc 0 ac 1
vfb fbin vref dc 0 ac 0

* outputs held at the trip point, as the quad and the common-mode shunt hold them
vnode rfnode vref dc 0
vx x vref dc 0
* ideal reference, so that the output currents do not move the replica
evref vref 0 vcm_if 0 1

.control
op
echo "trip_v = $&v(vbias_gm)"
let idd = -i(vdd)*1000
echo "idd_ma = $&idd"

ac lin 1 2.4g 2.4g
let gm_lna = mag(i(vnode))*1000
echo "gm_lna_ms = $&gm_lna"

alter vrf ac = 0
alter vfb ac = 1
ac lin 1 1meg 1meg
let gm_fb = mag(i(vx))*1000
echo "gm_fb_ms = $&gm_fb"

* third-order coefficient of the feedback unit at its gate
dc vfb -0.05 0.05 0.001
let i_out = -i(vx)
let g1 = deriv(i_out)
let g3 = deriv(deriv(g1))
let gm_dc = g1[50]*1000
let g3_fb = g3[50]*1000
echo "gm_fb_dc_ms = $&gm_dc"
echo "g3_fb_ma_v3 = $&g3_fb"
.endc
.end

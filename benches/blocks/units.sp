LNA and feedback units at their operating point
.include corner.spice
.include ../../../cells/lna_gm.spice
.include ../../../cells/gm_fb.spice
.include ../../../cells/bias.spice

vdd vdd 0 {vdd}
ven fb_en 0 {vdd}
xbias fb_en en enb vbias_gm vcm_if vdd 0 bias
* the LNA unit on its own supply, for its current
vdd_unit vdd_unit 0 {vdd}
xlna rf rfnode vdd_unit 0 lna_gm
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
let unit_ma = -i(vdd_unit)*1000
echo "unit_ma = $&unit_ma"

ac lin 1 2.4g 2.4g
let gm_lna = mag(i(vnode))*1000
echo "gm_lna_ms = $&gm_lna"

alter vrf ac = 0
alter vfb ac = 1
ac lin 1 1meg 1meg
let gm_fb = mag(i(vx))*1000
echo "gm_fb_ms = $&gm_fb"

* flatness of the compensated input divider
ac lin 1 1g 1g
let gm_fb_1g = mag(i(vx))*1000
echo "gm_fb_1g_ms = $&gm_fb_1g"

.endc
.end

TIA pair, bias, transimpedance and CMFB loop gain
* reltol 1e-4, because the offsets printed in mV are differences of nodes near 0.5 V
.option reltol=1e-4

* vcm_if source, a shorted unit inverter behind 300 Ohm
* Give every copy its own source. A shared one carries the CM currents of all copies and
* couples their loops through its 300 Ohm.
.subckt vcm_source out vdd vss
xn t t vss vss sg13_lv_nmos w=42u l=0.3u ng=42
xp t t vdd vdd sg13_lv_pmos w=84u l=0.3u ng=42
rs t out 300
.ends vcm_source

* quad and RF node seen from one TIA input
.subckt quad_port node level
rq node level 1k
cq node 0 0.4p
.ends quad_port

* IF load and feedback transconductor inputs
.subckt if_load out_p out_n vcm_if
clp out_p 0 1p
cln out_n 0 1p
rif out_p out_n 10k
cgp out_p 0 0.35p
cgn out_n 0 0.35p
rgp out_p vcm_if 17k
rgn out_n vcm_if 17k
.ends if_load

vdd vdd 0 {vdd}

* ideal vcm_if-level source behind the 1 kOhm ports
xlevel level_raw vdd 0 vcm_source
elevel level 0 level_raw 0 1

* common-mode copy, with its own supply for the pair current
vdd_cm vdd_cm 0 {vdd}
xv_cm vcm_cm vdd 0 vcm_source
icp level sp_cm dc 0 ac 1
icn level sn_cm dc 0 ac 1
xqp_cm sp_cm level quad_port
xqn_cm sn_cm level quad_port
vsp_cm sp_cm inp_cm 0
vsn_cm sn_cm inn_cm 0
xt_cm inp_cm inn_cm outp_cm outn_cm vcm_cm vdd_cm 0 tia
xl_cm outp_cm outn_cm vcm_cm if_load

* differential copy
xv_dm vcm_dm vdd 0 vcm_source
idp level sp_dm dc 0 ac 0.5
idn level sn_dm dc 0 ac -0.5
xqp_dm sp_dm level quad_port
xqn_dm sn_dm level quad_port
vsp_dm sp_dm inp_dm 0
vsn_dm sn_dm inn_dm 0
xt_dm inp_dm inn_dm outp_dm outn_dm vcm_dm vdd 0 tia
xl_dm outp_dm outn_dm vcm_dm if_load

* Rf at this corner, same geometry as xrf in cells/tia.spice
irf 0 rf dc 0 ac 1
xrf rf 0 0 rppd w=2u l=40.7u

* CMFB loop broken between the diode node and the injector gates, built from the parts of
* tia. Copy 1 injects a voltage in series, copy 2 a current, for Middlebrook's method.
vdd_h1 vdd_h1 0 {vdd}
vdd_c1 vdd_c1 0 {vdd}
xv_1 vcm_1 vdd 0 vcm_source
xqp_1 inp_1 level quad_port
xqn_1 inn_1 level quad_port
xhp_1 inp_1 outp_1 b_1 vdd_h1 0 tia_half
xhn_1 inn_1 outn_1 b_1 vdd_h1 0 tia_half
xcm_1 outp_1 outn_1 a_1 vcm_1 vdd_c1 0 tia_cmfb
xl_1 outp_1 outn_1 vcm_1 if_load
vx_1 b_1 a_1 dc 0 ac 1

xv_2 vcm_2 vdd 0 vcm_source
xqp_2 inp_2 level quad_port
xqn_2 inn_2 level quad_port
xhp_2 inp_2 outp_2 b_2 vdd 0 tia_half
xhn_2 inn_2 outn_2 b_2 vdd 0 tia_half
xcm_2 outp_2 outn_2 a_2 vcm_2 vdd 0 tia_cmfb
xl_2 outp_2 outn_2 vcm_2 if_load
vx_2 a_2 b_2 dc 0 ac 0
ix_2 0 b_2 dc 0 ac 1

.control
op
let vcm_if_v = v(vcm_cm)
let cm_error_mv = ((v(outp_cm)+v(outn_cm))/2 - v(vcm_cm))*1000
let trip_offset_mv = (v(xt_cm.xcm.cms) - v(vcm_cm))*1000
let input_offset_mv = (v(inp_cm) - v(vcm_cm))*1000
let pair_current_ma = -i(vdd_cm)*1000
let half_current_ma = (-i(vdd_h1)/2 - i(vdd_c1)/2)*1000
let cmfb_current_ma = -i(vdd_c1)*1000
echo "vcm_if_v = $&vcm_if_v"
echo "cm_error_mv = $&cm_error_mv"
echo "trip_offset_mv = $&trip_offset_mv"
echo "input_offset_mv = $&input_offset_mv"
echo "pair_current_ma = $&pair_current_ma"
echo "half_current_ma = $&half_current_ma"
echo "cmfb_current_ma = $&cmfb_current_ma"

ac dec 50 100k 20g
* Transimpedance is referred to the current that enters the TIA input, because the 1 kOhm
* port takes a share of the source current that grows as the input impedance rises.
let zdm = mag((v(outp_dm)-v(outn_dm))/(i(vsp_dm)-i(vsn_dm)))
let zdm_src = mag(v(outp_dm)-v(outn_dm))
let zcm = mag(((v(outp_cm)+v(outn_cm))/2)/((i(vsp_cm)+i(vsn_cm))/2))
let cm_ratio = zcm/zdm
let inv_gain = mag(v(outp_dm)/v(inp_dm))
let rf_corner = vr(rf)
meas ac rf_ohm find rf_corner at=1e6
meas ac zdm_1mhz find zdm at=1e6
meas ac zdm_source_1mhz find zdm_src at=1e6
meas ac inverter_gain find inv_gain at=1e6
let zdm_rel = zdm/rf_corner
meas ac zdm_over_rf find zdm_rel at=1e6
let zdm_norm = zdm/zdm_1mhz
meas ac pole_hz when zdm_norm=0.7071
let pole_mhz = pole_hz/1e6
echo "pole_mhz = $&pole_mhz"
meas ac cm_ratio_10mhz find cm_ratio at=10e6
meas ac cm_ratio_35mhz find cm_ratio at=35e6
meas ac cm_ratio_100mhz find cm_ratio at=100e6
meas ac cm_ratio_band_max max cm_ratio from=10e6 to=100e6

* return ratios of both copies, each minus the return over the injected
set wr_singlescale
set wr_vecnames
set numdgt = 15
let tv = -v(a_1)/v(b_1)
let ti = -i(vx_2)/(i(vx_2)+1)
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata tia_loop.txt tv_re tv_im ti_re ti_im
.endc
.end

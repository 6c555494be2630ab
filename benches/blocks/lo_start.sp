LO chain start-up, vgate and the gate swing from a 20 ns supply ramp
.include corner.spice
.include ../../../cells/mixer_quad.spice
.include ../../../cells/lo_driver.spice
.include ../../../cells/lo_buffer.spice

.param period={1/2.4g} quarter={period/4} edge=25p
vdd vdd 0 pwl(0 0 20n {vdd})

* vcm_if from a shorted unit inverter
xunit_n trip trip 0 0 sg13_lv_nmos w=42u l=0.3u ng=42
xunit_p trip trip vdd vdd sg13_lv_pmos w=84u l=0.3u ng=42
rvcm trip vcm_if 300

vlo0 src0 0 pulse(0 {vdd} {0*quarter} {edge} {edge} {quarter-edge} {period})
vlo90 src90 0 pulse(0 {vdd} {1*quarter} {edge} {edge} {quarter-edge} {period})
vlo180 src180 0 pulse(0 {vdd} {2*quarter} {edge} {edge} {quarter-edge} {period})
vlo270 src270 0 pulse(0 {vdd} {3*quarter} {edge} {edge} {quarter-edge} {period})
rlo0 src0 lo_0 50
rlo90 src90 lo_90 50
rlo180 src180 lo_180 50
rlo270 src270 lo_270 50

xbuffer lo_0 lo_90 lo_180 lo_270 d0 d90 d180 d270 vcm_if vgate vdd 0 lo_buffer
xdriver d0 d90 d180 d270 g0 g90 g180 g270 vgate vdd 0 lo_driver

* both quads as the gate load, RF pins at the trip point
xdown rf_p rf_n if_ip if_in if_qp if_qn g0 g90 g180 g270 0 mixer_quad
xup up_rf_p up_rf_n up_if_ip up_if_in up_if_qp up_if_qn g0 g90 g180 g270 0 mixer_quad
rrf_p rf_p trip 50
rrf_n rf_n trip 50
rup_rf_p up_rf_p trip 50
rup_rf_n up_rf_n trip 50

.option method=gear reltol=1e-3
.tran 5p 300n

* vgate within 20 mV of its value at the end, and the highest gate level from power-up
.control
run
meas tran vgate_final avg v(vgate) from=280n to=300n
let threshold = vgate_final - 0.02
meas tran vgate_crossing when v(vgate)=$&threshold rise=1
meas tran gate_peak max v(g0) from=0 to=300n
let vgate_settled = (vgate_crossing - 20n)*1e9
echo "vgate_settled_ns = $&vgate_settled"
echo "gate_peak_v = $&gate_peak"
.endc
.end

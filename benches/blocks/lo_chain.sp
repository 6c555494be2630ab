LO chain driving both mixer quads, from power-up to steady state

.param period={1/2.4g} quarter={period/4} edge=25p

* Supplies, ramped in 20 ns
* The LO chain current is the sum of Vbuffer and Vdriver. The unit inverter has its own.
Vbuffer vdd_buffer 0 pwl(0 0 20n {vdd})
Vdriver vdd_driver 0 pwl(0 0 20n {vdd})
Vunit vdd_unit 0 pwl(0 0 20n {vdd})

* vcm_if from a shorted unit inverter, seen through 300 Ohm of routing
Xunit_n trip trip 0 0 sg13_lv_nmos w=42u l=0.3u ng=42
Xunit_p trip trip vdd_unit vdd_unit sg13_lv_pmos w=84u l=0.3u ng=42
Rvcm trip vcm_if 300

* Pins of the quads sit at the trip point through 50 Ohm. An ideal copy of the trip point
* holds them, so that the probe current below does not move vcm_if.
Ehold hold 0 trip 0 1

* Four 25% phases, rail to rail, from 50 Ohm
Vlo0 src0 0 pulse(0 {vdd} {0*quarter} {edge} {edge} {quarter-edge} {period})
Vlo90 src90 0 pulse(0 {vdd} {1*quarter} {edge} {edge} {quarter-edge} {period})
Vlo180 src180 0 pulse(0 {vdd} {2*quarter} {edge} {edge} {quarter-edge} {period})
Vlo270 src270 0 pulse(0 {vdd} {3*quarter} {edge} {edge} {quarter-edge} {period})
Rlo0 src0 lo_0 50
Rlo90 src90 lo_90 50
Rlo180 src180 lo_180 50
Rlo270 src270 lo_270 50

Xbuffer lo_0 lo_90 lo_180 lo_270 d0 d90 d180 d270 vcm_if vgate vdd_buffer 0 lo_buffer
* g are the down quad's gates, u the up quad's
Xdriver d0 d90 d180 d270 u0 u90 u180 u270 g0 g90 g180 g270 vgate vdd_driver 0 lo_driver

* Down quad with a 10 mV probe on rf_p, up quad without
* The difference of the two pins of an IF pair carries the probe current of the phase that
* is on, while the charge that the gate edges inject, the same on both pins, cancels.
Vprobe probe hold 10m
Xdown rf_p rf_n if_ip if_in if_qp if_qn g0 g90 g180 g270 0 mixer_quad
Rrf_p rf_p probe 50
Rrf_n rf_n hold 50
Rif_ip if_ip hold 50
Rif_in if_in hold 50
Rif_qp if_qp hold 50
Rif_qn if_qn hold 50
Xup up_rf_p up_rf_n up_if_ip up_if_in up_if_qp up_if_qn u0 u90 u180 u270 0 mixer_quad
Rup_rf_p up_rf_p hold 50
Rup_rf_n up_rf_n hold 50
Rup_if_ip up_if_ip hold 50
Rup_if_in up_if_in hold 50
Rup_if_qp up_if_qp hold 50
Rup_if_qn up_if_qn hold 50

* Reference quad for the switch threshold, only swept in DC
* It has its own trip point on a supply without the ramp, because DC sees the ramp at 0 V.
Vreference vdd_reference 0 {vdd}
Xreference_n reference_trip reference_trip 0 0 sg13_lv_nmos w=42u l=0.3u ng=42
Xreference_p reference_trip reference_trip vdd_reference vdd_reference sg13_lv_pmos w=84u l=0.3u ng=42
Ereference reference 0 reference_trip 0 1
Vthreshold_gate threshold_gate 0 0
Vthreshold_probe threshold_rf reference 5m
Vthreshold_sense reference threshold_if 0
Xthreshold threshold_rf reference threshold_if reference reference reference threshold_gate 0 0 0 0 mixer_quad

.option reltol=1e-4

.control
* Switch threshold by linear extrapolation at the maximum of dg/dVg, source at the trip point
dc Vthreshold_gate 0.6 1.8 5m
let g_dc = -i(Vthreshold_sense)/5m
let gm_dc = deriv(g_dc)
let gm_max = vecmax(gm_dc)
let at_max = gm_dc ge gm_max
let vg_at_max = mean(v(threshold_gate)*at_max)/mean(at_max)
let g_at_max = mean(g_dc*at_max)/mean(at_max)
let level = vg_at_max - g_at_max/gm_max
let vth = level - v(reference_trip)[0]
set level = "$&level"
set vth = "$&vth"

* From power-up, and the last 4 of 192 periods measured
* vgate settles 17 ns after the ramp at slow_cold with a time constant of about 9 ns, so
* by 80 ns it is 5 time constants past its 20 mV band.
* A 5 ps maximum step against 1 ps, at typical, took 83 s of CPU against 130 s and moved
* the on-times by 0.0002, the overlaps by 0.0002, ron by 0.03 Ohm, the gate edges and the
* skew by 0.1 ps or less, gate_peak_v by 1 mV and the gate stress not at all.
tran 0.1p 80n 0 5p

* vgate within 20 mV of its final value, from the end of the ramp
let period = 1/2.4g
let final_start = 80n - 4*period
meas tran vgate_final avg v(vgate) from=$&final_start to=80n
let threshold = vgate_final - 0.02
meas tran vgate_crossing when v(vgate)=$&threshold rise=1
meas tran gate_peak_v max v(g0) from=0 to=80n
let vgate_settled_ns = (vgate_crossing - 20n)*1e9
echo "vgate_settled_ns = $&vgate_settled_ns"

* Each switch's gate against the lower of its source and drain
set wr_singlescale
set wr_vecnames
set numdgt = 15
let down_0p = v(g0) - (v(rf_p) + v(if_ip) - abs(v(rf_p) - v(if_ip)))/2
let down_0n = v(g0) - (v(rf_n) + v(if_in) - abs(v(rf_n) - v(if_in)))/2
let down_90p = v(g90) - (v(rf_p) + v(if_qp) - abs(v(rf_p) - v(if_qp)))/2
let down_90n = v(g90) - (v(rf_n) + v(if_qn) - abs(v(rf_n) - v(if_qn)))/2
let down_180p = v(g180) - (v(rf_p) + v(if_in) - abs(v(rf_p) - v(if_in)))/2
let down_180n = v(g180) - (v(rf_n) + v(if_ip) - abs(v(rf_n) - v(if_ip)))/2
let down_270p = v(g270) - (v(rf_p) + v(if_qn) - abs(v(rf_p) - v(if_qn)))/2
let down_270n = v(g270) - (v(rf_n) + v(if_qp) - abs(v(rf_n) - v(if_qp)))/2
let up_0p = v(u0) - (v(up_rf_p) + v(up_if_ip) - abs(v(up_rf_p) - v(up_if_ip)))/2
let up_0n = v(u0) - (v(up_rf_n) + v(up_if_in) - abs(v(up_rf_n) - v(up_if_in)))/2
let up_90p = v(u90) - (v(up_rf_p) + v(up_if_qp) - abs(v(up_rf_p) - v(up_if_qp)))/2
let up_90n = v(u90) - (v(up_rf_n) + v(up_if_qn) - abs(v(up_rf_n) - v(up_if_qn)))/2
let up_180p = v(u180) - (v(up_rf_p) + v(up_if_in) - abs(v(up_rf_p) - v(up_if_in)))/2
let up_180n = v(u180) - (v(up_rf_n) + v(up_if_ip) - abs(v(up_rf_n) - v(up_if_ip)))/2
let up_270p = v(u270) - (v(up_rf_p) + v(up_if_qn) - abs(v(up_rf_p) - v(up_if_qn)))/2
let up_270n = v(u270) - (v(up_rf_n) + v(up_if_qp) - abs(v(up_rf_n) - v(up_if_qp)))/2
wrdata lo_stress.txt down_0p down_0n down_90p down_90n down_180p down_180n down_270p down_270n up_0p up_0n up_90p up_90n up_180p up_180n up_270p up_270n

linearize v(lo_0) v(g0) v(g90) v(g180) v(g270) v(u0) v(u90) v(u180) v(u270) v(vgate) v(vcm_if) v(trip) v(xbuffer.vthresh) v(rf_p) v(rf_n) v(up_rf_p) v(if_ip) v(up_if_ip) v(if_qp) v(up_if_qp) v(if_in) v(up_if_in) v(if_qn) v(up_if_qn) i(Vbuffer) i(Vdriver)
let period = 1/2.4g
let step = time[1] - time[0]
let per = floor(period/step + 0.5)
let count = length(time)
let first = count - 4*per
let last = count - 1
let earlier = count - 8*per
let t = time[first,last]
let omega = 2*pi/period
let vdd_level = vecmax(v(lo_0))

* Switch conductance of each phase, from the difference of its IF pair
* Phase 0 joins rf_p to if_ip and rf_n to if_in, phase 180 crosses them.
let probe_rf = v(rf_p) - v(rf_n)
let if_i = v(if_ip) - v(if_in)
let if_q = v(if_qp) - v(if_qn)
let g_0 = if_i/50/(probe_rf - if_i)
let g_90 = if_q/50/(probe_rf - if_q)
let g_180 = -if_i/50/(probe_rf + if_i)
let g_270 = -if_q/50/(probe_rf + if_q)

* On-time is the share of the period with the gate above vcm_if plus the switch threshold.
* The centre of each pulse train is the phase of its first harmonic.
foreach phase 0 90 180 270
  let gate = v(g$phase)[first,last]
  let on = gate gt $level
  let on_$phase = mean(on)
  let centre_$phase = ph(mean(on*cos(omega*t)) + j(mean(on*sin(omega*t))))/(2*pi)
  let high_$phase = vecmax(gate)
  let low_$phase = vecmin(gate)
  let conductance = g_$phase
  let g = conductance[first,last]
  let half = g gt vecmax(g)/2
  let half_$phase = mean(half)
  let offset = centre_$phase*period - t[0]
  let offset = offset - floor(offset/period)*period
  let index = floor(offset/step + 0.5)
  let ron_$phase = 4/(g[index] + g[index+per] + g[index+2*per] + g[index+3*per])
end

* Up quad's gates, and their lead on the down quad's, centre to centre
foreach phase 0 90 180 270
  let gate = v(u$phase)[first,last]
  let on = gate gt $level
  let on_up_$phase = mean(on)
  let centre_up_$phase = ph(mean(on*cos(omega*t)) + j(mean(on*sin(omega*t))))/(2*pi)
  let high_up_$phase = vecmax(gate)
end
let lead = vector(4)
let shift = centre_0 - centre_up_0
let lead[0] = (shift - floor(shift + 0.5))*period*1e12
let shift = centre_90 - centre_up_90
let lead[1] = (shift - floor(shift + 0.5))*period*1e12
let shift = centre_180 - centre_up_180
let lead[2] = (shift - floor(shift + 0.5))*period*1e12
let shift = centre_270 - centre_up_270
let lead[3] = (shift - floor(shift + 0.5))*period*1e12
let lead_ps = mean(lead)
let lead_spread_ps = vecmax(lead) - vecmin(lead)

* Edges of the phase 0 gate between 20% and 80% of its swing
let gate = v(g0)[first,last]
let band = (gate gt low_0 + 0.2*(high_0 - low_0)) and (gate lt low_0 + 0.8*(high_0 - low_0))
let slope = deriv(gate)
let gate_rise_ps = mean(band and (slope gt 0))*period*1e12
let gate_fall_ps = mean(band and (slope lt 0))*period*1e12

* Overlap of adjacent phases as a share of the period, negative for a gap
let spacing = centre_90 - centre_0
let spacing = spacing - floor(spacing)
let overlap_0_90 = (on_0 + on_90)/2 - spacing
let spacing = centre_180 - centre_90
let spacing = spacing - floor(spacing)
let overlap_90_180 = (on_90 + on_180)/2 - spacing
let spacing = centre_270 - centre_180
let spacing = spacing - floor(spacing)
let overlap_180_270 = (on_180 + on_270)/2 - spacing
let spacing = centre_0 - centre_270
let spacing = spacing - floor(spacing)
let overlap_270_0 = (on_270 + on_0)/2 - spacing

* Delay from the LO input to the gate, centre to centre
let input_on = v(lo_0)[first,last] gt vdd_level/2
let input_centre = ph(mean(input_on*cos(omega*t)) + j(mean(input_on*sin(omega*t))))/(2*pi)
let lag = centre_0 - input_centre
let delay_ps = (lag - floor(lag))*period*1e12

* Skew of each phase against its ideal quarter from phase 0, in ps
let skew = vector(4)
let shift = centre_90 - centre_0 - 0.25
let skew[1] = (shift - floor(shift + 0.5))*period*1e12
let shift = centre_180 - centre_0 - 0.5
let skew[2] = (shift - floor(shift + 0.5))*period*1e12
let shift = centre_270 - centre_0 - 0.75
let skew[3] = (shift - floor(shift + 0.5))*period*1e12
let skew_max_ps = vecmax(abs(skew))

let supply = -(i(Vbuffer) + i(Vdriver))
let current_ma = mean(supply[first,last])*1e3
let vgate_level = mean(v(vgate)[first,last])
let vgate_drift_mv = (vgate_level - mean(v(vgate)[earlier,first]))*1e3
let vthresh_level = mean(v(xbuffer.vthresh)[first,last])
let vcm_if_level = mean(v(vcm_if)[first,last])
let vcm_shift_mv = (vcm_if_level - mean(v(trip)[first,last]))*1e3
let gate_high = high_0
let gate_low = low_0
foreach phase 0 90 180 270
  if high_$phase > gate_high
    let gate_high = high_$phase
  end
  if high_up_$phase > gate_high
    let gate_high = high_up_$phase
  end
  if low_$phase < gate_low
    let gate_low = low_$phase
  end
end

echo "switch_vth = $vth"
echo "on_time_0 = $&on_0"
echo "on_time_90 = $&on_90"
echo "on_time_180 = $&on_180"
echo "on_time_270 = $&on_270"
echo "on_time_up_0 = $&on_up_0"
echo "on_time_up_90 = $&on_up_90"
echo "on_time_up_180 = $&on_up_180"
echo "on_time_up_270 = $&on_up_270"
echo "lead_ps = $&lead_ps"
echo "lead_spread_ps = $&lead_spread_ps"
echo "overlap_0_90 = $&overlap_0_90"
echo "overlap_90_180 = $&overlap_90_180"
echo "overlap_180_270 = $&overlap_180_270"
echo "overlap_270_0 = $&overlap_270_0"
echo "half_conductance_0 = $&half_0"
echo "half_conductance_90 = $&half_90"
echo "half_conductance_180 = $&half_180"
echo "half_conductance_270 = $&half_270"
echo "ron_0 = $&ron_0"
echo "ron_90 = $&ron_90"
echo "ron_180 = $&ron_180"
echo "ron_270 = $&ron_270"
echo "skew_max_ps = $&skew_max_ps"
echo "delay_ps = $&delay_ps"
echo "current_ma = $&current_ma"
echo "vgate = $&vgate_level"
echo "vgate_drift_mv = $&vgate_drift_mv"
echo "vthresh = $&vthresh_level"
echo "vcm_if = $&vcm_if_level"
echo "vcm_shift_mv = $&vcm_shift_mv"
echo "gate_high = $&gate_high"
echo "gate_low = $&gate_low"
echo "gate_rise_ps = $&gate_rise_ps"
echo "gate_fall_ps = $&gate_fall_ps"
.endc
.end

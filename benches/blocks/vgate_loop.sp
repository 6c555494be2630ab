vgate replica loop of the LO buffer, loop gain by Middlebrook's method
* The loop lies inside lo_buffer, where no source can be put in series with it, so
* vgate_replica below copies its devices with the loop broken at the replica gate. A gate
* carries no current at DC, so the copy holds the cell's operating point. The copy is held
* to the cell itself in .op below, and a copy that drifts from the cell gives no loop file.

.subckt vgate_replica driven sensed vcm_if vgate vdd vss
* the devices of the replica loop in cells/lo_buffer.spice, loop open between sensed and driven
xrbias vdd bias vss rppd w=0.5u l=34u b=3
xmbias bias bias vss vss sg13_lv_nmos w=2.5u l=1u ng=1
xmsink pass_gate bias vss vss sg13_lv_nmos w=1u l=1u ng=1
xmreplica mirror driven vcm_if vss sg13_lv_nmos w=8u l=0.13u ng=4
xmdiode mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1
xmmirror pass_gate mirror vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1
xmpass sensed pass_gate vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
xccomp pass_gate vss cap_cmim w=20u l=20u
xrtop sensed vgate vss rppd w=1u l=5u b=0
xrbottom vgate vss vss rppd w=1u l=14u b=0
xcvgate vgate vss cap_cmim w=25u l=25u
.ends vgate_replica

* vcm_if from a shorted unit inverter behind 300 Ohm
.subckt vcm_source out vdd vss
xn t t vss vss sg13_lv_nmos w=42u l=0.3u ng=42
xp t t vdd vdd sg13_lv_pmos w=84u l=0.3u ng=42
rs t out 300
.ends vcm_source

* vgate's load: the last LO stage at rest and both quads, pins at vcm_if
.subckt gate_load vgate vcm_if vdd vss
xdriver vdd vdd vdd vdd u0 u90 u180 u270 g0 g90 g180 g270 vgate vdd vss lo_driver
xdown vcm_if vcm_if vcm_if vcm_if vcm_if vcm_if g0 g90 g180 g270 vss mixer_quad
xup vcm_if vcm_if vcm_if vcm_if vcm_if vcm_if u0 u90 u180 u270 vss mixer_quad
.ends gate_load

vdd vdd 0 {vdd}

* the cell itself, LO inputs at rest
xv_cell vcm_cell vdd 0 vcm_source
xbuffer 0 0 0 0 d0 d90 d180 d270 vcm_cell vgate_cell vdd 0 lo_buffer
xdriver d0 d90 d180 d270 u0 u90 u180 u270 g0 g90 g180 g270 vgate_cell vdd 0 lo_driver
xdown vcm_cell vcm_cell vcm_cell vcm_cell vcm_cell vcm_cell g0 g90 g180 g270 0 mixer_quad
xup vcm_cell vcm_cell vcm_cell vcm_cell vcm_cell vcm_cell u0 u90 u180 u270 0 mixer_quad

* copy 1 injects a voltage in series, copy 2 a current
xv_1 vcm_1 vdd 0 vcm_source
xloop_1 b_1 a_1 vcm_1 vgate_1 vdd 0 vgate_replica
xload_1 vgate_1 vcm_1 vdd 0 gate_load
vx_1 b_1 a_1 dc 0 ac 1

xv_2 vcm_2 vdd 0 vcm_source
xloop_2 b_2 a_2 vcm_2 vgate_2 vdd 0 vgate_replica
xload_2 vgate_2 vcm_2 vdd 0 gate_load
vx_2 a_2 b_2 dc 0 ac 0
ix_2 0 b_2 dc 0 ac 1

.control
op
* The copy must sit where the cell sits, to within 1 mV.
let vgate_error = abs(v(vgate_1) - v(vgate_cell))
let pass_error = abs(v(xloop_1.pass_gate) - v(xbuffer.pass_gate))
let copy_error_mv = 1000*(vgate_error + pass_error + abs(vgate_error - pass_error))/2
echo "copy_error_mv = $&copy_error_mv"
echo "vgate = $&v(vgate_cell)"
set copy_error = "$&copy_error_mv"

ac dec 40 10k 20g
set wr_singlescale
set wr_vecnames
set numdgt = 15
let tv = -v(a_1)/v(b_1)
let ti = -i(vx_2)/(i(vx_2)+1)
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
if $copy_error < 1
  wrdata vgate_loop.txt tv_re tv_im ti_re ti_im
else
  echo "vgate_loop: the copy of the replica loop does not hold the operating point of lo_buffer"
end
.endc
.end

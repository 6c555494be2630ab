LNA and feedback units at their operating point, and their third-order coefficients
* reltol 1e-6 for the tone runs, whose third harmonics lie 50 dB below the fundamentals
.option reltol=1e-6
.param lna_tone = 50m

vdd vdd 0 {vdd}

ven fb_en 0 {vdd}
xbias fb_en en enb vbias_gm vcm_if vdd 0 bias
* the LNA unit on its own supply, for its current
vdd_unit vdd_unit 0 {vdd}
xlna rf rfnode vdd_unit 0 lna_gm
xfb fbin x vbias_gm en enb vdd 0 gm_fb
* 50 mV tones, at the LO into the LNA and at 100 MHz into the feedback unit, where each works
* Each rises over its first periods, so that the tone puts no offset on the coupling capacitor.
vrf rf tone_lna dc 0 ac 1
btone_lna tone_lna 0 v = {lna_tone}*sin(2*pi*2.4e9*time)*0.5*(1 - cos(pi*min(time/1e-9, 1)))
vfb fbin tone_fb dc 0 ac 0
btone_fb tone_fb vref v = 50m*sin(2*pi*100e6*time)*0.5*(1 - cos(pi*min(time/20e-9, 1)))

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

* LNA tone, 1 ns of rise and 4 periods read
tran 0.5p 2.7n 0 1p
set wr_singlescale
set wr_vecnames
set numdgt = 15
let vin = v(rf)
let lna = i(vnode)
wrdata units_lna.txt vin lna

* Feedback tone alone, 20 ns of rise and 3 periods read
alterparam lna_tone = 0
reset
tran 10p 50n 0 10p
let vin = v(fbin) - v(vref)
let fb = i(vx)
wrdata units_fb.txt vin fb
.endc
.end

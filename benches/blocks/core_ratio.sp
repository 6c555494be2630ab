Gfb/Glna of the transconductor units at the pins of one RF core
.param guess = 0.55

vdd vdd 0 {vdd}
* Hold vgate at 1.45 V, the top of the LO pulse on the switch gates. At vgate = vdd the
* switches leave 0.2 to 0.7 V/V on the RF node and Glna reads 2 to 28% low, slow_cold the
* worst. At 1.45 V it reads 1.0 to 1.3% low against an ideal source on the RF node.
vgate vgate 0 1.45

* The core sits one level down, as in the receiver benches, where its inner nets keep the
* schematic's names (xholder.xcore.xlna_p.gate) on the schematic and extracted alike.
.subckt holder rf_p rf_n tia_ip tia_in tia_qp tia_qn fb_ip fb_in fb_qp fb_qn
+ x_ip x_in x_qp x_qn y_ip y_in y_qp y_qn d0 d90 d180 d270 vgate vbias_gm en enb vdd vss
xcore rf_p rf_n tia_ip tia_in tia_qp tia_qn fb_ip fb_in fb_qp fb_qn
+ x_ip x_in x_qp x_qn y_ip y_in y_qp y_qn d0 d90 d180 d270 vgate vbias_gm en enb vdd vss rf_core
.ends holder

xholder rf_p rf_n tia_ip tia_in tia_qp tia_qn fb_ip fb_in fb_qp fb_qn
+ x_ip x_in x_qp x_qn y_ip y_in y_qp y_qn 0 0 0 0 vgate vbias_gm vdd 0 vdd 0 holder

* RF inputs
vrf_p rf_p 0 dc 0 ac 0
vrf_n rf_n 0 dc 0 ac 0

* feedback inputs and bias
vfb_ip fb_ip 0 dc {guess} ac 0
vfb_in fb_in 0 dc {guess} ac 0
vfb_qp fb_qp 0 dc {guess} ac 0
vfb_qn fb_qn 0 dc {guess} ac 0
vbias vbias_gm 0 dc {guess}

* IF pins held
vtia_ip tia_ip 0 dc {guess}
vtia_in tia_in 0 dc {guess}
vtia_qp tia_qp 0 dc {guess}
vtia_qn tia_qn 0 dc {guess}
vy_ip y_ip 0 dc {guess}
vy_in y_in 0 dc {guess}
vy_qp y_qp 0 dc {guess}
vy_qn y_qn 0 dc {guess}

* feedback outputs held
vx_ip x_ip 0 dc {guess}
vx_in x_in 0 dc {guess}
vx_qp x_qp 0 dc {guess}
vx_qn x_qn 0 dc {guess}

.control
* trip point of the LNA units
op
let trip = (v(xholder.xcore.xlna_p.gate) + v(xholder.xcore.xlna_n.gate))/2
echo "trip_v = $&trip"
foreach source vbias vfb_ip vfb_in vfb_qp vfb_qn vtia_ip vtia_in vtia_qp vtia_qn vy_ip vy_in vy_qp vy_qn vx_ip vx_in vx_qp vx_qn
  alter $source dc = trip
end

* LNA units, in-phase current of each RF node into all eight IF pins
alter vrf_p ac = 1
ac lin 1 2.4g 2.4g
let gm = -real(i(vtia_ip) + i(vtia_in) + i(vtia_qp) + i(vtia_qn) + i(vy_ip) + i(vy_in) + i(vy_qp) + i(vy_qn))*1000
set gm_lna_p = "$&gm"
alter vrf_p ac = 0
alter vrf_n ac = 1
ac lin 1 2.4g 2.4g
let gm = -real(i(vtia_ip) + i(vtia_in) + i(vtia_qp) + i(vtia_qn) + i(vy_ip) + i(vy_in) + i(vy_qp) + i(vy_qn))*1000
set gm_lna_n = "$&gm"
alter vrf_n ac = 0
echo "gm_lna_p_ms = $gm_lna_p"
echo "gm_lna_n_ms = $gm_lna_n"

* Feedback units, all four in one run, since every node that they share is held. Read them at
* 100 MHz, the offset of the iip3 row's first tone, where the feedback unit's input divider is
* capacitive like the LNA's. At 1 MHz it is resistive, so gate wiring, which lowers only the
* capacitive divisions, would move m there although the two units still match.
alter vfb_ip ac = 1
alter vfb_in ac = 1
alter vfb_qp ac = 1
alter vfb_qn ac = 1
ac lin 1 100meg 100meg
let gm_fb_ip = -real(i(vx_ip))*1000
let gm_fb_in = -real(i(vx_in))*1000
let gm_fb_qp = -real(i(vx_qp))*1000
let gm_fb_qn = -real(i(vx_qn))*1000
echo "gm_fb_ip_ms = $&gm_fb_ip"
echo "gm_fb_in_ms = $&gm_fb_in"
echo "gm_fb_qp_ms = $&gm_fb_qp"
echo "gm_fb_qn_ms = $&gm_fb_qn"

* ratio furthest from 1
let gm_lna = ($gm_lna_p + $gm_lna_n)/2
let m = gm_fb_ip/gm_lna
foreach unit gm_fb_in gm_fb_qp gm_fb_qn
  let ratio = $unit/gm_lna
  if abs(ratio - 1) > abs(m - 1)
    let m = ratio
  end
end
echo "m = $&m"
.endc
.end

* LNA transconductor unit of Cobafer
.subckt lna_gm in out vdd vss

* input coupling and self-bias
xcc in gate cap_cmim w=54.7u l=54.7u
* 4.5 pF against 0.5 pF of gate keeps the divider near 0.9 and the port near 0.45 pF
xrbias drain gate vss rppd w=0.5u l=23.1u b=0
* 12 kOhm; the inverter's gain shortens its tau with Cc to a few ns at start-up

* unit inverter in two halves, enable devices held on so that it matches the feedback unit
xhalf_a gate drain vdd vss vdd vss gm_half
xhalf_b gate drain vdd vss vdd vss gm_half

* output coupling into the RF node
xco drain out cap_cmim w=51.6u l=51.6u
* 4 pF, below 40 Ohm at 2.4 GHz against the quad

.ends lna_gm

* LNA transconductor unit of Cobafer
.subckt lna_gm in out vdd vss

* input coupling and self-bias
xcc in gate cap_cmim w=54.7u l=54.7u
* 4.5 pF against 0.5 pF of gate keeps the divider near 0.9 and the port near 0.45 pF
xrbias drain gate vss rppd w=0.5u l=23.1u b=0
* 12 kOhm; the inverter's gain shortens its tau with Cc to a few ns at start-up

* unit inverter
xmn drain gate source_n vss sg13_lv_nmos w=62u l=0.3u ng=62
* 15 mS at 1.2 mA at typical, L 0.3 um for the least corner spread of gm
xmp drain gate source_p vdd sg13_lv_pmos w=124u l=0.3u ng=62
* twice the nmos width puts the trip point near 0.54 V

* enable devices held on, so that the unit matches the feedback unit
xen source_n vdd vss vss sg13_lv_nmos w=86u l=0.13u ng=43
* about 10 Ohm, so that it barely degenerates the unit
xep source_p vss vdd vdd sg13_lv_pmos w=172u l=0.13u ng=43

* output coupling into the RF node
xco drain out cap_cmim w=51.6u l=51.6u
* 4 pF, below 40 Ohm at 2.4 GHz against the quad

.ends lna_gm

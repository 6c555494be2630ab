* Half of a transconductor unit of Cobafer
* The LNA and feedback units are each two halves, placed in common centroid.
.subckt gm_half gate out en enb vdd vss

* inverter
xmn out gate source_n vss sg13_lv_nmos w=31u l=0.3u ng=31
* 7.5 mS at 0.6 mA at typical, L 0.3 um for the least corner spread of gm
xmp out gate source_p vdd sg13_lv_pmos w=62u l=0.3u ng=31
* twice the nmos width puts the trip point near 0.54 V

* enable devices
xen source_n en vss vss sg13_lv_nmos w=44u l=0.13u ng=22
* about 20 Ohm, so that it barely degenerates the half
xep source_p enb vdd vdd sg13_lv_pmos w=88u l=0.13u ng=22

.ends gm_half

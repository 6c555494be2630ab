* Double-balanced 25% passive mixer quad, eight NMOS switches
* Serves the down quad and the up quad; the up quad swaps its IF pairs at the instance.

.subckt mixer_quad rf_p rf_n if_ip if_in if_qp if_qn g0 g90 g180 g270 vss
* 40 um in 2 um fingers gives about 40 Ohm on the 1.4 V plateau of the gate pulse. Wider
* switches load the RF node more than their resistance gains back in the open gain.
* Minimum length for the lowest gate charge per Ohm
* Phase 0
Xsw0p if_ip g0 rf_p vss sg13_lv_nmos w=40u l=0.13u ng=20
Xsw0n if_in g0 rf_n vss sg13_lv_nmos w=40u l=0.13u ng=20
* Phase 90
Xsw90p if_qp g90 rf_p vss sg13_lv_nmos w=40u l=0.13u ng=20
Xsw90n if_qn g90 rf_n vss sg13_lv_nmos w=40u l=0.13u ng=20
* Phase 180
Xsw180p if_in g180 rf_p vss sg13_lv_nmos w=40u l=0.13u ng=20
Xsw180n if_ip g180 rf_n vss sg13_lv_nmos w=40u l=0.13u ng=20
* Phase 270
Xsw270p if_qn g270 rf_p vss sg13_lv_nmos w=40u l=0.13u ng=20
Xsw270n if_qp g270 rf_n vss sg13_lv_nmos w=40u l=0.13u ng=20
.ends mixer_quad

* Bias of Cobafer: replica levels and the loop enable
.subckt bias fb_en en enb vbias_gm vcm_if vdd vss

* vbias_gm, shorted quarter unit
xmnb vbias_gm vbias_gm vss vss sg13_lv_nmos w=10u l=0.3u ng=10
xmpb vbias_gm vbias_gm vdd vdd sg13_lv_pmos w=20u l=0.3u ng=10
xcb vbias_gm vss cap_cmim w=36.5u l=36.5u
* 2 pF against the feedback gates' coupling

* vcm_if, a separate replica so the TIA reference stays quiet
xmnc vcm_if vcm_if vss vss sg13_lv_nmos w=10u l=0.3u ng=10
xmpc vcm_if vcm_if vdd vdd sg13_lv_pmos w=20u l=0.3u ng=10
xcc vcm_if vss cap_cmim w=36.5u l=36.5u

* loop enable
xmne1 enb fb_en vss vss sg13_lv_nmos w=1u l=0.13u
xmpe1 enb fb_en vdd vdd sg13_lv_pmos w=2u l=0.13u
xmne2 en enb vss vss sg13_lv_nmos w=1u l=0.13u
xmpe2 en enb vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends bias

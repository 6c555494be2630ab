* RF core of Cobafer: both LNA units, the four feedback units, both quads and the last LO stage
.include gm_half.spice
.include lna_gm.spice
.include gm_fb.spice
.include mixer_quad.spice
.include lo_driver.spice
.subckt rf_core rf_p rf_n tia_ip tia_in tia_qp tia_qn fb_ip fb_in fb_qp fb_qn
+ x_ip x_in x_qp x_qn y_ip y_in y_qp y_qn d0 d90 d180 d270 vgate vbias_gm en enb vdd vss

* LNA
xlna_p rf_p rfnode_p vdd vss lna_gm
xlna_n rf_n rfnode_n vdd vss lna_gm

* down quad
xdown rfnode_p rfnode_n tia_ip tia_in tia_qp tia_qn down0 down90 down180 down270 vss mixer_quad

* feedback units
xfb_ip fb_ip x_ip vbias_gm en enb vdd vss gm_fb
xfb_in fb_in x_in vbias_gm en enb vdd vss gm_fb
xfb_qp fb_qp x_qp vbias_gm en enb vdd vss gm_fb
xfb_qn fb_qn x_qn vbias_gm en enb vdd vss gm_fb

* up quad
* Each IF pair is swapped, because the TIA and the feedback unit both invert and the
* differential loop must be negative.
xup rfnode_p rfnode_n y_in y_ip y_qn y_qp up0 up90 up180 up270 vss mixer_quad

* last LO stage
xlo d0 d90 d180 d270 up0 up90 up180 up270 down0 down90 down180 down270 vgate vdd vss lo_driver

.ends rf_core

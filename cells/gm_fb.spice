* Feedback transconductor unit of Cobafer
.subckt gm_fb in out vbias en enb vdd vss

* compensated input divider
xcc in gate cap_cmim w=54.7u l=54.7u
* the LNA's Cc, so that both units see the same division
xrtop in gate vss rppd w=0.5u l=3.9u b=0
* 2.1 kOhm across Cc. R_top Cc equals R_bottom C_gate (0.64 pF with the Miller part at
* the HPF node), so the division is flat down to DC and adds no second high-pass.
xrbottom gate vbias vss rppd w=0.5u l=28.9u b=0
* 15 kOhm to vbias_gm

* unit inverter, the LNA's
xmn out gate source_n vss sg13_lv_nmos w=62u l=0.3u ng=62
xmp out gate source_p vdd sg13_lv_pmos w=124u l=0.3u ng=62

* enable devices
xen source_n en vss vss sg13_lv_nmos w=86u l=0.13u ng=43
xep source_p enb vdd vdd sg13_lv_pmos w=172u l=0.13u ng=43

.ends gm_fb

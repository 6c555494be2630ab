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

* unit inverter in two halves, the LNA's
xhalf_a gate out en enb vdd vss gm_half
xhalf_b gate out en enb vdd vss gm_half

.ends gm_fb

* Last LO stage, in the RF core next to the quads
* One inverter per phase drives the four switch gates of that phase (two per quad) through
* a MIM cap. The gate node rests at vgate through rppd and swings from about 0.5 V to 1.45 V.
* The MIM bottom plate (MINUS) goes to the inverter so that its substrate capacitance loads
* the inverter and not the gates.

.subckt lo_driver d0 d90 d180 d270 g0 g90 g180 g270 vgate vdd vss
* Phase 0
Xn0 o0 d0 vss vss sg13_lv_nmos w=38u l=0.13u ng=19 ; 20 ps gate edges, 20 to 80%, at typical
Xp0 o0 d0 vdd vdd sg13_lv_pmos w=76u l=0.13u ng=38 ; twice the NMOS for even edges
Xc0 g0 o0 cap_cmim w=23.5u l=23.5u ; 0.83 pF, about three times the gate load
Xr0 g0 vgate vss rppd w=1u l=12u b=0 ; 3.2 kOhm, tau 3.4 ns, 20 mV droop per pulse

* Phase 90
Xn90 o90 d90 vss vss sg13_lv_nmos w=38u l=0.13u ng=19
Xp90 o90 d90 vdd vdd sg13_lv_pmos w=76u l=0.13u ng=38
Xc90 g90 o90 cap_cmim w=23.5u l=23.5u
Xr90 g90 vgate vss rppd w=1u l=12u b=0

* Phase 180
Xn180 o180 d180 vss vss sg13_lv_nmos w=38u l=0.13u ng=19
Xp180 o180 d180 vdd vdd sg13_lv_pmos w=76u l=0.13u ng=38
Xc180 g180 o180 cap_cmim w=23.5u l=23.5u
Xr180 g180 vgate vss rppd w=1u l=12u b=0

* Phase 270
Xn270 o270 d270 vss vss sg13_lv_nmos w=38u l=0.13u ng=19
Xp270 o270 d270 vdd vdd sg13_lv_pmos w=76u l=0.13u ng=38
Xc270 g270 o270 cap_cmim w=23.5u l=23.5u
Xr270 g270 vgate vss rppd w=1u l=12u b=0
.ends lo_driver

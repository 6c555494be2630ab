* Last LO stage, in the RF core next to the quads
* Each phase has a driver for each quad, which drives the two switch gates of that phase
* through a MIM cap. The gate node rests at vgate through rppd and swings from about 0.5 V
* to 1.45 V. The MIM bottom plate (MINUS) goes to the driver so that its substrate
* capacitance loads the driver and not the gates.
*
* The down quad's driver is the weaker one, so its gates cross the switch threshold 6.5 to
* 11 ps after the up quad's (lo_chain). The RF node turns the loop gain by 18 to 26 degrees at fLO,
* more as the MOS slows, and this lead tracks that spread while the rotation network
* cancels the fixed part.

.subckt lo_driver d0 d90 d180 d270 up0 up90 up180 up270 down0 down90 down180 down270
+ vgate vdd vss

* Phase 0
Xnu0 ou0 d0 vss vss sg13_lv_nmos w=30u l=0.13u ng=15 ; 2.5 times the down driver
Xpu0 ou0 d0 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=30 ; twice the NMOS for even edges
Xcu0 up0 ou0 cap_cmim w=16.6u l=16.6u ; 0.42 pF, about three times the gate load
Xru0 up0 vgate vss rppd w=1u l=24.5u b=0 ; 6.4 kOhm, tau 2.7 ns
Xnd0 od0 d0 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ; 25 ps down-gate edges, 20 to 80%, and an 8.7 ps lag at typical
Xpd0 od0 d0 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
Xcd0 down0 od0 cap_cmim w=16.6u l=16.6u
Xrd0 down0 vgate vss rppd w=1u l=24.5u b=0

* Phase 90
Xnu90 ou90 d90 vss vss sg13_lv_nmos w=30u l=0.13u ng=15
Xpu90 ou90 d90 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=30
Xcu90 up90 ou90 cap_cmim w=16.6u l=16.6u
Xru90 up90 vgate vss rppd w=1u l=24.5u b=0
Xnd90 od90 d90 vss vss sg13_lv_nmos w=12u l=0.13u ng=6
Xpd90 od90 d90 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
Xcd90 down90 od90 cap_cmim w=16.6u l=16.6u
Xrd90 down90 vgate vss rppd w=1u l=24.5u b=0

* Phase 180
Xnu180 ou180 d180 vss vss sg13_lv_nmos w=30u l=0.13u ng=15
Xpu180 ou180 d180 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=30
Xcu180 up180 ou180 cap_cmim w=16.6u l=16.6u
Xru180 up180 vgate vss rppd w=1u l=24.5u b=0
Xnd180 od180 d180 vss vss sg13_lv_nmos w=12u l=0.13u ng=6
Xpd180 od180 d180 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
Xcd180 down180 od180 cap_cmim w=16.6u l=16.6u
Xrd180 down180 vgate vss rppd w=1u l=24.5u b=0

* Phase 270
Xnu270 ou270 d270 vss vss sg13_lv_nmos w=30u l=0.13u ng=15
Xpu270 ou270 d270 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=30
Xcu270 up270 ou270 cap_cmim w=16.6u l=16.6u
Xru270 up270 vgate vss rppd w=1u l=24.5u b=0
Xnd270 od270 d270 vss vss sg13_lv_nmos w=12u l=0.13u ng=6
Xpd270 od270 d270 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
Xcd270 down270 od270 cap_cmim w=16.6u l=16.6u
Xrd270 down270 vgate vss rppd w=1u l=24.5u b=0
.ends lo_driver

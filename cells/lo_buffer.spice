* LO pre-drivers and the vgate generator, outside the RF core
* Three inverters per phase, so d is the inverse of lo and the lo_driver stage restores it.
* The first stages have a fanout of 1.5 and the last one of two. At slow_hot a fanout-three
* chain never finishes an edge within the 104 ps pulse, and the pulse collapses.
*
* vgate is a share of vthresh, the gate level at which a replica switch finger with its
* source at vcm_if carries a fixed small current. A loop holds the replica at that
* current and drives the divider through a PMOS pass device. A plain diode-connected
* replica cannot feed the divider, because its gate sits only 70 mV below vdd at slow_cold.

.subckt lo_buffer lo_0 lo_90 lo_180 lo_270 d0 d90 d180 d270 vcm_if vgate vdd vss
* Phase 0
Xn0a a0 lo_0 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ; about 40 fF on the 50 Ohm LO source
Xp0a a0 lo_0 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
Xn0b b0 a0 vss vss sg13_lv_nmos w=15u l=0.13u ng=6 ; fanout 1.5
Xp0b b0 a0 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12
Xn0c d0 b0 vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; half the last stage
Xp0c d0 b0 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16

* Phase 90
Xn90a a90 lo_90 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
Xp90a a90 lo_90 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
Xn90b b90 a90 vss vss sg13_lv_nmos w=15u l=0.13u ng=6
Xp90b b90 a90 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12
Xn90c d90 b90 vss vss sg13_lv_nmos w=20u l=0.13u ng=8
Xp90c d90 b90 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16

* Phase 180
Xn180a a180 lo_180 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
Xp180a a180 lo_180 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
Xn180b b180 a180 vss vss sg13_lv_nmos w=15u l=0.13u ng=6
Xp180b b180 a180 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12
Xn180c d180 b180 vss vss sg13_lv_nmos w=20u l=0.13u ng=8
Xp180c d180 b180 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16

* Phase 270
Xn270a a270 lo_270 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
Xp270a a270 lo_270 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
Xn270b b270 a270 vss vss sg13_lv_nmos w=15u l=0.13u ng=6
Xp270b b270 a270 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12
Xn270c d270 b270 vss vss sg13_lv_nmos w=20u l=0.13u ng=8
Xp270c d270 b270 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16

* Bias current
Xrbias vdd bias vss rppd w=0.5u l=34u b=3 ; about 70 kOhm, 10 uA
Xmbias bias bias vss vss sg13_lv_nmos w=2.5u l=1u ng=1 ; long for mirror accuracy
Xmsink pass_gate bias vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 4 uA into the loop

* Replica loop
Xmreplica mirror vthresh vcm_if vss sg13_lv_nmos w=8u l=0.13u ng=4 ; four switch fingers at 0.5 uA/um
Xmdiode mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 ; weak inversion keeps the replica drain 0.1 V above vcm_if
Xmmirror pass_gate mirror vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1
Xmpass vthresh pass_gate vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 ; 200 uA with 50 mV across at slow_cold
Xccomp pass_gate vss cap_cmim w=20u l=20u ; 0.6 pF dominant pole, over 70 degrees margin
* Ccomp returns to vss, so the pass device starts on and vthresh rises with the supply. Tied
* to vdd it held the pass device off, and the 4 uA sink slewed vgate up in 200 ns at slow_cold.

* Share of the swing
Xrtop vthresh vgate vss rppd w=1u l=5u b=0 ; 1.35 kOhm
Xrbottom vgate vss vss rppd w=1u l=14u b=0 ; 3.7 kOhm, vgate at 0.73 of vthresh
Xcvgate vgate vss cap_cmim w=25u l=25u ; 0.95 pF against the ripple of the gate returns
.ends lo_buffer

* Magic's flat netlist of a made-up cell, written for the tests of layout/merge.py

.subckt cell in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.3u
X1 vss in out vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.3u
X2 out in vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.3u
X3 vss vss vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=1.5p ps=9u w=1u l=0.3u
X4 in out vss rppd l=10u w=0.5u
C0 out vss 1.5f
C1 in out 0.25f
C2 a_100_200# vss 3.2f $ **FLOATING
C3 a_100_200# in 0.04f
.ends

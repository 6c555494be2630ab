* Feedback high-pass of one I or Q pair of Cobafer
.subckt hpf x_p x_n y_p y_n vdd vss

* differential R
xrp x_p middle vss rppd w=1u l=5.6u b=0
* 1.5 kOhm each side, midpoint read by rx_closed as the common mode of x
xrn x_n middle vss rppd w=1u l=5.6u b=0

* series C into the up quad
xcp x_p y_p cap_cmim w=56.2u l=56.2u
* 4.7 pF puts the channel edge near 2.3 MHz at typical. The zero is set by this C against
* the HPF node and the up quad's baseband impedance together, not by R_hpf alone.
xcn x_n y_n cap_cmim w=56.2u l=56.2u

* common-mode shunt
* Each node carries a diode-connected inverter and an inverter driven from the other node, the
* common-mode load of Nauta's transconductor. For common mode both are diodes, with no sense
* network and so no lag up to the loop's peak at 200 to 500 MHz. For the differential signal
* their gm cancel and leave their output conductance, the differential load of a shunt whose
* gates sit at a common-mode node.
xndp x_p x_p vss vss sg13_lv_nmos w=53u l=0.3u ng=53
* 36 mS a node for common mode, 2.3 mA at typical, keeps cm_loop at most 0.46 at every crossing
xpdp x_p x_p vdd vdd sg13_lv_pmos w=106u l=0.3u ng=53
xncp x_p x_n vss vss sg13_lv_nmos w=54u l=0.3u ng=54
* One finger more than the diode. Its gm cancels the output conductance of the 23 fingers
* beyond the former 84, so the differential resistance at x stays within -1 to +5% of the
* former one at every corner and crossing (.ac of the node with its feedback units).
* The cancelling pair makes that resistance depend on the match of diode and cross devices,
* 2.3% one sigma in 40 mismatch draws at typical against 0.2% with gates at the midpoint.
xpcp x_p x_n vdd vdd sg13_lv_pmos w=108u l=0.3u ng=54
xndn x_n x_n vss vss sg13_lv_nmos w=53u l=0.3u ng=53
xpdn x_n x_n vdd vdd sg13_lv_pmos w=106u l=0.3u ng=53
xncn x_n x_p vss vss sg13_lv_nmos w=54u l=0.3u ng=54
xpcn x_n x_p vdd vdd sg13_lv_pmos w=108u l=0.3u ng=54

.ends hpf

* Feedback high-pass of one I or Q pair of Cobafer
.subckt hpf x_p x_n y_p y_n vdd vss

* differential R, common mode sensed at its midpoint
xrp x_p middle vss rppd w=1u l=5.6u b=0
* 1.5 kOhm each side
xrn x_n middle vss rppd w=1u l=5.6u b=0
xcsp x_p middle cap_cmim w=26u l=26u
* 1.0 pF across each R against about 1.35 pF of shunt gates, so the gates follow 0.7 of the
* common mode at 300 MHz, where the common-mode loop peaks at slow_cold. The differential
* signal sees this C too, and at 1.2 pF the share of hpf_clocked fell 3% at typical.
xcsn x_n middle cap_cmim w=26u l=26u

* series C into the up quad
xcp x_p y_p cap_cmim w=56.2u l=56.2u
* 4.7 pF puts the channel edge near 2.3 MHz at typical. The zero is set by this C against
* the HPF node and the up quad's baseband impedance together, not by R_hpf alone.
xcn x_n y_n cap_cmim w=56.2u l=56.2u

* common-mode shunt
* Each inverter takes its gate from the midpoint, so it sinks the common-mode current of
* its node and does not see the differential signal. The common-mode loop through the up
* quad is positive, and this shunt keeps most of that current out of it.
xsnp x_p middle vss vss sg13_lv_nmos w=84u l=0.3u ng=84
* 28 mS, twice the feedback unit. Its output conductance is part of the HPF node's R, so a
* change of size moves the channel edges.
xspp x_p middle vdd vdd sg13_lv_pmos w=168u l=0.3u ng=84
xsnn x_n middle vss vss sg13_lv_nmos w=84u l=0.3u ng=84
xspn x_n middle vdd vdd sg13_lv_pmos w=168u l=0.3u ng=84

.ends hpf

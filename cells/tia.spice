* IF transimpedance amplifier pair with common-mode feedback
* Every inverter uses the unit's finger (1 um n, 2 um p, L 0.3 um), so all trip points track vcm_if.
* Only the cross inverters of the output shunt carry one n finger more.

.subckt tia_half in out ctl vdd vss
* amplifier, 2 unit inverters
xn out in vss vss sg13_lv_nmos w=84u l=0.3u ng=84
xp out in vdd vdd sg13_lv_pmos w=168u l=0.3u ng=84
* Rf, 5.3 kOhm at typical. It was 3.9 kOhm on the schematic alone, and the drawn core's RF node
* and LO wiring took 1.5 to 3 dB of the open gain (doc/failures.rst).
xrf in out vss rppd w=2u l=40.7u
* Cf, 0.94 pF, a 29 MHz pole with Rf. A smaller Cf raises the common-mode transimpedance
* at 200 to 500 MHz, where the common-mode loop peaks, and speeds the pair's common-mode loop.
xcf in cz cap_cmim w=24.9u l=24.9u
* The triode in series with Cf puts a zero on the second pole of the CM loop, about 120 Ohm
* at typical, 220 Ohm slow and 68 Ohm fast. Keep it a MOS. A fixed resistor that helps the
* slow corners lifts the fast corner's loop gain near 2 GHz.
xrz cz vdd out vss sg13_lv_nmos w=28u l=0.3u ng=6
* CM injector, 10 fingers
xni in ctl vss vss sg13_lv_nmos w=10u l=0.3u ng=10
* The output shunt of tia_cmfb lowers the pair's common-mode gain near the loop's crossing,
* which leaves 54 degrees of margin at fast_cold with 10 fingers (tia_ac).
xpi in ctl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=10
.ends tia_half

.subckt tia_cmfb out_p out_n ctl ref vdd vss
* CM sense, 20 kOhm each
xrsp out_p cms vss rppd w=1u l=77.6u
xrsn out_n cms vss rppd w=1u l=77.6u
* sense bypass, 0.94 pF each
xcsp out_p cms cap_cmim w=25u l=25u
* The loop sees 0.92 of the output common mode above 20 MHz, against 0.75 with 0.34 pF.
* Larger caps load the outputs and raise the TIA's input impedance at 60 MHz.
xcsn out_n cms cap_cmim w=25u l=25u
* The 62 kOhm to vcm_if sets the resistive divider near the capacitive one (about 0.91),
* which removes a 20 MHz doublet and its slow step tail.
xrl cms ref vss rppd w=1u l=240u
* error inverter, its trip point is the reference
xne ctl cms vss vss sg13_lv_nmos w=19u l=0.3u ng=19
xpe ctl cms vdd vdd sg13_lv_pmos w=38u l=0.3u ng=19
* diode load, stage gain 3.8
xnd ctl gd vss vss sg13_lv_nmos w=5u l=0.3u ng=5
xpd ctl gd vdd vdd sg13_lv_pmos w=10u l=0.3u ng=5
* Gate resistor of the diode load, 1.1 kOhm. It makes the ctl node slightly inductive and
* moves its pole up. At 2 kOhm the fast corner's gain margin falls from 8 to 6 dB.
xrg ctl gd vss rppd w=1u l=4.2u

* common-mode shunt at the outputs
* Each output carries a diode-connected inverter and an inverter driven from the other
* output. For common mode both are diodes, so they sink the outputs' common-mode current with
* no sense network and cut the pair's common-mode transimpedance where the receiver's
* common-mode loop peaks. For the differential signal their gm nearly cancel. The outputs
* peak at about 40 mV a side with rx_closed's tones, far below the 0.15 V that compressed this
* form at the HPF node, and a DC sweep of the pair reads its transimpedance 0.13% low at
* 50 mV a side against 0.04% without the shunt.
xndp out_p out_p vss vss sg13_lv_nmos w=9u l=0.3u ng=9
* 9 fingers, 1.6 mA for both pairs at typical with the cross inverters
xpdp out_p out_p vdd vdd sg13_lv_pmos w=18u l=0.3u ng=9
xncp out_p out_n vss vss sg13_lv_nmos w=10u l=0.3u ng=10
* The cross inverter has one n finger more than the diode. Its gm cancels most of the output
* conductance of the other 18 fingers, so the TIA's input impedance at 10 MHz stays within 3%
* of the former TIA's and the in-channel gain with it. A whole extra inverter finger
* overcancels at slow_cold (doc/failures.rst). The cross inverter's trip point sits low, and
* the common-mode feedback takes up its extra 20 uA at typical.
xpcp out_p out_n vdd vdd sg13_lv_pmos w=18u l=0.3u ng=9
xndn out_n out_n vss vss sg13_lv_nmos w=9u l=0.3u ng=9
xpdn out_n out_n vdd vdd sg13_lv_pmos w=18u l=0.3u ng=9
xncn out_n out_p vss vss sg13_lv_nmos w=10u l=0.3u ng=10
xpcn out_n out_p vdd vdd sg13_lv_pmos w=18u l=0.3u ng=9
.ends tia_cmfb

.subckt tia in_p in_n out_p out_n vcm_if vdd vss
xhp in_p out_p ctl vdd vss tia_half
xhn in_n out_n ctl vdd vss tia_half
xcm out_p out_n ctl vcm_if vdd vss tia_cmfb
.ends tia

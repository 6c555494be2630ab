* IF transimpedance amplifier pair with common-mode feedback
* Every inverter uses the unit's finger (1 um n, 2 um p, L 0.3 um), so all trip points track vcm_if.

.subckt tia_half in out ctl vdd vss
* amplifier, 2 unit inverters
xn out in vss vss sg13_lv_nmos w=84u l=0.3u ng=84
xp out in vdd vdd sg13_lv_pmos w=168u l=0.3u ng=84
* Rf, 3.9 kOhm at typical, for 1 dB of margin on the open gain at slow_hot
xrf in out vss rppd w=2u l=29.9u
* Cf, 1.27 pF, a 29 MHz pole with Rf. A smaller Cf raises the common-mode transimpedance
* at 200 to 500 MHz, where the common-mode loop peaks, and speeds the pair's common-mode loop.
xcf in cz cap_cmim w=29u l=29u
* The triode in series with Cf puts a zero on the second pole of the CM loop, about 120 Ohm
* at typical, 220 Ohm slow and 68 Ohm fast. Keep it a MOS. A fixed resistor that helps the
* slow corners lifts the fast corner's loop gain near 2 GHz.
xrz cz vdd out vss sg13_lv_nmos w=28u l=0.3u ng=6
* CM injector, 8 fingers
xni in ctl vss vss sg13_lv_nmos w=8u l=0.3u ng=8
xpi in ctl vdd vdd sg13_lv_pmos w=16u l=0.3u ng=8
.ends tia_half

.subckt tia_cmfb out_p out_n ctl ref vdd vss
* CM sense, 20 kOhm each
xrsp out_p cms vss rppd w=1u l=77.6u
xrsn out_n cms vss rppd w=1u l=77.6u
* sense bypass, 0.34 pF each
xcsp out_p cms cap_cmim w=15u l=15u
xcsn out_n cms cap_cmim w=15u l=15u
* The 21 kOhm to vcm_if sets the resistive divider near the capacitive one (about 0.7),
* which removes a 20 MHz doublet and its slow step tail.
xrl cms ref vss rppd w=1u l=80u
* error inverter, its trip point is the reference
xne ctl cms vss vss sg13_lv_nmos w=19u l=0.3u ng=19
xpe ctl cms vdd vdd sg13_lv_pmos w=38u l=0.3u ng=19
* diode load, stage gain 3.8
xnd ctl gd vss vss sg13_lv_nmos w=5u l=0.3u ng=5
xpd ctl gd vdd vdd sg13_lv_pmos w=10u l=0.3u ng=5
* Gate resistor of the diode load, 1.1 kOhm. It makes the ctl node slightly inductive and
* moves its pole up. At 2 kOhm the fast corner's gain margin falls from 8 to 6 dB.
xrg ctl gd vss rppd w=1u l=4.2u
.ends tia_cmfb

.subckt tia in_p in_n out_p out_n vcm_if vdd vss
xhp in_p out_p ctl vdd vss tia_half
xhn in_n out_n ctl vdd vss tia_half
xcm out_p out_n ctl vcm_if vdd vss tia_cmfb
.ends tia

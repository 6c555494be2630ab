Design failures
===============

Each entry is a failure met while designing Cobafer, with its cause and the fix.

Unit current counted twice
--------------------------
The first characterisation of the unit inverter read 1.85 mA for the 42/84 um unit, so the
first budget gave the LNA and feedback units twice their real current. The deck summed the
supply current of the unit and of its shorted replica. The units bench now reads each
current on its own (0.93 mA for 42/84 um at typical).

Replica node moved by the bench
-------------------------------
The feedback unit read 2.4 mS at 1 MHz against 10 mS at 1.2 GHz, which looked like a
missing compensation of its input divider. The bench referred its test source and the held
output to vcm_if, a replica node of about 300 Ohm, and the output current moved that node
and with it the input. Both benches now refer to an ideal copy of vcm_if.

Common mode oscillates without common-mode control
--------------------------------------------------
The first whole receiver, run at typical with a TIA without common-mode feedback, oscillated
in common mode at 35 to 40 MHz with 0.8 V peak to peak at the feedback outputs, while the
differential loop held. The loop is positive for common mode, and the common-mode shunt of
7 mS per node left a common-mode loop gain of 1.95 at 35 MHz (cm_loop.sp, typical). The
shunt was doubled and the TIA carries a common-mode feedback loop.

A placeholder common-mode loop in the TIA oscillated on its own at 260 MHz, with the
receiver's loop open. Its error amplifier had a gain of about 40 through the 40 MHz TIA
pole and no compensation. The TIA's common-mode loop is now designed for a phase margin.

Channel too wide with 3 pF in the HPF
-------------------------------------
The differential step of rx_step crept to its final value with a time constant of 28 ns at
typical, which puts the channel edge near 5.7 MHz, above the 4.0 MHz limit. The HPF's R is
not R_hpf alone but R_hpf in parallel with the output resistance of the feedback unit and
of the common-mode shunt (about 0.44 kOhm), so the zero sat near 45 MHz. C_hpf went from 3
to 6.6 pF, and a shortened step run then read 63 ns, an edge of 2.5 MHz.

vgate late at start-up
----------------------
rx_open read 7.2 dB at slow_cold against 19.2 dB at typical. The switches did not conduct
until about 150 ns, because vgate rose only as fast as the 4 uA sink of its replica loop
could slew the 0.6 pF compensation capacitor, which returned to vdd and so held the pass
device off at power-up. The capacitor now returns to vss, and on the schematic vgate is
within 20 mV of its final value 17 ns after the supply ramp at slow_cold. The gates peak at
1.55 V from power-up, where the late vgate had let the first pulses reach 1.72 V, above the
1.65 V that thin oxide allows (benches/blocks/lo_chain.sp). rx_open then read its tones from 200 to
300 ns.

Overshoot read from a misplaced plateau
---------------------------------------
The first corner run of rx_step read 52% at typical and 558% at slow_cold on responses that
jump to about 4 mV within 2 ns and then creep smoothly to 60 mV, with no ringing at all.
The fast part was read against the plateau of one exponential fitted to the whole creep and
taken back to the step, but the creep holds more than one time constant, so that plateau
was off by a few percent of the final value, as much as the plateau itself. The creep under
the fast part is now fitted over 30 ns after a 15 ns delay, which reads the same responses
at 0.1 to 0.5%. tests/test_step.py holds the two-time-constant case.

Common-mode shunt behind a slow sense
-------------------------------------
The common-mode loop peaked at 0.75 at ss, -40 C, 1.14 V with bcs passives (cm_loop.sp).
The shunt inverters took their gates from the midpoint of the R_hpf pair, where 0.75 kOhm
and the 0.7 pF bypass capacitors faced about 1 pF of gates, so at 200 to 260 MHz the gates
followed only 0.64 to 0.67 of the common mode and the shunt lost a third of its conductance
where the path through C_hpf into the TIAs is strongest. The shunt is now cross-coupled, a
diode-connected inverter and an inverter driven from the other node on each side, which
needs no sense network. At the same current the worst crossing read 0.55, and 0.46 once
enlarged.

Enlarged cross-coupled shunt loaded the differential node
---------------------------------------------------------
Equal diode and cross devices of 48 to 50 fingers cut the differential resistance at the
feedback outputs by 4.5 to 9%, because their added output conductance is a differential
load. One more cross finger than diode fingers cancels it to within -1 to +5% of the
resistance of the former shunt.

Faster TIA common-mode loop bought little
-----------------------------------------
Injectors of 10 to 12 fingers cut the common-mode loop's peak by only 10 to 20%, while the
TIA loop's phase margin fell to 33 to 50 degrees at fast_cold and its crossing reached the
TIA's own second pole near 1 GHz. Between 10 MHz and 1 GHz the TIA pair's common-mode
transimpedance is one over its loop transconductance, so the in-band transimpedance and the
crossing move together. The injectors were left at 8 fingers.

Cross-coupled shunt compressed the in-channel signal
----------------------------------------------------
With the cross-coupled common-mode shunt, rx_closed at typical read the +1 MHz gain 1.1 dB
higher with its eight in-channel tones at -55 dBm than at -65 dBm, and its channel fit left
0.25 dB rms. The HPF nodes carry the in-channel signal times gm_F R_x, about 6.6, because the
HPF blocks it there, so these tones swing each node by about 0.3 V. The shunt's extra cross
finger cancels the output conductance of the other 106 fingers at small signal, but that
conductance falls with the drain voltage, and a DC sweep of the node read its differential
resistance 15% low at 0.15 V a side, against 4% for the midpoint-driven shunt. The
midpoint-driven shunt is back. It reads 0.03 dB rms at -55 dBm, and gains within 0.15 dB of the
cross-coupled shunt at -65 dBm (rx_closed at typical, schematic, on both shunts).

LO delay of two inverters overshot the turn
-------------------------------------------
The first channel centring fed the down quad's driver from two small inverters behind the
up quad's, to turn the loop gain back by delaying the down quad's LO. A short transient of
the LO buffer, the split driver and both quads read a lead of 69 ps at typical, and still
41 ps with fanout-one stages, against the 20 to 30 ps that the turn asks for. Two inverter
delays cannot come under about 40 ps here, and one alone inverts the pulse.

A weak stage collapsed the down quad's pulse
--------------------------------------------
With one inverter per quad between the LO buffer and the drivers, a down-quad inverter at
fanout 3.3 lagged the up quad's by 25 ps at typical, but at slow_hot it no longer finished
its edges within the 104 ps pulse. The down gates peaked at 1.35 V against 1.53 V, their
on-time fell from 24% to 17%, and the lag shrank to 19 ps. A series transmission gate
failed the same way. The lag now comes from a weaker down driver alone (0.4 of the up
driver), which keeps both on-times within 1% of each other.

Rotation network alone widened the spread of the turn
-----------------------------------------------------
The rotation network alone with k = 0.66 read the settled Q/I angle of rx_step at -6.1 deg
at fast_cold and +5.7 deg at slow_hot, a spread of 11.8 deg against the 8.1 deg of the turn
it cancels. The cross current enters the TIA input, where it divides between the TIA's
closed-loop input impedance Rf/(1 + a) and the quad side, and Rf/(1 + a) is largest at
slow_hot, where the turn is largest. The weaker down driver's lead, which grows as the MOS
slows, takes back part of that spread.

Diode and cross devices beside the midpoint-driven shunt
--------------------------------------------------------
Half of each HPF node's shunt, 42 of its 84 fingers, was rebuilt as a diode-connected inverter
and an inverter driven from the other node, 21 fingers each. This kept the current and the
node's differential resistance, and the common-mode loop at slow_cold fell from 0.73 to 0.58
(cm_loop.sp), because that half needs no sense. A DC sweep of the node with its feedback
units at typical read the differential resistance 6.4% low at 0.15 V a side and 13% low at
0.2 V, against 1.0% and 2.0% for the midpoint-driven shunt. The gates of these devices swing
with the in-channel signal, and over 0.15 V an inverter's current is far from linear in its
gate voltage, so the pair compresses even with equal fingers and no cancelling finger. The
HPF shunt stays midpoint-driven, and the common-mode loop is now cut at the TIA outputs, which
swing far less.

Output shunt behind a capacitive sense
--------------------------------------
A midpoint-driven common-mode shunt of 21 fingers at each TIA output, with its gates at the
CMFB sense node, cut the common-mode loop at slow_cold only from 0.73 to 0.66. Its gates
doubled the load of the 0.34 pF bypass, and the divider passes only 0.73 of the output
common mode. With the bypass at 2.6 pF, the divider at 0.95, 9-finger injectors and a 1.2 pF
HPF bypass the loop read 0.44, but that bypass loads each output for the differential
signal. It raised the real part of the TIA's input impedance at 60 MHz from 104 to 152 Ohm
and cut the share of hpf_clocked at typical from 0.964 to 0.932. The output shunt is now a
diode and cross pair, which needs no sense, and the bypass is 0.94 pF, which leaves that
impedance at 119 Ohm.

Output shunt that moved the in-channel gain
-------------------------------------------
With 10 diode and 10 cross fingers a side, the output conductance of the TIA output shunt
raised the TIA's input impedance at 10 MHz by 14% at typical. rx_closed at typical read the
in-channel gains up to 0.45 dB low, the rejection 0.48 dB low and the lower channel edge 6%
high (with a 0.94 pF HPF bypass). One more cross inverter finger overcancels instead, because
gm over output conductance is 32 at slow_cold against 27 at typical. That pair read the input
impedance at 10 MHz 5% below the former TIA's, the gains up to 0.2 dB high, and the zero of
hpf_clocked at slow_cold 4.8% low. The cross inverter now has one n finger more than the
diode and no extra p finger. The input impedance at 10 MHz stays within 3% of the former
TIA's, rx_closed reads the in-channel gains within 0.1 dB, and the zero at slow_cold is 4.0%
low.

Common-mode shunt at the HPF outputs
------------------------------------
A midpoint-driven shunt at the HPF outputs y, 11 fingers per node with its own 20 kOhm and
1.2 pF sense, read the common-mode loop at slow_cold at 0.61 (cm_loop.sp). But every device
at y loads the HPF outputs, whose impedance the idle up quad presents to the RF node, and the
AC part of hpf_clocked at typical read their capacitance 6.9 pF against 4.7 pF and r_x_off
5% high. A first sense that took its DC from the HPF midpoint made the shunt a
transconductance from x to y below the sense corner, and the loop peaked at 1 MHz. No shunt
sits at y.

Extracted core simulated finger by finger
-----------------------------------------
Magic extracts every finger of a generated transistor as a device of its own, so the drawn
core came out with 1,908 MOS devices against 80 on the schematic. The receiver benches
are bound by device evaluation, so that netlist would have multiplied their CPU time many
times over. make layout now writes its own capacitance netlist from a flat copy of the core,
and layout/merge.py joins the fingers of each transistor into one device with ng fingers and
the sum of their junction areas, as the schematic writes it. The kit's models scale the
mismatch of a device by its whole area, so a joined device draws the same spread as the
schematic's. signoff/rf_core.toml and signoff/cobafer.toml name this netlist as the
extraction, and the LVS of rf_core compares it with the schematic.

Probes lost their nets in the extracted core
--------------------------------------------
The benches probe inner nets of the core (the gates of the six units, the RF nodes), which
the receiver benches reach through rx_top as xrx.xcore.xlna_p.gate. Magic named those nets
after the labels that the generators put on their terminals (lna_p_b_mp.G), and core_ratio and
rx_closed stopped with "no such vector". The flat copy that is extracted now loses the
generators' labels and gets the ports and the schematic's inner names (xlna_p.gate) as its
only labels, and core_ratio holds the core one level down, as the receiver benches do.

Floating nodes at the rppd bodies
---------------------------------
The extracted netlist carried one node per rppd that only capacitors touched, the body of
the resistor, so the operating point of core_ratio needed gmin stepping and converged only
through the transient fallback. The kit's rppd model holds the body capacitance already.
make layout drops every capacitor on those eighteen nodes and stops if any other floating
node appears.

m moved with the gate wiring
----------------------------
core_ratio first read the feedback unit at 1 MHz, where its input divider is resistive, and
the LNA unit at 2.4 GHz, where its divider is capacitive. On the extracted core m came to
1.057 to 1.103 (limit 1.1), because the 150 fF of wiring on each unit's gate lowered only the
LNA's capacitive division. Both units are now read where their dividers are capacitive, the
feedback unit at 100 MHz, the offset of the iip3 row's first tone, and m reads 1.063 to 1.081
over the corners and ten mismatch samples (signoff/rf_core.toml, the core at commit 23f04fe).

LO swing lost in the first drawing of the LO stage
--------------------------------------------------
The first drawing ran the four LO inputs as parallel Metal3 buses at 0.7 um pitch along the
whole driver row. Inside the core each carried 76 to 94 fF, 23 fF of it to each neighbouring
phase, which falls while its neighbour rises, and d0 carried 22.8 fF to vgate. Each switch
gate carried 43 to 45 fF against the 15 fF assumed. rx_open at slow_hot read 5.66 dB (that
layout extracted as at commit 492186f), and a run that saved the gates showed the down
quad's gate at phase 0 swinging 0.60 to 1.03 V against 0.45 to 1.43 V on the schematic. The
up and down drivers of each phase now stand side by side on one short input link with one
pin, the gate branches run on Metal5, and the switches and drivers take their gate contacts
on one side. The LO inputs carry 25 fF with nothing to each other, the gate nodes 29 to
32 fF, the RF nodes 122 fF against 157, and rx_open at slow_hot read 13.33 dB.

A netlist merged by Magic's own `ext2spice merge`, which gives the merged device the
junction areas of one finger times m, had read -9 dB there, because that finger was an edge
finger with a whole column to itself. layout/merge.py sums the areas of the fingers instead.

gain_open lost with the core drawn
----------------------------------
With the LO stage redrawn and Rf still 3.9 kOhm, the extracted core read gain_open at 19.21,
15.32, 13.33 and 23.21 dB at typical, slow_cold, slow_hot and fast_cold (`signoff run` at
commit 492186f), against 20.90, 17.54, 16.34 and 24.68 on the schematic (CI of commit
9f7c3f4). To find where the gain went, rx_open was run at slow_hot on the extracted netlist
with one group of capacitors taken out at a time:

.. list-table::
   :header-rows: 1

   * - Capacitors taken out
     - gain_open at slow_hot
   * - none
     - 13.33 dB
   * - RF node to the IF nets (source to drain inside the switches)
     - 14.31 dB
   * - RF node to the supplies
     - 13.63 dB
   * - switch gates to the supplies
     - 13.88 dB
   * - switch gates to other nets
     - 13.82 dB
   * - the six unit gates
     - 13.77 dB

Most of it comes with the generators' finger layout, which the schematic's devices do not
carry. Three attempts were made:

1. The LO stage redrawn, as in the entry above: gain_open at slow_hot from 5.66 to 13.33 dB.
2. The LO coupling capacitors 20 um instead of 16.6 um, in the extracted netlist: 13.60 dB.
   Drivers 1.33 times wider: 12.82 dB, and both: 13.16 dB, since the down quad's lag moves
   with the drive. Not taken.
3. Rf 5.3 instead of 3.9 kOhm, with Cf scaled to keep the 29 MHz pole and the rotation
   network's k rising with Rf to 0.73: rx_open read 14.97 dB at slow_hot, 17.03 at slow_cold
   and 24.83 at fast_cold, and rx_closed at fast_cold kept its edges at 2.13 and 2.19 MHz and
   gain_50m at 2.18 dB. Taken (commit 21f8d70).

A larger Rf would lift slow_hot further, but it raises To by the same factor at fast_cold,
where the drawn core costs least, and narrows the channel there.

gain_open at slow_hot stays about 1 dB short and stands on the pending list with its figure.

TIA common-mode margin lost with the smaller Cf
-----------------------------------------------
Cf 0.94 pF, which kept the 29 MHz pole with Rf 5.3 kOhm, sped the TIA pair's common-mode
loop. tia_ac read its phase margin at 39.4 deg at fast_cold and cm_loop 0.511 at slow_cold
(CI of commit e2239d6). A run with Cf back at 1.27 pF, a 24 MHz pole, and the rotation
network's capacitors at 0.93 pF to keep k at 0.73 (a CI run on a clean clone, not kept) read
53.2 deg and 0.45, but it cost the open gain about 0.9 dB (20.03, 16.04, 14.02 and 24.20 dB at
typical, slow_cold, slow_hot and fast_cold) and put edge_high_transistors at 1.596 MHz at
slow_cold, under its 1.6 MHz. That run took 29.7 minutes and 177.6 CPU-minutes on eight cores.
Cf stays at 0.94 pF, and both rows stand on the pending list.

Open gain lost with a 50% LO
----------------------------
A four-phase LO of 50% duty, as a divide-by-two quadrature divider gives, was run at typical
on the extracted core with the loop open, a 100 Ohm differential source, IF loads of 1 pF and
10 kOhm and a tone at fLO + 20 MHz. The open gain fell under the 16 dB of gain_open, which the
25% pulses meet there. The LO buffers are plain inverter chains, so the switches get the duty
cycle that arrives at the LO pins, and the gain budget rests on the down-conversion factor of
25% four-phase switching. The README now states the LO inputs' form under the block diagram.
That run is not a bench of the project, so no figure of it is given.

Both channel edges under 1.6 MHz at ss, -40 C, 1.26 V
------------------------------------------------------
The closed receiver on the extracted core was run at ss, -40 C, 1.26 V with wcs passives, with
1 mV tones at +-0.5 to +-12 MHz and at +50 MHz from a 100 Ohm differential source, the 25% LO
through 50 Ohm and IF loads of 1 pF and 10 kOhm. Both -3 dB edges, above and below the LO,
fell under the 1.6 MHz of edge_low and edge_high, while the rejection held. At 1.26 V the units
carry more gm than at slow_cold, so To rises and the channel narrows, and at slow_cold the edge
above the LO already sits just above 1.6 MHz. rx_closed has not been run at that crossing, so
no figure is given. No fix is made yet, and the crossing stands on the pending list
(crossing_edges).

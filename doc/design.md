# Cobafer design

## The receiver

The LNA is a pair of unit inverters, one per side, each behind its own input capacitor Cc.
Each drives its RF node through Co, so the RF node has no DC path other than the switches.
A double-balanced 25% four-phase quad commutates the RF node current into four TIAs (I+,
I-, Q+, Q-), each an inverter with Rf and Cf. Four feedback units, the same unit inverter
behind the same Cc, sense the TIA outputs. Their current goes into the HPF node, where
R_hpf takes the wanted channel and C_hpf passes the rest to the up quad. The up quad is the
down quad with each IF pair swapped, because the TIA and the feedback unit both invert and
the differential loop must be negative. A rotation network between the two TIA pairs and a
down-quad LO that lags the up quad's turn the loop gain back at fLO (section "Channel
centring").

| Block | File | Circuit | Size at typical |
|---|---|---|---|
| LNA unit | cells/lna_gm.spice, cells/gm_half.spice | two halves of inverter 31/62 um, L 0.3 um, Cc 4.5 pF, 12 kOhm self-bias, Co 4 pF, enable devices held on | 15.3 mS, 1.22 mA |
| Feedback unit | cells/gm_fb.spice | the LNA unit, Cc 4.5 pF with 2.1 kOhm across it and 15 kOhm to vbias_gm, enable devices on fb_en | 15.1 mS at 1 MHz |
| Quads | cells/mixer_quad.spice | 8 NMOS 40 um, L 0.13 um | 36 Ohm on (down quad) |
| Last LO stage | cells/lo_driver.spice | per phase an up-quad inverter 30/60 um and a down-quad inverter 12/24 um, each with 0.42 pF MIM into its gates and 6.4 kOhm to vgate | down quad 8.7 ps behind the up quad |
| LO pre-drivers and vgate | cells/lo_buffer.spice | three inverters per phase, vgate from a replica switch held at 4 uA | 9.0 mA with the last stage |
| TIA pair | cells/tia.spice | inverter 84/168 um, Rf 5.3 kOhm, Cf 0.94 pF, a common-mode loop and a diode and cross common-mode shunt at the outputs per pair | 29 MHz pole, 5.5 mA a pair |
| Rotation network | cells/rotation.spice | 7.3 kOhm with 0.68 pF from each IF pin into a TIA input of the other pair | k = 0.73 |
| HPF | cells/hpf.spice | 1.5 kOhm from each side to a midpoint bypassed by 1.0 pF, 4.7 pF in series, common-mode shunt 84/168 um per side | channel edges 2.1 and 2.3 MHz |
| Bias | cells/bias.spice | shorted quarter units for vbias_gm and vcm_if, two inverters for fb_en | 0.5 mA |
| Core and top | cells/rf_core.spice, cells/rx_netlist.spice, cells/rx_top.spice | the blocks, the 100 Ohm termination and estimated wire loads between the blocks, the core drawn (section "RF core layout") | |

The figures at typical come from the block benches (units, lo_chain, tia_ac, rotation) and
rx_closed, run with signoff sim on the schematic before the core was drawn, when Rf was
3.9 kOhm and Cf 1.27 pF.

Every self-biased node sits at the trip point of its own inverter, about 0.54 V at
typical. The RF node and the TIA inputs sit at the TIA's trip point, the TIA outputs at
vcm_if through the TIA's common-mode loop, and the feedback outputs at the trip point of
the common-mode shunt. Because the LNA and the feedback units are AC-coupled at both ends
and the HPF blocks DC, no two self-biased blocks share a node at DC.

## Common-mode control

The differential loop is negative, but the common-mode loop is positive whatever the up
quad does, because no swap changes the common mode. The common-mode current of the
feedback units reaches the RF nodes at baseband with no conversion loss, comes back into
all four TIA inputs and returns to the feedback inputs with a gain of about 2 at typical
when nothing stops it. The first whole receiver oscillated in common mode at 35 to 40 MHz
for that reason (doc/failures.rst).

Two measures hold it down. The HPF senses the common mode of its two nodes at the midpoint
of the R_hpf pair and drives a shunt inverter on each node from there, so the shunt sinks
the common-mode current and leaves the differential signal alone. A 1.0 pF MIM across each
R_hpf lets the shunt gates follow about 0.7 of the common mode at 300 MHz, where R_hpf and
the gates alone would let them follow less. Each TIA pair then carries a common-mode loop with a gain
of 10 to 21, which cuts its common-mode transimpedance at 35 MHz to 0.05 to 0.11 of the
differential one (tia_ac.sp on the schematic, fast_cold to slow_hot).

benches/blocks/cm_loop.sp reads the common-mode loop gain in .ac, with each quad replaced by
its average conductance (G_sw/4 between every RF node and every IF node), which holds for
the common mode well below the LO. The loop peaks where its phase crosses zero, near 200
to 500 MHz, above the band of the TIA's common-mode loop. There the HPF shunt's gates follow
only part of the common mode, so a third measure cuts the loop at the TIA outputs: each
output carries a diode-connected inverter and an inverter driven from the other output,
which are both diodes for common mode and nearly cancel for the differential signal. The
outputs swing only about 45 mV a side, so this form does not compress there as it did at
the HPF nodes. The HPF sense bypass is 1.0 pF and the TIA's 0.94 pF.

On the schematic the loop peaks at 0.30 to 0.44 over the four corners (0.44 at slow_cold)
and at most 0.48 over the sixteen crossed corners (ss, -40 C, 1.14 V with bcs passives),
with the TIA's common-mode loop keeping at least 54 degrees of phase margin (signoff sim of
cm_loop and tia_ac at the corners and crossings).

## Channel centring

The RF node is the LNA unit's output through Co against the off switches of both quads and
40 fF of wire. benches/blocks/rf_node.sp reads it in .ac at fLO as 939 Ohm against 367 fF at
typical, 632 Ohm to 1.49 kOhm over the corners. Its pole turns the loop gain by 18 to 26
degrees at fLO, more as the MOS slows, because the quad and TIA impedance that it meets
grows. A turned loop gain leans the channel: in the first cut the gain at -2 MHz stood 2.3
to 3.4 dB above the gain at +2 MHz.

Two parts turn it back. The rotation network feeds k = Rf/Rx = 0.535 of each IF pair's
output into the other pair's TIA inputs, which turns I + jQ by a fixed angle, since Rf and
Rx are both rppd and Cf and Cx both MIM. The cross current divides at the TIA input between
the TIA's closed-loop input impedance and the quad side, so the angle that it buys falls at
slow_hot, where the turn is largest. The down quad's LO driver is 0.4 of the up quad's, so
its gates lag by 8.7 ps at typical and 11.1 ps at slow_hot (lo_chain), and this lag grows
as the MOS slows.

| Corner | Settled Q/I angle (rx_step) | Tilt +2/-2 MHz | Edge below | Edge above | Gain at +50 MHz |
|---|---|---|---|---|---|
| typical | 0.23 deg | 0.13 dB | 2.18 MHz | 2.25 MHz | -0.91 dB |
| slow_cold | 3.17 deg | 0.31 dB | 1.92 MHz | 1.79 MHz | -3.30 dB |
| slow_hot | 6.56 deg | 0.81 dB | 2.51 MHz | 2.07 MHz | -2.93 dB |
| fast_cold | 3.75 deg | 0.75 dB | 2.12 MHz | 2.55 MHz | 2.13 dB |

All figures are transistor figures of the schematic from the CI run of commit 9f7c3f4, with
k = 0.535. The edges come from a first-order loop with a turned gain fitted to the tones at
+1 and at +-2, +-3 and +-4 MHz of rx_closed. The angle spreads over 10 to 11 degrees across
the corners. At k = 0.56 it read 4.6 deg at slow_hot and -6.1 deg at fast_cold, so no k
holds every corner within 5 degrees, and qi_angle stays on the pending list. The tilt meets
its 1 dB at every corner.

The drawn core has 122 fF on each RF node against the 40 fF assumed above, and it turns the
loop further as the MOS slows. With Rf 5.3 kOhm, which raises k to 0.73, the extracted core
reads (signoff run at commit 21f8d70):

| Corner | Settled Q/I angle | Tilt +2/-2 MHz | Edge below | Edge above | Gain at +50 MHz |
|---|---|---|---|---|---|
| typical | 4.77 deg | 0.71 dB | 2.30 MHz | 1.96 MHz | -0.79 dB |
| slow_cold | 9.47 deg | 1.35 dB | 2.25 MHz | 1.64 MHz | -3.01 dB |
| slow_hot | 15.22 deg | 1.99 dB | 3.30 MHz | 2.00 MHz | -2.49 dB |
| fast_cold | 0.29 deg | 0.08 dB | 2.13 MHz | 2.19 MHz | 2.18 dB |

The turn now spreads over 15 deg, so neither the tilt at the slow corners nor the angle can
be centred by k alone. Both stand on the pending list.

## Design centre

The centre was chosen with the loop equations of model/cobafer_rx.sv, which follow
sections IV-A and IV-B of the active feedback receiver paper with the I and Q round trip
(2 A_mix^2 = 0.405), the RF node impedance Zo(w), the finite TIA gain, the rotation network
and the lead of the up quad's LO. `make centre` runs the block benches of the schematic at
the four corners (units, tia_ac, lo_chain, rf_node, rotation and hpf_clocked, the last a
clocked transient of the HPF with the up quad that reads its share and zero) and feeds
their figures to the equations.

Run of `make centre` at commit 9f7c3f4 (loop equations fed with the schematic's block benches):

| Corner | To | Turn | Open gain at +20 MHz | Gain at +50 MHz | Rejection | Edge below | Edge above | Tilt +2/-2 MHz |
|---|---|---|---|---|---|---|---|---|
| typical | 17.9 | 3.0 deg | 24.10 dB | 2.92 dB | 23.04 dB | 2.08 MHz | 2.27 MHz | 0.39 dB |
| slow_cold | 14.2 | 1.6 deg | 20.79 dB | 1.06 dB | 22.00 dB | 1.80 MHz | 1.89 MHz | 0.20 dB |
| slow_hot | 12.3 | -2.4 deg | 19.85 dB | 1.57 dB | 20.89 dB | 2.31 MHz | 2.15 MHz | -0.31 dB |
| fast_cold | 22.6 | 6.5 deg | 27.68 dB | 5.14 dB | 23.88 dB | 2.08 MHz | 2.56 MHz | 0.87 dB |

These are figures of the loop equations, not of the transistors. Against the CI run of the
same commit, their edges fall within 0.2 MHz of the fitted transistor edges, but they read
the open gain 3.0 to 3.5 dB and the gain at +50 MHz 3.0 to 4.5 dB above rx_open and rx_closed.
That gap is open for the model bench to close, and the centre was set on the transistors.

The unit at L = 0.3 um moves its gm by 0.68 to 1.49 over the corners, and the rppd of Rf by
0.89 to 1.11, so To spans 13 to 24. The binding figures are gain_open at slow_hot, which
wants To high, and gain_50m at fast_cold, which approaches the out-of-channel limit as To
grows. In the CI run of commit 9f7c3f4 they read 16.34 dB (limit 16) and 2.13 dB (limit 3), so neither has
the 1 dB of margin that the drawn core is to leave room for.

A constant-gm reference would hold To over the MOS corners. It was weighed and not built:
the reference and its mirror need about 0.1 V under the unit inverter, and the units bench
reads the unit's gm at ss and -40 C as 10.1 mS at 1.14 V against 6.7 mS with 0.1 V less
supply. That third of the gm would cost gain_open more at slow_cold than the reference wins
back at fast_cold.

## Start-up

The supply ramps in 20 ns. Each coupling capacitor settles through its bias resistor within
the start-up limit: the LNA's Cc through 12 kOhm (40 ns), the feedback units' compensated
divider through 2.6 kOhm (10 ns) and the LO gates through 6.4 kOhm (2.7 ns). vgate comes up
with the supply, because the compensation capacitor of its replica loop returns to vss and
so starts the pass device on (20 ns after the ramp at slow_cold, lo_chain.sp). rx_closed
reads the settling of every bias node: 19 to 34 ns after the supply reaches 90% (CI run of
commit ad4ac5f, schematic).

## RF core layout

The RF core is drawn by layout/rf_core.tcl, one Magic script that places the kit's
generated transistors, rppd and cap_cmim and wires them on fixed layers. `make layout` runs
it, adds the EXTBlock layer of the rppd to the GDS (layout/extblock.py) and writes the
netlist that the receiver benches simulate (below). The core measures about 190 by 410 um.

![Floor plan of the RF core](floorplan.png)

The six transconductor units sit in one array of two rows. Each unit is drawn as two
halves (cells/gm_half.spice), and the bottom row holds the units in the opposite order of
the top row, so both halves of every unit lie point-symmetric about the array's centre and
a linear gradient in either axis moves every unit alike. A dummy column closes each row.
Each half is a stack of its four devices from the shared vss rail outwards: the nmos enable
device, the nmos, the pmos and the pmos enable device. Metal3 combs join sources and drains
between neighbouring devices, and Metal4 risers take gate, output and enables up to a
channel of Metal3 tracks above the array.

| Top row, left to right | FB I+ | FB Q+ | LNA+ | LNA- | FB Q- | FB I- |
|---|---|---|---|---|---|---|
| Bottom row | FB I- | FB Q- | LNA- | LNA+ | FB Q+ | FB I+ |

The six input capacitors stand in three rows of two above the channel, the p units on the
left and the n units on the right, with the bias resistors between them and the channel.
Below the array, the two Co capacitors flank the sixteen switches, so that each RF node is a
Co bottom plate with four short source buses. Each row pair holds the up and down switch of
one phase, and each row's gate node is tapped on the centre line. The eight drivers of the
last LO stage stand in one row underneath, the up and down driver of each phase side by
side on one short input link.

| Layer | Use |
|---|---|
| Metal1, Metal2 | the generators' devices, guard rings, gate straps |
| Metal3 | source and drain combs, rails, channel tracks |
| Metal4 | risers, lanes beside the capacitors, IF and LO pins |
| Metal5 | capacitor bottom plates, LO gate branches and down-quad trunks |
| TopMetal1 | capacitor top plates, the LNA outputs over the array to Co |

### Extraction

Magic extracts every finger of a generated transistor as a device of its own. layout/merge.py
joins the fingers of each transistor into one device with the sum of their junction areas
and perimeters, drops the dummies, and drops the capacitors on the bodies of the rppd, which
the kit's model already holds. The result keeps every capacitor that Magic extracts, names
the probed inner nets as the schematic does, and is what signoff/cobafer.toml and
signoff/rf_core.toml simulate. signoff/rf_core.toml holds it against the schematic (LVS) and
runs the kit's DRC decks on the GDS.

The extracted capacitance of the main nets, from `make layout` at commit 21f8d70, against
what the schematic assumed before the core was drawn:

| Net | Schematic | Extracted |
|---|---|---|
| RF node, each side | 40 fF | 122 fF |
| switch gate node, each of eight | 15 fF | 29 to 32 fF |
| LO driver output | none | 25 to 45 fF |
| LO input d0 to d270 inside the core | none | 25 fF |
| unit gate | none | 147 to 163 fF |
| feedback output x | 10 fF | 80 to 84 fF |

Most of the RF node's capacitance is the coupling between source and drain columns inside
the switches (about 9.4 fF a switch), and most of a unit gate's is its gate straps against
the guard rings and supplies. Both come with the generators' finger layout.

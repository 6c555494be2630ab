Design review
=============

The plan of Cobafer was reviewed against the specification before design work, again by a
second reading, and the first cut of the circuit was reviewed once it closed the loop. Each finding below names the failing case, its severity, the fix or
the reason for none, and the test or run that covers it. A finding whose part is not built
yet stands on the pending list (signoff/pending) until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The differential loop was positive: a mirrored up quad returned the feedback current
       to the RF node it came from, so T was about +10 and the loop latched in a nanosecond.
     - high
     - The up quad swaps each IF pair (cells/rf_core.spice), following the connection table
       of the architecture.
     - gain50_db of rx_open (loop open) against gain50_db of rx_closed; rx_step
   * - 2
     - The common-mode loop is positive whatever the swap, with a gain of 1.2 To, so the
       receiver latches or oscillates.
     - high
     - A common-mode shunt at the feedback outputs (cells/hpf.spice) and a common-mode loop
       in each TIA pair (cells/tia.spice). See also case 4 of the second review.
     - cm_loop.sp (peak of the common-mode loop gain on the schematic, 0.59 at typical
       and 0.73 at slow_cold); the common-mode step of rx_step; startup
   * - 3
     - Two self-biased blocks set the RF node, so a 30 mV trip-point difference drove the
       feedback units to a rail.
     - high
     - The LNA drives the RF node through Co, the feedback gates are biased from vbias_gm
       through a compensated divider, and the HPF midpoint holds the feedback outputs at
       the shunt's trip point. No DC path is left into the RF node.
     - rx_closed prints each feedback output less vbias_gm, the IF common mode and the TIA
       input level; startup
   * - 4
     - The planned overshoot reading could not fail, because the slow creep hides the ringing.
     - high
     - measure/step.py reads the fast part against the creep fitted just after it and the
       raw response against its settled value, and reports the larger.
     - tests/test_step.py (10% and 30% on a 70 ns creep, both readings winning in turn, and
       a creep of two time constants); rx_step
   * - 5
     - gain_open came to 15 to 16 dB, because the input divider, the idle up quad and the
       TIA's finite gain were left out.
     - high
     - All three are in the loop equations (model/cobafer_rx.sv). The unit was set to
       62/124 um (14.7 mS at the port), Rf to 3 kOhm, the TIA gain to 16.5.
     - gain_open; s11
   * - 6
     - The corner spread of gm Rf was estimated at 0.34, leaving no design centre.
     - high
     - The units bench gives 0.68 (slow) to 1.47 (fast) for gm, and the design centre
       comes from the loop equations run at every corner (make centre).
     - gain_open, edge_low, edge_high at every corner
   * - 7
     - rx_closed runs past the default 30-minute bench limit.
     - high
     - minutes = 60 on rx_closed and 45 on the step benches. The CPU time of each bench and
       of CI is written in the README.
     - the README's run-time table
   * - 8
     - The RF node pole rotates the loop at fLO and parts the channel edges.
     - medium
     - The model carries Zo(w) with r_o and c_o of the RF node, and rx_closed reads the
       +2 and -2 MHz tones. The drawn core keeps each RF node to four short source buses
       on its Co plate, 122 fF in all (doc/design.md, section "RF core layout").
     - gain2_db and gainm2_db of rx_closed, which simulates the extracted core; the rows
       channel_tilt and qi_angle, missed with the core extracted and pending
   * - 9
     - A fixed divider for vgate gives 18% on-time at slow_cold or overlapping pulses
       elsewhere.
     - medium
     - vgate comes from a replica switch held at a fixed current (cells/lo_buffer.spice).
     - lo_chain.sp: on-time 22.5 to 24.3% and no overlap at every corner
   * - 10
     - The in-channel input range holds at typical only.
     - medium
     - The range is quoted at fast_cold, with the +50 MHz blocker present.
     - not built yet (datasheet run), listed as pending
   * - 11
     - The IIP3 estimate starts at the 0 dBm limit.
     - medium
     - The gm3 of the units is read at every corner for the model. The units are drawn in
       halves in common centroid, so that m = Gfb/Glna holds under gradients and mismatch.
     - unit_ratio of signoff/rf_core.toml (m on the extracted core, ten mismatch samples at
       every corner, 0.9 to 1.1); iip3 (model_mismatch), not built yet, listed as pending
   * - 12
     - LO skew of 10 ps was quoted as 17 degrees.
     - low
     - Corrected to 8.6 degrees. Nothing to test.
     -

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Outcome
     - Fix
     - Covered by
   * - 1
     - The coupling capacitor of each feedback unit, biased through 15 kOhm, adds a second
       high-pass near 3.5 MHz, so the channel peaks by 3.5 dB and its edges move out.
     - held, fixed
     - A resistor across the coupling capacitor makes a compensated divider with the bias
       resistor (cells/gm_fb.spice), so the feedback gain is flat from DC. units.sp reads
       14.3 mS at 1 MHz and 15.0 mS at 1 GHz on the schematic at typical.
     - units.sp; the channel_peak row of signoff/cobafer.toml
   * - 2
     - The up quad connects each HPF output for half of the period, so the HPF zero lies at
       about half of 1/(2 pi R C), which a model fed by the formula does not see.
     - held, fixed in sizing
     - C_hpf was sized with the factor of one half. The model's HPF zero is to come from a
       clocked transient of the HPF with the up quad.
     - the model bench, not built yet, listed as pending
   * - 3
     - The overshoot bench removed the slow part in which the 20% limit is broken, and its
       record ended before the final value.
     - held, fixed
     - Both readings of first-review case 4, and 600 ns of record after the step.
     - tests/test_step.py; rx_step, whose one run now carries both steps with 600 ns of
       record after them
   * - 4
     - A TIA common-mode loop with a gain of 75 cannot be stable through the 40 MHz TIA pole.
     - held, fixed
     - The common-mode shunt at the feedback outputs takes most of the common-mode current,
       and each TIA pair needs only a loop gain of 10 to 21, with 60 to 76 degrees of phase
       margin (tia_ac.sp).
     - cm_loop.sp; tia_ac.sp; the common-mode step of rx_step

Review of the first cut
-----------------------

The first cut was read with its netlists, benches and a full sign-off run, and its RF node,
common-mode loop, LO chain and supply current were run again as blocks. Each finding names
what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The RF node pole turns the loop gain by about 20 degrees at fLO, so the channel leans
       below the LO by 2.3 to 3.4 dB at 2 MHz and its upper edge sits near 1.1 to 1.6 MHz.
     - high
     - A rotation network (cells/rotation.spice) feeds k = 0.535 of each IF pair into the
       other pair's TIA inputs, and the down quad's LO driver is 0.4 of the up quad's, so
       its LO lags by 8.7 to 11 ps and follows the MOS corner. rx_closed now reads the tilt
       at 0.11 to 0.79 dB and both edges at 1.79 to 2.54 MHz. The settled Q/I angle still
       reaches 6.4 deg at slow_hot, listed as pending.
     - the project's rows qi_angle, channel_tilt, edge_low_transistors and
       edge_high_transistors, now on the extracted core, where the tilt and the angle miss
       at the slow corners (pending); the RF node bench rf_node and the rotation bench feed
       `make centre`
   * - 2
     - To follows gm Rf, and the kit's resistor and MIM corners move on their own, which
       widens the edges and gain_50m over the crossed corners.
     - high
     - Held by the centre on the locked corners. A constant-gm reference was weighed and
       not built, because the 0.1 V it needs under the unit costs a third of the unit's gm
       at ss and -40 C (doc/design.md, section "Design centre").
     - `make crossings`, recorded in doc/crossings.md. Both channel edges of the extracted
       core miss at ss, -40 C, 1.26 V with wcs passives, listed as pending (crossing_edges)
   * - 3
     - CI needed 318 CPU-minutes, about twice what a 2-core machine finishes in 120
       minutes.
     - high
     - One step run carries both steps, rx_closed reads its tones from 150 ns and rx_open
       from 80 ns, and the receiver benches run at a 10 ps maximum step with trtol 40,
       rx_closed and rx_open with a smooth LO source, each change with a comparison run
       recorded in its deck.
     - the CPU time of .ci/run, recorded in the README. With the core extracted it took 190
       CPU-minutes (CI of commit e2239d6), over the 160, listed as pending
   * - 4
     - The common-mode loop peaks at 0.47 to 0.75 where its phase crosses zero.
     - medium
     - A diode and cross common-mode shunt at each TIA output, a 1.0 pF HPF sense bypass
       and a 0.94 pF TIA sense bypass. cm_loop reads 0.44 at slow_cold and at most 0.48
       over the crossed corners.
     - the project's row cm_loop_peak
   * - 5
     - gain_open read 15.06 dB at slow_hot.
     - high
     - Rf 3.9 kOhm and 40 um switches gave 16.34 dB at slow_hot on the schematic, below the
       1 dB of margin aimed at. The drawn core cost 1.5 to 3 dB, and Rf 5.3 kOhm took back
       1.6, so the extracted core reads 14.97 dB at slow_hot (doc/failures.rst, "gain_open
       lost with the core drawn"), listed as pending.
     - gain_open on the extracted core; the fault fb_en_inverted, which stays open while
       gain_open misses
   * - 6
     - The TIA and vgate loops were judged only outside the sign-off, and benches/block_run
       kept its own corner table.
     - medium
     - The block benches run under signoff with rows of the project's own, and block_run
       is gone.
     - tia_cm_phase_margin, vgate_phase_margin, cm_loop_peak, switch_vgs
   * - 7
     - The switch gates reach 1.64 to 1.67 V at ss, -40 C and 1.26 V.
     - low
     - None needed, since an on switch has its source and drain near vcm_if. The LO bench
       prints the worst gate-to-source voltage of every switch of both quads.
     - switch_vgs and switch_vgs_steady of lo_chain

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

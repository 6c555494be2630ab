# Cobafer

Cobafer is a 2.4 GHz receiver front end on IHP SG13G2 for an industrial sensor-node chip.
Its channel filter is an active feedback frequency-translation loop: the IF output is sensed,
a first-order high-pass removes the wanted channel, and what is left is up-converted back
onto the LNA output, where it cancels the interferers in current. The loop turns a 30 MHz
IF high-pass into an RF band-pass a few MHz wide, so the receiver needs no SAW filter and
only tens of picofarads of filter capacitance.

Every block is a self-biased CMOS inverter, a switch or a kit passive (sg13_lv devices,
rppd, cap_cmim), written by hand as a SPICE subcircuit in cells/. The RF core (both LNA
units, the four feedback units in common centroid, both quads, the last LO stage and their
capacitors) is drawn in Magic from the kit's generators by layout/rf_core.tcl, and every
receiver bench simulates it extracted.

```
                    rf_core
  rf_p ──┬──┤Cc├── LNA gm ×2 ──┤Co├──┬── down quad ──► TIA ×4 + CMFB ──┬──► if_ip if_in if_qp if_qn
  rf_n ──┤                           │                                 │
       100 Ω                      RF node             ▲                │
                                     │                │ 4-phase LO     │
                                     └── up quad ◄── HPF ×4 ◄── Gfb ×4 ◄┘
                                  (IF pairs swapped)  (CM shunt)   fb_en
  lo_0 lo_90 lo_180 lo_270 ──► pre-drivers ──► last stage ──┤C├── switch gates at vgate
```

The LO inputs lo_0, lo_90, lo_180 and lo_270 take four non-overlapping 25% pulses from 0 V to
vdd, each a quarter period after the one before. The inverter chains keep the duty cycle, so a
50% four-phase LO fails gain_open. The figures below come from a 50 Ohm source with 20 ps
edges (10 to 90%).

## Results

The figures below come from `make test` in the CI run of commit e2239d6, which runs `signoff
run` on signoff/cobafer.toml and signoff/rf_core.toml at the four corners of the
specification. The receiver benches simulate the RF core extracted (Magic's capacitance
netlist of the drawn core, with the fingers of each transistor joined by layout/merge.py) and
the other blocks on the schematic. The schematic column gives the CI run of commit 9f7c3f4,
before the core was drawn, when the core carried estimated wire loads and the TIA's Rf was
3.9 kOhm. The last line of cobafer read SIGNOFF OPEN, since everything that failed stands on
the pending list, and rf_core read SIGNOFF PASS. The model rows have no bench yet.

| Row | Limit | Extracted core, worst | Schematic, worst | Status |
|---|---|---|---|---|
| gain_open, gain at fLO + 20 MHz, feedback disabled | at least 16 dB | 14.97 dB, slow_hot | 16.34 dB, slow_hot | unmet, pending |
| gain_50m, gain at fLO + 50 MHz, loop closed | at most 3 dB | 2.18 dB, fast_cold | 2.13 dB, fast_cold | met |
| s11 at fLO + 20 MHz | at most -10 dB | -12.66 dB, slow_cold | -14.66 dB, fast_cold | met |
| rejection_typical, gain at +1 MHz less gain at +50 MHz | at least 16 dB | 22.89 dB | 23.34 dB | met |
| rejection, the same at every corner | at least 16 dB | 19.15 dB, slow_hot | 21.27 dB, slow_hot | met |
| supply_current, LO buffers included | at most 40 mA | 36.95 mA, typical | 35.75 mA, typical | met |
| startup, bias nodes within 20 mV | at most 250 ns | 33.8 ns, slow_cold | 33.5 ns, slow_cold | met |
| overshoot, differential current step at the HPF | at most 20% | 6.55%, slow_cold | 6.1%, slow_hot | met |
| overshoot_cm, common-mode current step at the HPF | at most 20% | 1.00%, slow_hot | 0.86%, fast_cold | met |
| channel_peak (own) | at most 0.5 dB | -0.61 dB, slow_hot | -1.39 dB, slow_hot | met |
| channel_tilt (own), +2 MHz gain against -2 MHz gain | at most 1 dB | 1.99 dB, slow_hot | 0.81 dB, slow_hot | unmet, pending |
| edge_low_transistors and edge_high_transistors (own) | 1.6 to 4.0 MHz | 1.64 to 3.30 MHz | 1.79 to 2.55 MHz | met at the four corners; both edges fail at ss, -40 C, 1.26 V (signoff/pending) |
| qi_angle (own), settled Q/I angle of the differential step | at most 5 deg | 15.22 deg, slow_hot | 6.56 deg, slow_hot | unmet, pending |
| cm_loop_peak (own), common-mode loop gain | at most 0.5 | 0.511, slow_cold | 0.44, slow_cold | unmet, pending |
| tia_cm_phase_margin (own) | at least 45 deg | 39.4 deg, fast_cold | 53.9 deg, fast_cold | unmet, pending |
| vgate_phase_margin (own) | at least 45 deg | 70.6 deg, fast_cold | 70.6 deg, fast_cold | met |
| switch_vgs and switch_vgs_steady (own) | at most 1.65 V | 1.05 V, slow_cold | 1.05 V, slow_cold | met |
| unit_ratio (rf_core), Gfb/Glna at the core's pins, 10 mismatch samples a corner | 0.9 to 1.1 | 1.063 to 1.081 | | met |
| rejection_model, edge_low, edge_high, iip3, model_agreement | as the specification sets them | | | not built, pending |

gain_open reads 20.84, 17.03, 14.97 and 24.83 dB at typical, slow_cold, slow_hot and
fast_cold with the core extracted, against 20.90, 17.54, 16.34 and 24.68 on the schematic.
Drawing the core cost 1.5 to 3.0 dB at the same Rf (19.21, 15.32, 13.33 and 23.21 dB extracted
with Rf 3.9 kOhm, `signoff run` at commit 492186f), most of it at the slow corners, and Rf
5.3 kOhm took back about 1.6 dB. doc/failures.rst ("gain_open lost with the core drawn")
gives the breakdown and the three attempts. Because gain_open misses at slow_hot without any
fault, the fault fb_en_inverted, which gain_open is to catch, can catch nothing and stands on
the pending list too. The larger RF node turns the loop further, so the channel tilts by up
to 2 dB and the Q/I angle reaches 15 deg at slow_hot, and the higher Rf cost the TIA's
common-mode loop its margin at fast_cold. The block benches units, cm_loop, lo_chain and
vgate_loop run the core's sub-blocks on the schematic, so their rows do not see the layout.
The crossed corners in doc/crossings.md come from the schematic at commit 981cc73.

## RF core layout

![RF core](doc/rf_core_layout.png)

The core measures about 190 by 410 um (76,420 um2 by signoff). signoff/rf_core.toml (kind analog) finds
no error in the kit's DRC decks (main and maximal, without density and antenna rules) and
matches the extracted netlist to the schematic, and its row unit_ratio holds m = Gfb/Glna of
the extracted core within 0.9 to 1.1 at every corner over ten fixed-seed mismatch samples. A
patch that draws one half of a feedback unit with 30 nmos fingers instead of 31
(tests/faults/gfb_fingers.patch) is caught by its LVS. The floor plan, the layers, the
extraction and the capacitance of the main nets are in doc/design.md, section "RF core
layout".

## Running it

The project needs ngspice 45, Icarus Verilog, Magic 8.3, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with numpy and scipy, KLayout's Python module (`$PYTHON_EXE` where it has one, or
the klayout package from PyPI), and `signoff`, the sign-off command of this workplace. signoff judges
every row of the specification at every corner; only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list
(signoff/pending).

| Command | What it does |
|---|---|
| `make setup typical` | installs the Python packages, draws the RF core as `make layout` does, then runs every bench of signoff/cobafer.toml at the typical corner, two at a time, and prints their figures |
| `make layout` | draws the RF core (build/layout/rf_core.gds) and writes its capacitance netlist (build/layout/rf_core.spice) |
| `make test` | the measurement tests, the model build, `make layout` and `signoff run` on every configuration in signoff/ (this is what CI runs) |

Other targets: `make centre` runs the block benches through the loop equations at the
four corners, and `make crossings` runs the block benches and rx_open at the sixteen
crossed corners and writes doc/crossings.md. Both use benches/design.toml and run outside
CI. One bench at one corner runs with `signoff sim signoff/cobafer.toml BENCH --corner
CORNER`.

The sign-off's logic items (a logic bench, the reset test, the OpenROAD flow and a logic
fault) do not apply, because Cobafer has no clocked logic: fb_en is a static pin buffered
by two inverters in the bias cell.

## Run time

The receiver is simulated whole, with the LO running and the RF core extracted, so every
receiver bench is a long transient. The CI run of commit e2239d6 on all eight cores of this
machine (a clean clone beside a copy of shared/, an empty HOME, `time bash .ci/run`) took 38
minutes of wall time and 190 CPU-minutes (187.9 min user, 1.6 min sys). The same run of
commit d421f01, whose benches are those of e2239d6 and whose extracted netlist differs only
in the order of its capacitors, took 22.2 minutes and 152.2 CPU-minutes (151.1 min user, 1.2
min sys). Over the five such runs of commits e2239d6 to d421f01 on this machine the time read
137 to 190 CPU-minutes, so the 160 CPU-minutes that a two-core CI machine allows are not held
with any margin, and the time stands on the pending list. The CPU time of each ngspice run,
read from the process table every 10 s during the run of e2239d6:

| Bench | Simulated | CPU time a corner | Before the core was drawn |
|---|---|---|---|
| rx_closed | 1.15 us | 18.9 to 20.0 min, the longest single run | 12.7 to 13.6 min |
| rx_step | 750 ns | 16.8 to 18.2 min | 10.6 to 11.5 min |
| rx_open | 130 ns | 2.0 min, and 2.1 to 2.2 on the fault's rerun | 1.3 to 1.4 min |
| lo_chain | 80 ns | 2.0 to 3.0 min | 2.3 to 4.0 min |
| units | 2.7 and 50 ns | about 0.1 min a sample, ten samples a corner | under 0.5 min |

The receiver benches cost about half as much again as on the schematic of commit 981cc73
(two-core run, 136 CPU-minutes in all). The units are now two halves each, so the core holds
80 transistors against 56, and the extracted netlist adds 739 capacitors and the inner nets
of the halves. signoff/rf_core.toml,
with DRC, LVS and 40 runs of core_ratio, takes about 2 CPU-minutes, and `make layout` half a
minute. `make crossings` is not part of CI and took 255 CPU-minutes at commit 981cc73.

## Documents

- doc/design.md: the blocks, their sizes, the common-mode control, the channel centring, the design centre and the RF core layout.
- doc/floorplan.png and doc/rf_core_layout.png: the floor plan and the drawing of the RF core, made by layout/pictures.py from the GDS.
- doc/crossings.md: the crossed corners, generated by `make crossings`.
- doc/design_review.rst: the faults found in the plan, their fixes and the runs that cover them.
- doc/failures.rst: the design failures met so far, with cause and fix.
- signoff/pending: every row not met and every part not built yet.

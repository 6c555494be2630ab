# Cobafer

Cobafer is a 2.4 GHz receiver front end on IHP SG13G2 for an industrial sensor-node chip.
Its channel filter is an active feedback frequency-translation loop: the IF output is sensed,
a first-order high-pass removes the wanted channel, and what is left is up-converted back
onto the LNA output, where it cancels the interferers in current. The loop turns a 30 MHz
IF high-pass into an RF band-pass a few MHz wide, so the receiver needs no SAW filter and
only tens of picofarads of filter capacitance.

Every block is a self-biased CMOS inverter, a switch or a kit passive (sg13_lv devices,
rppd, cap_cmim), written by hand as a SPICE subcircuit in cells/.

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

## Results

The figures below come from the schematic (every block as transistors, junction areas
computed by the models, estimated wire loads), in the CI run of commit 981cc73 (`make test`,
which runs `signoff run signoff/cobafer.toml` at the four corners of the specification). Its
last line read SIGNOFF OPEN: everything that failed stands on the pending list. The RF core
is not drawn yet, so no figure comes from an extracted layout, and the model rows have no
bench yet.

| Row | Limit | Worst value | Worst corner | Status |
|---|---|---|---|---|
| gain_open, gain at fLO + 20 MHz, feedback disabled | at least 16 dB | 16.34 dB | slow_hot | met (20.90 typical, 17.54 slow_cold, 24.68 fast_cold) |
| gain_50m, gain at fLO + 50 MHz, loop closed | at most 3 dB | 2.13 dB | fast_cold | met |
| s11 at fLO + 20 MHz | at most -10 dB | -14.66 dB | fast_cold | met |
| rejection_typical, gain at +1 MHz less gain at +50 MHz | at least 16 dB | 23.34 dB | typical | met |
| rejection, the same at every corner | at least 16 dB | 21.27 dB | slow_hot | met |
| supply_current, LO buffers included | at most 40 mA | 35.75 mA | typical | met |
| startup, bias nodes within 20 mV | at most 250 ns | 33.5 ns | slow_cold | met |
| overshoot, differential current step at the HPF | at most 20% | 6.1% | slow_hot | met |
| overshoot_cm, common-mode current step at the HPF | at most 20% | 0.86% | fast_cold | met |
| channel_peak (own), mean of the +2 and -2 MHz gains less the +1 MHz gain | at most 0.5 dB | -1.39 dB | slow_hot | met |
| channel_tilt (own), +2 MHz gain against -2 MHz gain | at most 1 dB | 0.81 dB | slow_hot | met |
| edge_low_transistors and edge_high_transistors (own), fitted edges | 1.6 to 4.0 MHz | 1.79 MHz above the LO | slow_cold | met (1.79 to 2.55 MHz) |
| qi_angle (own), settled Q/I angle of the differential step | at most 5 deg | 6.56 deg | slow_hot | unmet, pending (0.23 typical, 3.17 slow_cold, 3.75 fast_cold) |
| cm_loop_peak (own), common-mode loop gain | at most 0.5 | 0.44 | slow_cold | met |
| tia_cm_phase_margin and vgate_phase_margin (own) | at least 45 deg | 53.9 deg (TIA) | fast_cold | met |
| switch_vgs and switch_vgs_steady (own) | at most 1.65 V | 1.05 V | slow_cold | met |
| units_m and units_gm3_ratio (stretch, 10 mismatch samples a corner) | no limit | m 1.021 to 1.042, gm3 ratio 0.61 to 1.24 | | printed |
| rejection_model, edge_low, edge_high, iip3, model_agreement | as the specification sets them | | | not built, pending |
| nf (stretch), DSB NF estimate at 2 MHz | at most 10 dB | | | not built |

The fault fb_en_inverted is caught by gain_open. The channel is centred by a rotation
network between the IF pairs and a down-quad LO that lags the up quad's (doc/design.md,
section "Channel centring"), and the common-mode loop is cut at the TIA outputs (section
"Common-mode control"). gain_open at slow_hot and gain_50m at fast_cold hold their limits
with 0.34 and 0.87 dB to spare, short of the 1 dB aimed at before the core is drawn, and
that stands on the pending list. The crossed corners are in doc/crossings.md.

## Running it

The project needs ngspice 45, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with numpy and scipy, and `signoff`, the sign-off command of this workplace. signoff judges
every row of the specification at every corner; only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list
(signoff/pending).

| Command | What it does |
|---|---|
| `make setup typical` | installs the Python packages, then runs every bench of signoff/cobafer.toml at the typical corner, two at a time, and prints their figures |
| `make test` | the measurement tests, the model build and `signoff run` on every configuration in signoff/ (this is what CI runs) |

Other targets: `make centre` runs the block benches through the loop equations at the
four corners, and `make crossings` runs the block benches and rx_open at the sixteen
crossed corners and writes doc/crossings.md. Both use benches/design.toml and run outside
CI. One bench at one corner runs with `signoff sim signoff/cobafer.toml BENCH --corner
CORNER`.

The sign-off's logic items (a logic bench, the reset test, the OpenROAD flow and a logic
fault) do not apply, because Cobafer has no clocked logic: fb_en is a static pin buffered
by two inverters in the bias cell.

## Run time

The receiver is simulated whole, with the LO running, so every receiver bench is a long
transient. The CI run of commit 981cc73 was made on two cores of this machine (`taskset -c
6,7`, so that signoff ran two benches at a time) and took 69 minutes of wall time and 136
CPU-minutes (`time` of .ci/run: 134.4 min user, 1.1 min sys), within the 160 that CI allows.
A run of commit 9f7c3f4 on all eight cores read the same figures in 19 minutes of wall time
and 130 CPU-minutes (129.1 min user, 1.1 min sys). The CPU time of each ngspice run, read from
the process table every 10 s during the two-core run:

| Bench | Simulated | CPU time a corner |
|---|---|---|
| rx_closed | 1.15 us | 12.7 to 13.6 min, the longest single run |
| rx_step | 750 ns | 10.6 to 11.5 min |
| rx_open | 130 ns | 1.3 to 1.4 min, and 1.0 on the fault's rerun |
| lo_chain | 80 ns | 2.3 to 4.0 min |
| units | 2.7 and 50 ns | under 0.5 min a sample, ten samples |

The receiver benches take a 10 ps maximum step with trtol 40, and rx_closed and rx_open a
smooth LO source without breakpoints. At typical the three took 55 CPU-minutes before
these changes, in the comparison runs recorded in benches/rx_closed.sp, benches/rx_open.sp
and benches/rx_step.sp, and 26 in this CI run. `make crossings` is not part of CI and took
255 CPU-minutes (47 minutes on six cores at commit 981cc73), most of it hpf_clocked at 7 to
12 minutes a crossing.

## Documents

- doc/design.md: the blocks, their sizes, the common-mode control, the channel centring and the design centre.
- doc/crossings.md: the crossed corners, generated by `make crossings`.
- doc/design_review.rst: the faults found in the plan, their fixes and the runs that cover them.
- doc/failures.rst: the design failures met so far, with cause and fix.
- signoff/pending: every row not met and every part not built yet.

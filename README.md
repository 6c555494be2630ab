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

RESULTS_TABLE

## Running it

The project needs ngspice 45, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with numpy and scipy, and `signoff`, the sign-off command of this workplace. signoff judges
every row of the specification at every corner; only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list
(signoff/pending).

| Command | What it does |
|---|---|
| `make setup typical` | installs the Python packages, then runs the receiver's four benches at the typical corner and prints their figures |
| `make test` | the measurement tests, the model build and `signoff run` on every configuration in signoff/ (this is what CI runs) |

Other targets: `make centre` runs the characterised units through the loop equations at the
four corners, and `benches/block_run DECK CORNER` runs one block bench of benches/blocks/.

The sign-off's logic items (a logic bench, the reset test, the OpenROAD flow and a logic
fault) do not apply, because Cobafer has no clocked logic: fb_en is a static pin buffered
by two inverters in the bias cell.

RUN_TIMES

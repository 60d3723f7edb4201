# sucrect

sucrect is a 915 MHz RF energy-harvesting power-up macro for a batteryless
microcontroller on IHP SG13G2. An off-chip series-coil L-match lifts the antenna
signal into a six-stage modified-gate cross-coupled charge pump (CC-CPR) that
charges an off-chip store on VSTORE. A power-good monitor with a trimmed threshold
raises PG once the store passes 1.0 V, and PG closes a PMOS load switch from VSTORE
to VLOAD. An active shunt clamp keeps the store at or below 1.5 V. For production
test, a small SystemVerilog sequencer on the tester's 1.2 V supply closes a test
switch so that a 10 MHz square wave can power the macro without RF.

```
 floating 50R source --- Lm (Q = 50) ---+--- RFP ---+------------------------+
 (antenna, off-chip)        Cm (board)  |           |  rectifier             |
                  ----------------------+--- RFN ---+  6 x cpr_stage         +--- VSTORE --+-- clamp
                                                    |                        |   (100 pF   +-- monitor --- PG --+
 tester: 10 MHz, 50R --- TDRV --- test_switch ------+                        |    store)   +-- load_switch -----+--- VLOAD
                                    ^                                                          (closed on PG)
 tester: TCK TMS TDI TRST_N --- test_sequencer (VDDT) ---+--- PG (synchronised)
```

## Results

RESULTS_TABLE

## Set-up

The project needs the machine's ngspice 45, Yosys with read_slang, Icarus Verilog,
the IHP SG13G2 kit under `PDK_ROOT` and the sign-off command `signoff`, which is a
tool that the project uses and does not contain. Python 3 with pytest runs the
project's own tests. `bash .ci/run` installs what is missing from the registries,
builds everything and runs the tests and the sign-off.

Main job, the whole macro on transistors at tt with a -10 dBm burst into a
discharged 100 pF store (prints the power-good time and the store voltage at PG):

    make burst

Tests of the project's own scripts and logic:

    make test

Sign-off of every configuration, as CI runs it:

    make signoff

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, which CI prints.

## Stage count

STAGE_TEXT

## Layout of the project

| folder | content |
|---|---|
| `cells/` | one subcircuit a file: `cpr_stage`, `rectifier`, `reference`, `divider`, `comparator`, `monitor`, `clamp`, `load_switch`, `test_switch`, `sucrect_core`, `sucrect` |
| `rtl/` | `test_sequencer.sv` |
| `benches/` | plain ngspice decks, the board (`board.inc`) and the measurement scripts run by signoff |
| `scripts/` | board match, stage sweep, sequencer mapping |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | pytest tests of the scripts, the RTL self-check, planted faults and test inputs |
| `doc/` | design review, design notes, the stage sweep |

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

All figures are ngspice simulations of the schematic (with junction areas and
estimated wire loads); nothing is extracted or modelled yet. "CI" is the sign-off run
of `.ci/run` (`signoff run signoff/sucrect.toml`); "sim" is `signoff sim` of one
bench at one corner on the same sources. Worst values over the corners named.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| load current, -18 dBm, 1.0 V (`harvest_m18.iload_ua`) | >= 1.0 uA | 3.46 | 2.75 | not run | sim |
| PCE, -15 dBm, 0.6 V (`harvest_m15.pce_pct`) | >= 12 % | 16.32 | 13.96 | 18.60 | sim |
| PCE stretch (`harvest_m15.pce_pct`) | >= 25 %, tt | 16.32 (unmet) | | | sim |
| test power-up, sequencer as RTL (`testmode.t_pg_us`) | <= 50 us | 39.35 | 33.04 | no PG in 55 us (store at 0.49 V) | sim |
| test sequence (`testmode.sequence_ok`) | 1 | 1 | 1 | 0 | sim |
| sequencer on kit cells (`sequencer_cells.sequence_ok`, `open_cycles`) | 1, 2 to 5 TCK cycles | 1, 3.37 | 1, 3.37 | 1, 3.36 | sim |
| burst power-up, transistors (`burst.t_pg_us`) | <= 20 us, tt | 8.39 (PG at 1.20 V) | | | CI |
| rising threshold after trim, 16 samples (`trim.vth_rise_v`) | 0.95 to 1.05 V | 0.987 to 1.011 | 0.983 to 1.005 | 1.008 to 1.029 | sim |
| hysteresis, 16 samples (`trim.hysteresis_mv`) | 80 to 130 mV | 101.6 to 108.7 | 109.4 to 118.2 | 100.0 to 104.7 | sim |
| untrimmed threshold, mid code (stretch) | 0.95 to 1.05 V | 0.978 to 1.027 | 0.930 to 0.979 | 1.008 to 1.057 | sim |
| monitor quiescent, 1.0 V (`quiescent.iq_na`) | <= 200 nA, tt | 104.8 | | | sim |
| clamp, 0 dBm from 0 V (`clamp.vout_max_v`) | <= 1.5 V | 1.434 | not run | not run | sim |
| clamp, 0 dBm from a store settled at 1.0 V (`clamp_charged`, 1.2 and 1.4 V not run yet) | <= 1.5 V | 1.400 | 1.433 | 1.353 | sim |
| RF-off leakage, 1.2 V (`leakage.ileak_na`) | <= 100 nA, ff_hot | | | 84.9 | sim |
| clamp phase margin, 0.3 uA to 1 mA (`clamp_loop.phase_margin_deg`) | >= 45 deg | 89.2 | not run | not run | sim |
| start-up (`startup.settled`, `startup.pg_early_v`) | 1, <= 0.1 V | 1, 5.6 mV | 1, 5.6 mV | 1, 11.1 mV | sim |
| load switch (`load_switch.ron_ohm`, `ioff_na` at 1.2 V, `t_close_us`) | <= 1 kohm, 50 nA, 0.1 us | 516, 0.18, 0.011 | 610, 0.003, 0.014 | 418, 8.96, 0.0085 | sim |
| test switch off loss, VDDT 0 V, EN low, high or floating, -18 dBm (`test_switch.loss_m18_pct`) | <= 2 % | 0.101 | 0.064 | 0.282 | sim |
| test switch off loss, -10 and 0 dBm, store 1.45 V (`test_switch.loss_high_pct`) | <= 2 % | 0.196 | 0.125 | 0.401 | sim |
| test switch capacitance a pin, VDDT 0 V (`test_switch.cpin_ff`) | <= 10 fF | 8.18 | 8.41 | 7.99 | sim |
| test-mode swing on the pins (`test_switch.swing_pct`) | >= 90 % | 99.95 | 99.94 | 99.98 | sim |

| monitor draw below 0.9 V, store ramps of 30 mV/us, 0.15 and 0.3 V/us (`store_ramp.monitor_ua`) | <= 0.5 uA | 0.316 | 0.366 | 0.467 | sim |
| clamp draw below 0.9 V, same ramps (`store_ramp.clamp_ua`) | <= 0.5 uA | 16.4 | 1.92 | 21.6 | sim |
| load switch draw below 0.9 V, same ramps (`store_ramp.load_switch_ua`) | <= 0.5 uA | 0.0050 | 0.0082 | 0.0096 | sim |

Rows not built yet (the real-number model, the sequencer's logic benches and
flow, the drawn and extracted rectifier) stand in `signoff/pending`.
The CI run of the previous version's benches took 2,497 s (42 minutes) on 8 cores,
over its 30-minute aim; its longest bench was `testmode` at ff_hot, 36 minutes of
CPU with the sequencer's 484 kit transistors (about 38 s a simulated microsecond).
`testmode` now runs the sequencer's RTL through ngspice's d_cosim behind kit buffers
on VDDT (537 to 751 s a corner, 12.8 to 14.2 s a simulated microsecond, signoff sim),
and `sequencer_cells` runs the kit-cell netlist through test entry and switch
opening at every corner (about 2 minutes each). `burst` took about 16 minutes.
Six locked rows (load current, -15 dBm PCE, clamp, clamp phase margin, start-up)
set the tester supply at every corner without a reason for benches that have no
tester supply, so signoff stops before their decks; they stand in `signoff/pending`
with the figures of `signoff sim` until the lock gives them a reason.


## Set-up

The project needs the machine's ngspice 45 with its d_cosim shim for Icarus
(`ivlng.so`, `ivlng.vpi` and `libvvp.so` under ngspice's `lib/ngspice`), Yosys with
read_slang, Icarus Verilog,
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

Each block's shortest bench at five cases beyond the signed corners, outside CI
(writes `doc/crossings.csv`, failures included; `BLOCKS=clamp` reruns one block,
see the design notes, Crossings):

    make crossings

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, which CI prints.

## Stage count

`make sweep-stages` runs the chain of `cpr_stage` for N = 2 to 10 at tt behind the
board match and writes `doc/stage_sweep.csv` and `doc/stage_sweep.png` (schematic,
pins loaded with an estimated 40 fF each for pad and test switch). For each N it
finds the amplitude at which a match tuned to the chain's own input delivers the
power that the chain absorbs at -18 dBm and a 1.0 V output, and reuses that match
at -15 dBm and 0.6 V.

| N | Rp (kohm) | Cin (pF) | Cin limit (pF) | match loss (%) | PCE -18 dBm (%) | PCE -15 dBm (%) | RF-off leak, ff_hot (nA) | 10 MHz test current (uA) |
|---|---|---|---|---|---|---|---|---|
| 2 | 52.79 | 0.06352 | 0.1473 | 47.21 | 23.27 | 34.81 | 5067 | 1.402 |
| 3 | 22.79 | 0.07749 | 0.2012 | 34.53 | 40.47 | 31.29 | 652.8 | 2.934 |
| 4 | 16.94 | 0.09293 | 0.2267 | 30.63 | 36.99 | 25.43 | 179.6 | 3.683 |
| 5 | 15.46 | 0.1085 | 0.2354 | 29.49 | 31.33 | 19.48 | 78.57 | 3.963 |
| 6 | 13.5 | 0.1249 | 0.2489 | 27.88 | 27.12 | 17.84 | 44.05 | 4.052 |
| 7 | 11.86 | 0.1415 | 0.2628 | 26.39 | 23.46 | 16.27 | 28.5 | 4.091 |
| 8 | 10.55 | 0.1581 | 0.2762 | 25.1 | 20.34 | 14.75 | 20.2 | 4.112 |
| 9 | 11.5 | 0.1736 | 0.2663 | 26.04 | 17.08 | 13.08 | 15.23 | 4.125 |
| 10 | 11.89 | 0.1892 | 0.2626 | 26.41 | 14.85 | 11.55 | 12 | 4.134 |

Efficiency at -18 dBm peaks at three stages, but the RF-off leakage falls by about
a factor of two for each stage added, because the store's 1.2 V is shared among
them. The rectifier and the clamp share 100 nA at ff_hot, so we chose six stages:
44 nA of leakage leaves room for the clamp, and six stages still give 27 % at
-18 dBm (four times the 1.0 uA load) and 18 % at -15 dBm against the required 12 %.
Seven or more stages gain little test-mode current and lose efficiency.

## Layout of the project

| folder | content |
|---|---|
| `cells/` | one subcircuit a file: `cpr_stage`, `rectifier`, `reference`, `divider`, `comparator`, `monitor`, `clamp`, `load_switch`, `test_switch`, `sucrect_core`, `sucrect`, and `test_sequencer_cosim` (the sequencer's RTL view for d_cosim) |
| `rtl/` | `test_sequencer.sv` |
| `benches/` | plain ngspice decks, the board (`board.inc`) and the measurement scripts run by signoff |
| `scripts/` | board match, stage sweep, sequencer mapping |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | pytest tests of the scripts, the RTL self-check, planted faults and test inputs |
| `doc/` | design review, design notes, the stage sweep |

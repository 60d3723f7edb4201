# sucrect

sucrect is a 915 MHz RF energy-harvesting power-up macro for a batteryless
microcontroller on IHP SG13G2. An off-chip series-coil L-match lifts the antenna
signal into a six-stage modified-gate cross-coupled charge pump (CC-CPR) that
charges an off-chip store on VSTORE. A power-good monitor with a trimmed threshold
raises PG once the store passes 1.0 V, and PG closes a PMOS load switch from VSTORE
to VLOAD. An active shunt clamp keeps the store at or below 1.5 V (0 dBm reaching
a store settled at 1.4 V takes it no higher than 1.399, 1.399 and 1.411 V at tt,
ss_cold and ff_hot, `clamp_charged`), except at ff_hot when 0 dBm reaches a store
that -18 dBm has held at the clamp's knee, where the store peaks at 1.547 V
(`clamp_knee`; both in the CI run below, schematic clamp, extracted rectifier;
pending). For production test, a small SystemVerilog
sequencer on the tester's 1.2 V supply closes a test switch so that a 10 MHz square
wave can power the macro without RF.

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

Figures of the CI run of commit 90a7d27 (`.ci/run` on a clean clone; later commits change only
docs; the run of commit 73f8407 gave the same figures), one `signoff run` of each configuration. Every bench that holds the rectifier
(harvest, leakage, clamp, clamp_charged, clamp_gap, clamp_knee, testmode, burst)
runs its capacitance extraction from the drawn array; the other blocks are
simulated from their schematics with junction areas. Worst value per corner; for trim, the range over
16 mismatch samples. Rows that miss or are not built stand in `signoff/pending`,
which CI prints. At ss_cold `harvest_m18` ran with power-good low, because its
operating point converges there only by ngspice's transient fallback, which drops
the bench's initial state. After 300 uA for 5 us with -18 dBm on, the store falls
under power-good's threshold at every corner (0.870, 0.714 and 0.996 V at tt, ss_cold
and ff_hot, `clamp_m18`'s log, schematic clamp, table of the extracted rectifier); the
figures in the table hold for a start from 0 V,
and a store that weak RF has held at the clamp's knee returns more slowly at ss_cold,
69.0 us after the feed ends (hand run of the `clamp_m18` deck with the feed at 400 us,
schematic clamp, table of the extracted rectifier; design notes). At ff_hot 0 dBm
reaching a store held at the knee passes 1.5 V. These stand in `signoff/pending`.

| row (bench figure) | limit | tt | ss_cold | ff_hot | rectifier netlist |
|---|---|---|---|---|---|
| load current, -18 dBm, store at 1.0 V (`harvest_m18.iload_ua`) | >= 1.0 uA | 4.22 | 3.51 | 4.79 | extracted |
| PCE, -15 dBm, store at 0.6 V (`harvest_m15.pce_pct`) | >= 12 % | 16.67 | 15.03 | 18.16 | extracted |
| PCE stretch (same figure) | >= 25 %, tt | 16.67 (unmet) | | | extracted |
| rectifier alone, -15 dBm (`rectifier_m15.pce_pct`, `signoff/rectifier.toml`) | >= 12 % | 16.81 | 15.16 | 18.54 | extracted |
| test power-up, 10 MHz drive, sequencer as RTL (`testmode.t_pg_us`) | <= 50 us | 28.61 | 30.36 | 28.01 | extracted |
| test sequence (`testmode.sequence_ok`) | 1 | 1 | 1 | 1 | extracted |
| sequencer on kit cells (`sequencer_cells.sequence_ok`, `open_cycles`) | 1, 2 to 5 TCK cycles | 1, 3.37 | 1, 3.37 | 1, 3.36 | none |
| burst power-up, -10 dBm, transistors (`burst.t_pg_us`) | <= 20 us, tt | 7.38 | | | extracted |
| rising threshold after trim, 16 samples (`trim.vth_rise_v`) | 0.95 to 1.05 V | 0.987 to 1.010 | 0.983 to 1.005 | 1.008 to 1.029 | none |
| hysteresis, 16 samples (`trim.hysteresis_mv`) | 80 to 130 mV | 101.6 to 108.7 | 109.4 to 118.2 | 100.0 to 104.7 | none |
| untrimmed threshold, mid code (stretch) | 0.95 to 1.05 V | 0.978 to 1.027 | 0.930 to 0.979 | 1.008 to 1.057 | none |
| monitor quiescent, 1.0 V (`quiescent.iq_na`) | <= 200 nA, tt | 104.8 | | | none |
| clamp, 0 dBm from 0 V (`clamp.vout_max_v`) | <= 1.5 V | 1.309 | 1.223 | 1.426 | extracted |
| clamp, 0 dBm from stores at 1.0, 1.2, 1.4 V, highest over each whole run (`clamp_charged.vout_max_v`; the 1.4 V start from the log in brackets) | <= 1.5 V | 1.418 (1.399) | 1.399 (1.399) | 1.472 (1.411) | extracted |
| same starts, back at 1.0 V with PG high for 1 us (`clamp_charged.t_return_us`) | <= 20 us | 0.54 | 0.44 | 0.37 | extracted |
| 0 dBm 20 us, 1 us gap with -18 dBm on, 0 dBm again, 1 Mohm (`clamp_gap.t_return_us`) | <= 20 us | 0.02 | 1.00 | 0 | extracted, state from the table |
| 0 dBm on a store that -18 dBm held at the knee for 400 us (`clamp_knee.vout_max_v`) | <= 1.5 V | 1.448 | 1.341 | 1.547 (unmet, pending) | extracted, state from the table |
| RF-off leakage, store at 1.2 V (`leakage.ileak_na`) | <= 100 nA, ff_hot | | | 87.9 | extracted |
| clamp phase margin, 0.3 uA to 1 mA (`clamp_loop.phase_margin_deg`) | >= 45 deg | 72.0 | no figure (pending) | 68.2 | none |
| start-up (`startup.settled`, `startup.pg_early_v`) | 1, <= 0.1 V | 1, 0.0091 | 1, 0.0115 | 1, 0.0114 | none |
| load switch (`load_switch.ron_ohm`, `ioff_na`, `t_close_us`) | <= 1 kohm, 50 nA, 0.1 us | 516, 0.183, 0.011 | 610, 0.00324, 0.014 | 418, 8.96, 0.0085 | none |
| test switch off loss, -18 dBm, VDDT 0 V, EN low, high or floating (`test_switch.loss_m18_pct`) | <= 2 % | 0.093 | 0.066 | 0.264 | none |
| test switch off loss, -10 and 0 dBm (`test_switch.loss_high_pct`) | <= 2 % | 0.165 | 0.100 | 0.357 | none |
| test switch capacitance a pin (`test_switch.cpin_ff`) | <= 10 fF | 8.20 | 8.43 | 8.01 | none |
| test-mode swing on the pins (`test_switch.swing_pct`) | >= 90 % | 99.96 | 99.92 | 99.97 | none |
| monitor draw below 0.9 V on 30 mV/us, 0.15 and 0.3 V/us store ramps (`store_ramp.monitor_ua`) | <= 0.5 uA | 0.316 | 0.367 | 0.467 | none |
| clamp draw below 0.9 V, same ramps (`store_ramp.clamp_ua`) | <= 0.5 uA | 0.457 | 0.450 | 0.456 | none |
| load switch draw below 0.9 V, same ramps (`store_ramp.load_switch_ua`) | <= 0.5 uA | 0.0049 | 0.0073 | 0.0096 | none |
| store peak, -18 dBm from a discharged store, 1 Mohm (`clamp_m18.vout_max_v`) | <= 1.5 V | 1.321 | 1.248 | 1.446 | table of the extracted |
| store 400 us after 300 uA for 5 us, -18 dBm on (`clamp_m18.vstore_400us_v`, `pg_high_400us`) | >= 1.0 V, PG high | 1.296, 1 | 1.203, 1 | 1.345, 1 | table of the extracted |

## Layout

`make layout` draws the rectifier's six-stage array with the kit's PCells
(`layout/rectifier.py`, KLayout) into `build/layout/rectifier.gds`; the picture is
`doc/rectifier_layout.png`. Each stage's A and B halves are mirror images, the RF
buses run on the top metals from one end, and a substrate-tie ring surrounds the
NMOS. `signoff/rectifier.toml` checks it alone (DRC, LVS, capacitance-only
extraction and `rectifier_m15` at every corner) and `signoff/sucrect.toml` uses
its extraction in the macro's benches. The other blocks are not drawn yet.

![drawn rectifier](doc/rectifier_layout.png)

## Run time

The CI run of commit 90a7d27 took 2,925 s on 8 cores (48.8 minutes), over the 30
minutes that CI aims at; signoff reports 2,704 s for the macro's benches and 183 s
for the rectifier's. Most runs took up to 25 % longer than in the CI run of f6a2ea9
(2,417 s in all), those of benches without the clamp too (`sequencer_cells` at tt
took 377 s there and 467 s in the run of 73f8407); the cause was not looked into.
`clamp_charged` now runs each start until the store has passed its peak (3,581 s
of a core, from 2,482 s). Its longest run, `burst` at tt, took 1,670 s of one core,
within the bench's own 40-minute limit. The seconds of each sign-off run, one
ngspice thread each, as `.ci/run` prints them (`scripts/bench_times.py`, from the
run folders' times):

| configuration | bench | runs | seconds a run (corner or sample) | sum, s |
|---|---|---|---|---|
| sucrect | clamp_charged | 3 | ff_hot 1437, ss_cold 1045, tt 1099 | 3581 |
| sucrect | testmode | 3 | ff_hot 640, ss_cold 690, tt 669 | 1999 |
| sucrect | trim | 48 | 17 to 79 each | 1930 |
| sucrect | harvest_m15 | 3 | ff_hot 650, ss_cold 648, tt 632 | 1930 |
| sucrect | harvest_m18 | 3 | ff_hot 655, ss_cold 628, tt 630 | 1914 |
| sucrect | test_switch | 3 | ff_hot 561, ss_cold 621, tt 612 | 1794 |
| sucrect | burst | 1 | tt 1670 | 1670 |
| sucrect | sequencer_cells | 3 | ff_hot 505, ss_cold 493, tt 470 | 1468 |
| sucrect | clamp_gap | 3 | ff_hot 402, ss_cold 481, tt 472 | 1355 |
| sucrect | clamp | 3 | ff_hot 431, ss_cold 456, tt 449 | 1336 |
| sucrect | clamp_knee | 3 | ff_hot 218, ss_cold 232, tt 226 | 676 |
| sucrect | clamp_loop | 3 | ff_hot 204, ss_cold 148, tt 307 | 658 |
| rectifier | rectifier_m15 | 3 | ff_hot 178, ss_cold 178, tt 182 | 538 |
| sucrect | clamp_m18 | 3 | ff_hot 100, ss_cold 105, tt 116 | 321 |
| sucrect | startup | 3 | ff_hot 64, ss_cold 90, tt 91 | 244 |
| sucrect | store_ramp | 3 | ff_hot 8, ss_cold 11, tt 10 | 29 |
| sucrect | leakage | 1 | ff_hot 21 | 21 |
| sucrect | quiescent | 1 | tt 6 | 6 |
| sucrect | load_switch | 3 | ff_hot 1, ss_cold 1, tt 1 | 3 |
| all | | 96 | | 21473 |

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

Tests of the project's own scripts, logic and bench measurements:

    make test

Sign-off of every configuration, as CI runs it:

    make signoff

Each block's shortest bench at five cases beyond the signed corners, outside CI
(writes `doc/crossings.csv`, failures included; `BLOCKS=clamp` reruns one block,
see the design notes, Crossings):

    make crossings

The `clamp_m18` bench feeds the store side of the macro with the extracted
rectifier's own -18 dBm output against held store voltage, a table at each
signed corner in `benches/feed_m18.inc`; it is generated, and must be regenerated
after a change to the rectifier, its layout or the board (about 10 minutes on
3 cores):

    make feed-table

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, which CI prints.

## Stage count

`make sweep-stages` runs the chain of `cpr_stage` for N = 2 to 10 at tt behind the
board match and writes `doc/stage_sweep.csv` and `doc/stage_sweep.png` (schematic,
pins loaded with an estimated 40 fF each for pad and test switch). For each N it
finds the amplitude at which a match tuned to the chain's own input delivers the
power that the chain absorbs at -18 dBm and a 1.0 V output, and reuses that match
at -15 dBm and 0.6 V. Its RF runs integrate as the RF benches do (trapezoidal, 80
points a cycle) on the stage as now sized; the plot needs matplotlib.

| N | Rp (kohm) | Cin (pF) | Cin limit (pF) | match loss (%) | PCE -18 dBm (%) | PCE -15 dBm (%) | RF-off leak, ff_hot (nA) | 10 MHz test current (uA) |
|---|---|---|---|---|---|---|---|---|
| 2 | 48.8 | 0.05724 | 0.1514 | 45.93 | 25.38 | 34.81 | 4114 | 1.329 |
| 3 | 22.67 | 0.06792 | 0.2016 | 34.45 | 40.37 | 31.65 | 417.2 | 2.97 |
| 4 | 16.96 | 0.0804 | 0.2266 | 30.64 | 36.24 | 25.38 | 102.2 | 3.667 |
| 5 | 16.27 | 0.09262 | 0.2305 | 30.12 | 29.7 | 19.06 | 42.02 | 3.778 |
| 6 | 14.67 | 0.1053 | 0.2405 | 28.86 | 24.89 | 17.24 | 22.72 | 3.793 |
| 7 | 13.02 | 0.1183 | 0.2527 | 27.45 | 20.83 | 15.57 | 14.39 | 3.801 |
| 8 | 11.54 | 0.1316 | 0.2659 | 26.08 | 17.31 | 14 | 10.09 | 3.808 |
| 9 | 10.78 | 0.1451 | 0.2737 | 25.34 | 14.2 | 12.45 | 7.572 | 3.813 |
| 10 | 11.5 | 0.1582 | 0.2663 | 26.05 | 11.65 | 10.82 | 5.966 | 3.819 |

Efficiency at -18 dBm peaks at three stages, but the RF-off leakage falls by about
a factor of two for each stage added, because the store's 1.2 V is shared among
them. The rectifier and the clamp share 100 nA at ff_hot, so six stages were chosen:
23 nA of leakage leaves room for the clamp, and six stages still give 25 % at
-18 dBm (several times the 1.0 uA load) and 17 % at -15 dBm against the required 12 %.
Seven or more stages gain little test-mode current and lose efficiency. (Rerun of
`make sweep-stages` at eight jobs, schematic stage chain at tt.)

## Layout of the project

| folder | content |
|---|---|
| `cells/` | one subcircuit a file: `cpr_stage`, `rectifier`, `reference`, `divider`, `comparator`, `monitor`, `clamp`, `load_switch`, `test_switch`, `sucrect_core`, `sucrect`, and `test_sequencer_cosim` (the sequencer's RTL view for d_cosim) |
| `rtl/` | `test_sequencer.sv` |
| `benches/` | plain ngspice decks, the board (`board.inc`) and the measurement scripts run by signoff |
| `layout/` | the rectifier's layout script and the picture script |
| `scripts/` | board match, stage sweep, crossings, sequencer mapping, run times of the sign-off runs |
| `signoff/` | the two sign-off configurations (macro, drawn rectifier), their locked limits and the pending list |
| `tests/` | pytest tests of the scripts and of `clamp_charged`'s peak search, the RTL self-check, planted faults and test inputs |
| `doc/` | design review, design notes, the stage sweep, the crossings and the layout picture |

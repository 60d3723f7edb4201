Design notes
============

Each entry is a design failure met while building the macro, with its cause and
the fix. Figures name the run that gave them; all are schematic simulations.

Auxiliary diode referred to the stage input
-------------------------------------------

The first modified-gate stage had its auxiliary diode-connected PMOS between the
switch gate and the stage input, and a leaker from the gate to the stage output to
remove the bias when RF stops. With RF off and the store at 1.2 V, a chain of four
stages drew 1.41 uA at ff_hot (operating point of the chain alone). The leaker held
the gate near the stage output, so the diode saw the whole stage voltage across it,
conducted, and pulled the gate down until the PMOS switch conducted. Referring the
diode to the switch's own node (which shares its DC level with the gate once RF
stops) and placing the leaker across Caux brought the same chain to 180 nA, and six
stages to 44 nA. The old connection was tried as a planted fault, but in the
leakage bench (transient, with the clamp) it raised the figure only from 53 to
83 nA, under the 100 nA limit, so the planted fault is now a short comparator bias
resistor, which the quiescent row catches (342 nA against 200).

Four stages leaked too much with RF off
---------------------------------------

Four stages gave the best -18 dBm efficiency of the candidates that the test drive
can also charge, but with 0.3 V across each stage their RF-off leakage at ff_hot was
180 nA (stage sweep), above the 100 nA that the rectifier and clamp share. Six stages
hold each stage at 0.2 V and leak 44 nA, at a cost of about a quarter of the -18 dBm
output current. The choice is recorded with the sweep in the README.

Board match estimate
--------------------

The plan's match efficiency, 1/(1 + Q/50), treats the coil's loss as if the match
still transformed the rectifier to 50 ohm. A match built that way delivered 4.6 %
less than predicted in the match tests, because the source then sees 50 ohm plus the
coil's loss. ``scripts/match.py`` now designs a conjugate match in which the
transformed rectifier and the coil's loss add to 50 ohm, and its efficiency is the
share that reaches the rectifier (86 % at 3 kohm, 72 % at 13 kohm).

ngspice parameter names
-----------------------

Subcircuit parameters named ``ln`` and ``lp`` in the first trial stage stopped
ngspice with "undefined parameter", because ``ln`` is a function. The cells use
fixed sizes and the trial decks use plain names.

Reference dipped when its precharge disconnected
------------------------------------------------

The reference's start-up circuit first drove VREF directly from a follower and a
sink, and VREF dipped 6 % at ss_cold when the sink turned off after the follower
(startup bench, ss_cold). The precharge level is now built on its own node and
joined to VREF through a transmission gate, and the replica is stopped one
inverter later than the gate opens.

Monitor drew over a microamp with PG high
-----------------------------------------

The first monitor drew 1.3 to 1.5 uA at tt (quiescent bench). The detector's
output floated mid-rail while the detector was off, and the inverter after it
drew through-current. That node is now pulled to the store while PG is high, and
a current-source-loaded stage restores the level.

PG rose at 0.55 V on a 10 us ramp at ss_cold
--------------------------------------------

The replica detector that holds PG low until the reference has settled was slowed
by a large thick-oxide device and by the long rhigh's own capacitance (a 25 Mohm,
0.3 pF line, about 16 us), so its level lagged further than VREF and PG rose early
(startup bench, ss_cold). Small replica devices and a 1 us delay on the detector's
ready signal fixed it.

Time step too small at PG edges
-------------------------------

With gear integration, ngspice stopped with "timestep too small" where a switch
shorted a kit MIM, whose model has only 55 mohm in series. A small rppd in series
with each such capacitor and its switch, and 1 to 2 fF of wire load on logic
nodes, removed the stops in the quiescent and startup benches.

Trim decks stalled at PG edges
------------------------------

Sixteen of 24 ss_cold trim decks stopped with "timestep too small". At the
default charge and current tolerances ngspice's step control did not see the
charge on femtofarad logic nodes and took a 0.25 us step across a PG edge; the
kit's PSP model has no Newton limiting, the first iterations ran to hundreds of
volts and NaN, and every shorter step restarted from there. The trim, quiescent and
startup decks set ``chgtol=1e-17 abstol=1e-14``, after which 230 decks over
corners, codes and step limits ran clean and the thresholds moved by less than
1 mV. A retry on other step limits that had covered the stalls was removed.

PG rose early on 70 to 130 us ramps at ss_cold
----------------------------------------------

On store ramps of 70 to 130 us at ss_cold, PG rose at a 0.70 to 0.82 V store. The
reference's start-up window (about 15 us) closed before the ramp ended and the
core then lagged (VREF 0.23 V at a 0.71 V store), and the detector, unbiased below
about 0.8 V, reported ready. The window resistor was doubled (window 28 us at
ss_cold after a fast ramp), and a 100 us ramp was added to the startup bench. A
scan of ramps from 30 us to 1 ms at every corner then kept PG below 12 mV until
the store passed 0.9 V.

Detector ready latch raced at ff_hot
------------------------------------

The detector's ready node crept slowly through the next gate's trip point at
ff_hot; the crowbar current dipped the store, the detector glitched and cleared
the node again, and PG stayed low 20 us after a 1 us ramp once a PG keeper was
added. A small PMOS now latches the ready node.

PG at half the store near 0.1 V
-------------------------------

On the 1 ms ramp at ff_hot, PG followed half the store near 0.1 V (57 mV), because
the PG logic has no gain at that supply. A stacked keeper on PG, gated by PGB,
holds PG down there (11.7 mV after the fix).

Sequencer flop flipped without a clock edge
-------------------------------------------

In the transistor run of the mapped sequencer, the first synchroniser flop's
output flipped when PG moved, with the clock steady, so the switch opened 2.25
instead of 3.25 TCK cycles after PG. ngspice's gear integration at the default
trtol accepted a step in which the kit flop's latch settled the wrong way. The
testmode deck sets trtol=1, checked against a trap run with a 0.2 ns step; trap
itself stops at ff_hot on the TCK edges, so it is not used.

Unused key-register bit
-----------------------

The first sequencer RTL stored eight key bits but compared the window that the
incoming TDI bit completes, so Yosys dropped one flop and Verilator flagged it.
The register is now seven stored bits plus TDI.

Isolated p-well stalled the 10 MHz test drive
---------------------------------------------

The first rectifier had its NMOS pairs in isolboxes with the p-well on the stage
input. In the 10 MHz test drive from a discharged store, ngspice stopped with
"timestep too small" at the first stage's pump node within the first 0.1 to 2 us,
whatever the integration options; removing the isolbox's perimeter junction term
in the upper stages let the run finish. The NMOS pairs now sit in the substrate.
The body effect costs about 11 % of the -18 dBm current (ideal-drive chain at tt)
and halves the RF-off leakage (44 to 21 nA for six stages at ff_hot).

Test-switch wells
-----------------

With the switch's wells biased only through the devices' own junctions, the off
loss at -10 dBm and ff_hot was 1.74 %: a swing of +-0.37 V never forward-biases the
junctions, so the gates stayed at 0 V and conducted. Small cross-coupled peak
detectors on the RF pins now pump the wells, and drivers that need no VDDT hold the
gates at the well levels (0.22 % at ff_hot). Detectors of 0.5 and 1 um lost 0.35
and 0.66 % at their zero crossings, so the smallest device is used. Thick-oxide
detectors with the deep n-well on the positive well let the well-to-well
capacitance drag the negative well up at ss_cold (0.5 % at -18 dBm), so the deep
n-well sits on VDDT.

Test mode stalls at ff_hot
--------------------------

In the CI run the test drive raised power-good within 50 us at tt (39.3 us) and
ss_cold (33.0 us) but not at ff_hot, where the store reached only 0.49 V in 55 us:
about 3 uA of the drive's 3.6 uA is drawn from a half-charged store there. The
cause is not found yet; the first suspect is the clamp's first cut at low store
voltage. The row stands in ``signoff/pending``. With the sequencer as its RTL the
run ends the same way (0.487 V at 55 us, signoff sim). The cause was the clamp,
which drew up to 10.6 uA on the 30 mV/us ramp (``store_ramp``). With the clamp
redesigned (shunt clamp, below) it draws at most 0.42 uA there, and the test
drive raises power-good in 28.6, 30.3 and 28.0 us at tt, ss_cold and ff_hot
(CI run of commit d626035, extracted rectifier).

Test-mode run time
------------------

The testmode bench, which runs the whole macro with the sequencer as 484 kit
transistors, took 1,797 s (tt), 1,561 s (ss_cold) and 2,385 s (ff_hot) of CPU in
the CI run, against 15 minutes a run. The 10 MHz drive's 1 ns edges set about
2,800 time points a simulated microsecond, and at each point the sequencer's
transistors cost twice as much as the analog core (14 ms a point with them, 4.6 ms
with the RTL in their place, at tt). A coarser step limit or looser trtol would not have been enough,
and trtol = 1 is needed by the kit flops.

In testmode the sequencer now acts as its RTL (``rtl/test_sequencer.sv``, compiled
by ``make all``) in Icarus through ngspice's d_cosim, with kit buffers on VDDT at
each of its pins (``cells/test_sequencer_cosim.sp``). The switch enable is therefore
still driven by a kit cell on the tester supply and falls with VDDT. The kit-cell
netlist of the whole sequencer runs in a bench of its own,
``benches/sequencer_cells.sp``, through test entry and switch opening at every
corner, with PG at 0.95 V through 5 kohm and the test switch as its load. We chose
Icarus over Verilator because the RTL's ports go straight to d_cosim without a
generated wrapper.

The two views agree at tt: power-good 39.347 us after the switch closed with the kit
cells (trtol = 1) and 39.345 us with the RTL (default trtol), with the switch
closing 1.1 ns later behind the extra buffer and bridge. The CPU times below are
ngspice's on one core of the development machine, from signoff sim (the kit-cell
run is the same generated deck run by hand):

voltage. The row stands in ``signoff/pending``.

Monitor drew microamps on a slowly rising store
-----------------------------------------------

On a 30 mV/us store ramp (the test-mode rate) the monitor peaks at 2.50 uA
(tt), 2.15 uA (ss_cold) and 2.94 uA (ff_hot) below 0.9 V, and draws 0.4 to
1.4 uA between 0.75 and 1.17 V, against 60 to 300 nA in DC (signoff sim
store_ramp, schematic, and runs of the monitor with one ammeter on every device
that draws from the store). Two branches cause it, both logic that switches while
the store rises slowly:

- The start-up window's inverter chain. T, the RC-delayed store, crosses the
  first inverter over tens of microseconds, and its short devices conduct
  through: 0.4 uA at 1.0 V and 1.0 uA at 1.15 V at tt, 0.6 uA at ff_hot. When the
  window closes at ff_hot (0.66 V on the ramp) the next stages draw 1.5 uA (I4)
  and 0.6 uA (I2) through.
- The detector's OK latch. When the detector reports ready (0.75 V at tt,
  0.68 V at ff_hot), MOKF (0.3/1 um) charges COK in a 2.2 uA spike, and the OKN
  inverter and the OKP gate, fed by the slowly rising OKH, add 0.1 to 0.4 uA.

The peaks are short, so the charge stays inside the test-mode budget of 20 pC
for the monitor and leakage over the 40 us (125 pC in all, 105 pC of it for the
store). From 0 to 1.05 V at 30 mV/us the landed monitor takes 8.0 pC (tt),
5.5 pC (ss_cold) and 16.3 pC (ff_hot), a mean of 228, 156 and 465 nA (device-
ammeter runs, schematic, PG loaded with 50 fF). At ff_hot that leaves about 4 pC
for leakage, so the margin there is thin.

Narrow long devices (0.15 um wide, 10 to 20 um long) in the four window
inverters, the OKN inverter and MOKF hold each through-current to tens of nA.
With them the monitor peaked at 0.343 uA (tt), 0.287 uA (ss_cold) and 0.725 uA
(ff_hot) on the 30 mV/us ramp, and the startup rows (settled = 1, pg_early_v 5
to 11 mV) and the quiescent row (84.3 nA at tt) still passed (signoff sim,
schematic). At ff_hot the OKP gate still drew 0.3 uA when it switched. Starving
that gate too (0.15/20 pull-ups, 0.15/4 pull-downs) brought ff_hot to 0.474 uA,
but then PG chattered at its rising edge: as PG rises, PGB falls and OKN rises,
and with the gate's slow pull-ups the two pull-downs overlapped long enough to
drop OKP, so PG fell and rose again within 10 ns. The trim bench then read the
first fall as the falling threshold (hysteresis 1.2 mV at tt over 4 samples,
signoff sim). These sizes are not landed: the gate needs its pull-downs ordered
(PGB first), not only starved, and the change needs the full trim run.

Monitor draw on 0.15 and 0.3 V/us ramps
---------------------------------------

On the faster ramps the landed monitor draws 0.85, 1.11 and 0.68 uA (0.15 V/us)
and 1.52, 1.75 and 1.14 uA (0.3 V/us) at tt, ss_cold and ff_hot (signoff sim
store_ramp, schematic). The device ammeters give three causes besides the logic
above:

- Every Mohm of rhigh hung on the store holds about 17 fF to the substrate. The
  detector's 25 Mohm RD and the replica's 9 Mohm RA sit behind PMOS switches that
  turn on only once the store passes the PMOS threshold, and then charge the
  whole line at once: 0.3 to 0.74 uA at 0.3 V/us.
- The comparator's start-up transistor MS1 pulls VP down while X is high, and the
  bias overshoots to 0.2 to 0.45 uA.
- The divider's compensation capacitors and the window's RT and CT draw 0.1 to
  0.15 uA each at 0.3 V/us, as they must to follow the store.

A redesign was simulated and not landed. It fed the window timer, the replica,
the detector and the OK delay from mirrors of the comparator's bias instead of
rhigh lines, put the slow logic on bias-limited supplies, and halved the
compensation capacitors. It held the draw to 0.10 to 0.37 uA on the 30 mV/us
and 0.15 V/us ramps and 0.27 to 0.48 uA at 0.3 V/us, but it broke the start-up
at ss_cold. The comparator's bias there is 4.6 nA, not the 13 nA that the landed
circuit shows, so the precharge and the OK delay slowed: a window short enough
for VREF to be within 2% 20 us after a fast ramp at tt was too short at ss_cold
(startup settled = 0 on the 10 us ramp, VREF 0.345 V of 0.383 V), a weaker
start-up kick let PG rise to 0.26 V at 0.78 V on a 30 mV/us ramp, and quartering
the compensation moved PG on a 0.15 V/us ramp at tt from 1.29 to 1.38 V.
Logic that shared one bias-limited supply also stuck half-way (OKN and OKP at
0.35 to 0.5 V, PG never high in the quiescent bench), because a gate whose input
came from the same supply drained it; each gate needs a supply of its own.

Comparator start-up stays on at ss_cold
---------------------------------------

At ss_cold the comparator's start-up node X does not discharge: it sits at about
0.27 V while the store rises from 0.6 to 1.2 V at 30 mV/us, MS1 keeps pulling VP
down, and the bias runs at 13 nA instead of the 4.6 nA that the beta multiplier
sets (device-ammeter runs at 0.9 to 1.0 V; the redesign above, in which X
discharges, gave 4.6 nA). MS2 (0.3/0.5 um, gate VN) conducts almost nothing at
VN of about 0.22 V, so X holds. The monitor meets its rows in this state, and its
start-up timing at ss_cold depends on it, so it is recorded here and left as it
is.

Monitor ramp draw under 0.5 uA
------------------------------

The monitor now draws at most 0.32 uA (tt), 0.37 uA (ss_cold) and 0.47 uA
(ff_hot) below 0.9 V on the three store ramps. Every node that can switch while
the store is below 0.9 V is pulled up through a bounded current, and no resistor
is switched onto the store:

- The comparator's bias drives a PMOS diode (BP). The window gates, the replica,
  the detector and OKP each take one or four bias currents from it. A mirror's
  gate follows the store, so its channel does not charge on the ramp.
- The detector's 18 Mohm source and the replica's 9 Mohm source are bias
  currents (MDM, SL). The detector runs whatever PG does (16 nA at tt).
- The start-up window's RC (15 Mohm, 1.9 pF) is a half-size copy of M1 at zero
  Vgs charging 24 fF, so the window tracks the core's own speed: 26 us after a
  1 us ramp at ss_cold, under 1 us at tt, never at ff_hot. The replica is a
  quarter of its former size and B lies within 1% of the core at ss_cold.
- OKH charges from four times DY's current, so the ready delay cannot start on
  an unbiased detector and draws a few nA instead of a 2.2 uA spike. OK stays
  set across the PG edges, so OKP has no race there.
- The comparator's beta multiplier has a ratio of 2 and an RB a third as long,
  its start-up is the share of the store slope that a 6 fF MIM feeds into VN,
  and thick-oxide devices limit its second stage and output.

The figures in the table are schematic, from ``signoff sim`` on this version and,
in the row marked before, on the previous one.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - CPU
     - CPU a microsecond
   * - testmode, kit cells, tt
     - 44.1 us
     - 1,706 s
     - 38.7 s
   * - testmode, RTL, tt
     - 44.1 us
     - 564 s
     - 12.8 s
   * - testmode, RTL, ss_cold
     - 37.8 us
     - 537 s
     - 14.2 s
   * - testmode, RTL, ff_hot (no PG, stopped at 55 us)
     - 55.0 us
     - 751 s
     - 13.7 s
   * - sequencer_cells, tt, ss_cold, ff_hot
     - 5.6 us
     - 145 s, 130 s, 115 s
     - 20 to 26 s

A repeat of the tt testmode run took 700 s with the machine more heavily loaded, so
these times vary by about 20 %, and ff_hot, which runs its full 55 us until the
store's stall there is mended, has the least margin to 15 minutes.

Test-switch off loss and the pins' common mode
----------------------------------------------

The first test-switch bench started its RF runs with uic and only the stage outputs
set. The pump capacitors charged in the first cycles and lifted the RF pins' common
mode by about 0.4 V, which the board's 10 Mohm common-mode path releases only over
thousands of cycles. The p-well (NEG) followed the pins' lowest level to about
0.2 V above VSS, so the NMOS of each transmission gate, whose gate is held at NEG,
conducted into TDRV at 0 V: 0.57 % of the available power at -18 dBm and tt,
against 0.10 % from the operating point (signoff sim, schematic). At ss_cold the
same start stopped ngspice ("timestep too small") from -5 dBm up. The bench now
starts from the operating point, which ngspice reaches only through its transient
fallback and only with VDDT driven straight from its source, and the wells then
start below and above the pins. The switch's off loss rises steeply with the pins'
common mode, so a board that biases the pins above VSS would raise it.

Drawn rectifier lost two thirds of its efficiency
-------------------------------------------------

The first drawing of the rectifier placed the devices in one row under a channel of
Metal3 tracks, with the capacitors above it, the A and B tracks side by side across the
whole stage, and the pump capacitors turned over so that their top plates sat on the RF
buses. It passed DRC and LVS, but rectifier_m15 on the extraction read 4.4 % at tt and
2.3 % at ss_cold (signoff sim, extracted). Magic found about 18 fF on each pump node
(6.3 fF between A and B, 5.9 fF to VSS, 2.6 fF to the stage output) against the 2 fF
estimate. Each pump node reaches its pin through 216 fF, so its wiring detunes the board
match as much as capacitance on the pins themselves, and turning the pump capacitor over
only moves its bottom plate's 2.7 fF from the pin to the node. The pumps went back to the
bottom plate on the bus, and each half now keeps its own node local: its PMOS switch,
auxiliary diode, the leaker gated by that node and the Caux whose bottom plate it is. The
NMOS pair crosses its gates on two short jumpers, so only the two switch gate nets cross
the stage.

Extracted devices read 2 % below the schematic
----------------------------------------------

With every extracted capacitance removed, the drawn devices gave 13.65 % at tt against
15.64 % for the schematic without wire estimates (rectifier_m15, hand runs). The
extraction instantiates the kit's MOS with ``pre_layout=0``, which drops the overlap and
fringe charge that the layout is to supply; setting it back to 1 on the devices alone
recovered 15.65 %. Small extra capacitance on A and B raised the figure from there (3 fF
between A and B in every stage gave 15.8 %, 10 fF gave 11.4 %), so the board match leaves
the drawn wiring a budget of a few femtofarads a node, not the tens that the first drawing
had.

Second drawing still short at ss_cold
-------------------------------------

With the nodes local but the devices still below a channel of tracks, rectifier_m15 read
11.3 % at tt and 9.7 % at ss_cold (signoff sim, extracted). Removing the extracted
capacitance of one kind at a time from that netlist located the loss: the pump nodes'
wiring cost 4.5 points, the pins' capacitance to VSS 2.8 and the gate nodes' 1.5 (hand
runs at tt). The devices now sit under the capacitors (each n-well under the Caux whose
bottom plate is that half's node, the NMOS pair under the hold capacitor), which removed
the channel and brought the stage pitch from 22.2 to 13.8 um. The RF bus runs on a ledge
of the pump's bottom plate, the hold plate stands 1.6 um from the Caux plates, and the
leaker stands apart from the diode so that the two gate nets' risers do not couple. The
extracted rectifier now gives 14.0 % at tt, 12.8 % at ss_cold and 14.4 % at ff_hot
(signoff run signoff/rectifier.toml).

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``store_ramp.monitor_ua``, 30 mV/us
     - 0.117
     - 0.131
     - 0.252
   * - ``store_ramp.monitor_ua``, 0.15 V/us
     - 0.214
     - 0.276
     - 0.348
   * - ``store_ramp.monitor_ua``, 0.3 V/us
     - 0.316
     - 0.366
     - 0.467
   * - Same, before (30 mV/us, 0.15, 0.3 V/us)
     - 2.50, 0.85, 1.52
     - 2.15, 1.11, 1.75
     - 2.94, 0.68, 1.14
   * - ``trim.vth_rise_v``, 16 samples
     - 0.987 to 1.011 V
     - 0.983 to 1.005 V
     - 1.008 to 1.029 V
   * - ``trim.hysteresis_mv``, 16 samples
     - 101.6 to 108.7 mV
     - 109.4 to 118.2 mV
     - 100.0 to 104.7 mV
   * - ``quiescent.iq_na``
     - 104.8
     -
     -
   * - ``startup.settled``, ``startup.pg_early_v``
     - 1, 5.6 mV
     - 1, 5.6 mV
     - 1, 11.1 mV

The planted fault (comparator bias resistor at a tenth of its length) raises
``quiescent.iq_na`` to 532 nA at tt (``signoff sim`` on a patched copy). In all
170 trim runs PG rises once and falls once. On the 0.3 V/us ramp at ss_cold,
VREF first comes within 2% of its final value at 3.8 us, with the store at
1.11 V; before, at 4.8 us and 1.42 V (monitor, load switch and the store-ramp
source, hand-run ngspice). When PG rises there, the load switch steps the store
down by 40 mV and VREF moves by 3.5% for about 0.2 us (3.3% before). On the
30 mV/us ramp the monitor draws at most 0.14, 0.14 and 0.30 uA between 0.9 V
and the PG edge (0.86, 0.29 and 1.10 uA before) and takes 2.6, 2.9 and 5.5 pC up
to 1.05 V (9.6, 6.3 and 18.9 pC before; tt, ss_cold, ff_hot, same bench). PG
rises there 40 mV later than before at tt, because VREF is now the core's own;
before, the window held VREF at the replica's value, 3% low at tt.

Current limits from long devices on the store
---------------------------------------------

The first attempt kept the circuit and limited the gates that switch below 0.9 V
with narrow long PMOS (0.15/50 um, gate at VSS) in their supplies, and moved the
switches of the rhigh lines to their ground ends. The 30 mV/us ramp came to
0.28, 0.29 and 0.49 uA (tt, ss_cold, ff_hot), but the 0.3 V/us ramp stayed at
1.19, 1.35 and 1.13 uA (monitor alone on the store-ramp source, an ammeter on
every store device, hand-run ngspice). A limiter with its gate at VSS carries an
inverted channel whose charge grows with the store, about 30 nA each at
0.3 V/us for eight of them. An rhigh line tied to the store charges its own
capacitance, 17.5 fF per Mohm at each end in the kit's model, with the ramp:
0.1 to 0.15 uA each for the window, detector and replica lines. The limits now
come from a mirror whose gate follows the store, and no rhigh line hangs on the
store.

Thick-oxide pull-ups dead at a low store
----------------------------------------

With thick-oxide PMOS as the window's weak pull-ups, the window never opened at
ss_cold on the 30 mV/us ramp, because those devices conduct only above about
0.7 V there. VREF, left to the core, was 0.25 V at a 0.9 V store, the detector
held OK low, and PG had not risen at 1.2 V (same hand-run bench). The window
gates now take their current from BP, so the window opens as soon as the bias
runs, at about 0.6 V at ss_cold.

PG at 0.72 V from an unbiased detector
--------------------------------------

With the ready delay charged from BP, PG rose at a 0.72 V store on the 30 mV/us
ramp at ss_cold. The detector's DX sat low while its bias was still starting, the
delay ran, and the comparator's output was high because VREF still lagged. OKH
now charges from a copy of DY's current, which is zero while the detector has no
bias, and DX rises before OKH can reach the OKN trip once the bias arrives.

Comparator bias overshoot on fast ramps at ss_cold
--------------------------------------------------

With the limits mirrored from the comparator's bias, every overshoot of that
bias showed in all of them: 0.59 to 0.89 uA on the 0.3 V/us ramp at ss_cold
(same bench). The beta multiplier cannot regulate until the capacitance of RB at
NS (about 240 fF in the model) has charged, and with a ratio of 8 the loop ran
away until it had, to 0.35 uA in the comparator alone (the comparator on the
store-ramp source with its inputs at fixed fractions of the store, hand-run
ngspice). A thick-oxide kick delayed the start to 0.83 V and peaked at 0.76 uA;
a capacitor from VP to the store delayed it to 0.8 V (0.89 uA); a capacitor on
VN and 1 to 4 Mohm in the PMOS sources left 0.23 to 0.48 uA at tt and ss_cold in
the comparator alone. A ratio of 2 with RB a third as long, started by the slope
current through a 6 fF MIM into VN, brings the comparator alone to 81 nA at most
on that ramp at the three corners. X now discharges at every corner, so the
ss_cold bias is the 6.5 nA that RB sets rather than the 13 nA of the stuck
start-up noted above.

Ready delay of 7 to 9 us
------------------------

With OKH charged from twice DY's current onto 13.5 fF, PG rose 9.5 us (tt),
8.8 us (ss_cold) and 7.7 us (ff_hot) after a 1 us store ramp, against 5.5, 6.6
and 7.2 us before (hand-run ngspice, monitor with 0.3 pF on PG). Four times DY's
current onto 6 fF gives 6.3, 6.3 and 3.1 us.

PG rose again after falling at ss_cold
--------------------------------------

With the detector still switched off while PG was high, one of 48 trim
samples (ss_cold, sample 4, code 5) showed PG rising again 5.4 us after its
falling edge, for 0.1 us (``signoff sim trim``). When PG fell, MDX released DX
and the detector came back on; the charge that MD1 took from VREF moved VREF by
7 to 13 mV at ss_cold, where the core needs about 75 us to recover, while the
divider's hysteresis was still settling with a time constant of about 7 us. The
comparator's overdrive stayed at about 5 mV, COUT rose again, and the ready
delay let PG follow. The trim bench read the first fall, so its figures were
not affected. The detector now runs whatever PG does, and DX does not swing at
the PG edges; in the same sample VREF moves by 0.5 mV and PG falls once.

Shunt clamp
-----------

The clamp's level amplifier on VREF and T4 sets the DC knee; a rise amplifier on
the same comparison (enabled by PG), a threshold-difference slope pair for 0 dBm
starts, a rise sink, a ramp sink and a fall sink move G at the store's rate and
are idle at rest, so the loop's phase margin is the level amplifier's with the
60 fF fast path; a release on PG's falling edge empties G once the store has
dropped under power-good's threshold. The runs below are hand-run ngspice of the store side (monitor, clamp, load
switch, pads and wire loads, 100 pF, 1 Mohm, mid trim code) fed by a table of the
extracted rectifier's -18 dBm output, the method of ``clamp_m18``, unless a bench
is named.

The clamp of the previous design failed in ordinary use at -18 dBm. At ff_hot the
store rose to 1.740 V from a discharged store: on a rise of about 20 mV/us only the
level pair's picoamp outputs and the 20 fF path moved G, a few mV/us, and the slope
pair stayed in its dead zone. At ss_cold, after 300 uA for 5 us, the store sat at
0.974 V with power-good low 400 us later: the beta multiplier never started
(VN 0.11 V), so nothing discharged G. The same failed start-up was the second DC
state that ``clamp_loop`` met at ss_cold, and it gave the slow release listed
before as clamp_release.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Cause
   * - Level amplifier at the full multiplier current, 250 fF fast path
     - Phase margin 64 and 42 degrees (tt, ff_hot); weak peaks 1.49 to 1.56 V;
       the clamp drew 15 uA at 0.83 V on a 0.3 V/us ramp at ss_cold.
     - A linear path cannot move G 0.4 V within the store's last 130 mV at ff_hot
       and keep its zero under the crossing; the large fast path lifts G with the
       store before any bias runs.
   * - Start-up that pulls VP down (1/2 um), kick through 20 fF
     - The bias started at ss_cold, but 300 uA from 0 V peaked at 1.71 V at
       ff_hot (1.40 V before).
     - The kick flooded every VP mirror, and the slope pair's dead zone with
       them, during the start.
   * - Window pair on T4 and VREF with dead zones
     - Weak peaks 1.52 to 1.77 V.
     - Its output near the knee was a few nA: a pair on a 4/13 tap resolves
       only about 15 mV at the tap.
   * - Release while PG is low
     - At ss_cold PG rose at 0.82 V after a fast start, which switched the
       release off.
     - PG follows a comparator that had not yet settled; removed.
   * - Adopted: level amplifier at 1/8 of the multiplier, 60 fF; rise amplifier
       with a tail of 4x the rise current less a fixed 1.5x; follower kick into VN
     - Weak peaks 1.245, 1.318 and 1.444 V; 1.159, 1.296 and 1.342 V 400 us after
       the strong feed, PG high (ss_cold, tt, ff_hot; signoff sim clamp_m18).
     - The rise amplifier gives G about five times the store's rise over the knee
       and holds it down under the knee; the follower limits the kick through RB.

Two further faults were found on the way. A narrow 0.25 um device in the rise
amplifier's standing bias gave twice its ratio, so the amplifier conducted at rest
and the phase margin fell to 22 degrees; the ratio devices are now 0.5 um wide.
With a 4/2 um input on VREF the rise amplifier's gate load held VREF 2.7 % off its
final level 20 us after a 40 us ramp at ss_cold (startup bench); the inputs on
VREF are 1/1 um.

The divider carries only about
5 pA at ss_cold, close to ngspice's default gmin of 1 pS a node, so
``clamp_loop`` sets gmin to 1e-15. Even so, an operating point found cold at
ss_cold lands in a second solution with the multiplier near a tenth of its current
and G high, which a DC sweep up from 1.0 V does not reach (the sweep's knee is at
1.20 V with VN 0.465 V). Handing the sweep's node voltages to the operating point
as nodesets did not keep it there, nor did skipping the direct Newton step
(``noopiter``). With the fall sink, the release and the tail refill the bisection
at ss_cold finds no point carrying 0.3 uA (345 nA at 1.152 V, G 0.605 V, VN 0.420 V;
``signoff sim clamp_loop``), so the phase margin at ss_cold stays pending.

Clamp held the store under power-good after a strong feed
--------------------------------------------------------

When a 0 dBm carrier stopped for a microsecond and came back, or reached a store
settled at 1.4 V, the previous clamp held the store far under power-good's
threshold with 0 dBm on at ff_hot and tt. In ``clamp_charged``'s start from 1.4 V
at ff_hot the store fell to 0.577 V within 0.5 us and was at 0.74 V 6 us later, G
at 0.73 V (hand run of the generated deck, schematic clamp). Nothing took G down
while the store fell. The network that was meant to do so senses the capacitance
of its node FD to ground, not its 100 fF from the store, so it acts on rises: in
a 300 uA start from 0 V at ff_hot its output FN reached 0.19 V during the rise and
stayed at or under 0 V through each fall (hand runs of the ``clamp_gap`` and
``clamp_m18`` decks). Under 0.7 V the level amplifier's mirrors have no headroom
left either. The network stays, described as the rise sink that it is.

The clamp now has a fall sink: 120 fF from the store into the source of a
common-gate device biased at a quarter of the multiplier, whose current, doubled
and less a dead zone of four times the multiplier, goes 4x onto G. At rest its
output is in the dead zone, so the phase margin is unchanged. A release on PG's
falling edge empties G once the store has dropped under power-good's threshold:
PG's edge pulls a node under the store through 40 fF, and a thin-oxide PMOS lifts
the release gate until PG rises again. After 300 uA for 5 us from a discharged
store with -18 dBm on (``signoff sim clamp_m18``, schematic clamp) the store dips
to 1.003, 0.873 and 0.714 V at ff_hot, tt and ss_cold and is back at 1.0 V 0,
4.6 and 11.6 us after the feed ends (the previous clamp: 0.665 V at ss_cold; 7.1,
12.6 and 329 us). Where -18 dBm has first held the store
at the knee for 400 us, the same feed leaves the store at or above 1.03 V at tt
and ff_hot; at ss_cold the store dips to 0.855 V, is over 1.0 V again within 7 us,
then sags to 0.953 V while the level amplifier takes G down at a fraction of a
millivolt a microsecond, and is at 1.0 V for good 98.6 us after the feed ends, PG
high throughout (hand run of the ``clamp_m18`` deck with the feed at 400 us). This
stays pending as clamp_release; the tail refill (clamp overshoot after the fall from
a held store, below) moved these figures.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Cause
   * - Release gated by the monitor's ready node, brought out as a new output
     - PG never rose; the store reached 1.95 V (store-side run, 300 uA)
     - The gate load slowed the ready node, which rises on one bias current.
   * - Release gated by the comparator output and armed by PG
     - Thin-oxide bottom device: 1.84 V under -18 dBm at ff_hot. Thick oxide: the
       comparator output stayed high at 0.70 V at tt and ss_cold.
     - Thin-oxide leakage beat the level amplifier's 0.5 nA; the reference sags
       with the store.
   * - Fall trigger from a held copy of the store
     - Never fired; with a pull-down gate on tap T8, 1.615 V at ff_hot under 300 uA
     - The held node drained through the trigger's subthreshold current; the gate
       upset the tap ratio.
   * - Kicker pulling a node under ground through 250 fF
     - 2.57 V after 400 us of -18 dBm at ff_hot
     - A thin-oxide device's leakage lost the knee.
   * - Release kicked from PG's inverse through 40 fF, thin-oxide decay device
     - RF-off leakage 95.0 nA at ff_hot (81.7 nA before)
     - The decay device's 3 um2 gate at the store tunnelled 13 nA.
   * - Release kicked from PG, thick-oxide pull-up on the kicked node
     - Clamp ramp draw 0.521 uA at ff_hot (``store_ramp``)
     - Under 0.6 V the node stayed low, the release gate followed the store and
       drew 0.13 uA through its decay device.
   * - Common-gate fall sink straight onto G, gate on VN, 120 fF
     - The store still dipped to 0.661 and 0.627 V at tt and ss_cold after the
       strong feed
     - After a rise its source node rests at 0.42 V, and the fall spends itself
       bringing it down.
   * - Fall sink with a standing bias, 4x then 4x, dead zone of twice the
       multiplier
     - At ff_hot the store ran to 2.13 V under the -18 dBm table
     - The output node stayed in conduction after the fall and held G at 0 V.
   * - Adopted: dead zone of four times the multiplier, 2x then 4x, 120 fF
     - See above; phase margin 68.1 deg and RF-off leakage 87.8 nA at ff_hot, clamp
       ramp draw 0.448 to 0.456 uA (``signoff sim``, schematic)
     - Its 36 nA on a 0.3 V/us rise and the release's pull-up (0.15/2 um, as
       0.15/6 um let the node lag at ss_cold) keep the ramp draw in its limit.

Clamp overshoot from the knee
-----------------------------

0 dBm reaching a store that -18 dBm holds at the clamp's knee peaks at 1.548 V
at ff_hot (``signoff sim clamp_knee``, schematic clamp; the previous clamp gave
1.544 V), over the 1.5 V of the clamp's row; tt and ss_cold give 1.448 and
1.343 V. From the knee the store rises about 0.6 V/us. The rise amplifier's
tail follows the rise current through a diode, TR, which rides up with the store
through 240 fF and needs about 0.15 V more before it carries that current, so the
amplifier acts only after 0.2 us, when the store has passed 1.45 V; until then
only the 60 fF path moves G (hand run of the ``clamp_knee`` deck at ff_hot). The
tail's own node did not set the delay: biased at rest, it changed nothing.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Cause
   * - Catch diode holding the tail node at a thick-oxide gate voltage
     - 1.528 V (hand run from the same state); phase margin 21 deg at ff_hot
     - At 0.44 V the catch left the pair slightly on behind 16x outputs.
   * - 400 fF, a standing half of the multiplier, dead zone of 2.5x, catch
     - 1.491, 1.406 and 1.297 V at ff_hot, tt, ss_cold; phase margin 26 and 32 deg
       at ff_hot and tt, RF-off leakage 108.3 nA
     - The standing 0.5 um device gave more than its ratio and left the tail on
       at rest.
   * - Tail biased at the multiplier, dead zones of 3x at the outputs
     - 1.543 V at ff_hot; ``clamp_loop``'s operating point fell to ngspice's
       transient fallback at 1 uA
     - The diode delay above, not the tail node, sets the response.

The row stays pending as clamp_knee_0dbm with its best figure; the README says
under which input the clamp passes 1.5 V. With the tail refill (next section) it
reads 1.547, 1.448 and 1.341 V at ff_hot, tt and ss_cold (CI run of commit 73f8407,
schematic clamp, extracted rectifier).

Clamp overshoot after the fall from a held store
------------------------------------------------

From a store held at 1.4 V, 0 dBm at ff_hot took the store to 1.573 V
(``clamp_charged`` deck, schematic clamp, extracted rectifier). The bench's peak
search had stopped at 0.4 us, at the first point 2 mV under the running maximum,
which from 1.4 V is the start itself, so it printed 1.399 V. It now takes the
highest value over the whole run, which goes on until that value lies 0.3 us back
or more, the store is 2 mV under it and rises under 50 mV/us, and the store has
been at 1.0 V or more with PG high for 1 us. A first cut searched for the peak
from the store's lowest point; from 1.2 V at tt the store peaks at 1.418 V, falls
to 1.071 V and creeps back, so that search would have run to the bench's 22 us
bound (hand run). ``tests/test_clamp_charged_peak.py`` runs the bench's control
block on both shapes and on a store still rising at 22 us, which must fail.

The shunt starts near its 1 mA point with G at 1.28 V and drains the store to
0.985 V within 85 ns. That fall pulls the rise amplifier's tail bias TR from 0.29
to -0.09 V through its 240 fF, and TR climbs back only at the store's own rate, so
the tail conducts from 0.85 us, when the store is at 1.48 V. The fall sink's
output also lingers at 0.2 to 0.4 V while the store climbs back at 0.7 V/us, and
sinks G (hand run of the deck's 1.4 V start with the clamp's currents probed).

The fix is a tail refill: the fall sink's output, less a dead zone of the
multiplier, goes 4x into TR, so the amplifier is awake when the store comes back
through the knee. The fall sink's output diode and its sink onto G are narrowed
(0.75 and 3 um, ratio kept) so that the refill's input does not slow that node.
The same start now climbs back to 1.411 V after its dip and settles near 1.3 V.

.. list-table::
   :header-rows: 1

   * - Attempt (hand runs of the 1.4 V start at ff_hot)
     - Result
     - Cause
   * - Refill 1x from the fall sink's output
     - 1.512 V
     - TR still fell to -0.07 V: the output lags the fall by about 50 ns.
   * - Refill 8x
     - 1.408 V, then a second dip to 1.26 V
     - TR overshot; the amplifier drove G to 0.84 V as the store crossed the knee.
   * - Refill 4x into TR and 2x into the slope bias TB
     - 1.400 V
     - Met, but two outputs where one serves.
   * - Thin-oxide tail device on the fall sink's input node, beside XRT
     - 1.443 V and 1.438 V (1/1 and 2/1 um)
     - The node rests at 21 mV, and the thin-oxide device conducted more than
       the tail's dead zone at rest (tail node at 0.40 V instead of 1.35 V).
   * - Refill input 0.3 and 0.5 um wide
     - 1.523 V; 1.409 V with a second dip to 1.05 V
     - The small diode charged the large mirror gate too slowly.
   * - Refill 4x without a dead zone
     - 1.399 V (the start)
     - The refill node's subthreshold tail held TR up for microseconds after
       each fall.
   * - Refill 4x with a dead zone, fall sink unchanged
     - 1.399 V (the start); after ``clamp_m18``'s strong feed from 0 V the store
       dipped to 0.862 V at tt and was back at 1.0 V 4.95 us after the feed
       (0.873 V and 4.6 us before)
     - The refill's 1 um gate slowed the fall sink's output: that gate alone
       made the dip 8 mV deeper at ff_hot.
   * - Adopted: as above, with the output diode and sink narrowed to 0.75 and
       3 um
     - 1.411 V
     -

After ``clamp_m18``'s strong feed from 0 V the adopted clamp lets the store dip
to 0.870, 0.714 and 0.996 V at tt, ss_cold and ff_hot, back at 1.0 V 4.67, 11.45
and 0.44 us after the feed ends (hand runs of the generated deck; 0.873, 0.714 and
1.003 V, 4.6, 11.6 and 0 us before). With the rise amplifier's tail awake after
the fall that the feed's own start causes, a store that -18 dBm has held at the
knee is clamped closer to the knee during the 300 uA feed (1.318 V at tt, 1.403 V
before), so the fall after the feed starts lower: it reaches 0.949 V at tt (1.028 V
before) and 1.069 V at ff_hot (1.113 V). At ss_cold it reaches 0.857 V and is at
1.0 V for good 69.0 us after the feed ends (98.6 us before; hand runs of the
``clamp_m18`` deck with the feed at 400 us). These stand in ``signoff/pending`` as
clamp_release.

Integration method and step of the RF decks
-------------------------------------------

Gear at 40 points a 915 MHz cycle understated the rectifier's current: its
damping takes charge out of every pump cycle. The steady-state RF decks
(harvest_m18, harvest_m15, rectifier_m15) now use trapezoidal integration at
80 points a cycle (13.66 ps), where halving the step moves each figure by
under 1 %. The runs were signoff's generated decks run by hand at one corner
on the schematic, with the clamp and monitor of that time; only the method and
step changed between them.

.. list-table::
   :header-rows: 1

   * - Run
     - ``harvest_m18.iload_ua``, tt
     - ``harvest_m15.pce_pct``, ss_cold
     - CPU
   * - gear, 40 points a cycle
     - 3.456
     - 12.834
     -
   * - gear, 80
     - 3.671
     -
     - 511 s
   * - gear, 100
     - 3.695
     -
     -
   * - gear, 200
     - 3.725
     -
     -
   * - trapezoidal, 40
     - 3.636
     -
     - 277 s
   * - trapezoidal, 80 (chosen)
     - 3.718
     - 13.556
     - 523 s, 546 s
   * - trapezoidal, 160
     - 3.729 (+0.30 %)
     - 13.593 (+0.27 %)
     - 1,043 s

Gear at 40 points read 7 % under the converged figure at tt, so the old decks
understated the load-current and PCE margins.

The settling is slower than the step. Averages over successive 100-cycle
windows of the same decks (trapezoidal, 80 points; harvest_m15 at ss_cold and
harvest_m18 at tt, with the rectifier, clamp and monitor of that time) still
fell at the end of the 1,500 cycles: by 0.13 % a window for harvest_m15 (7.214
to 7.128 uA from cycle 500 to 1,500) and by 0.4 % a window for harvest_m18
(3.850 to 3.687 uA). The figures, averaged over cycles 1,000 to 1,500, therefore
read a few percent above the settled value; both rows keep more margin than
that (load current three times its limit, PCE two to three points over 12 %).
The slow part is likely the pins' common mode, which only the devices' own
currents set with a floating antenna; a longer run was not made. The long transient decks (burst,
clamp, clamp_charged, testmode) are checked once at half their step below.

Crossings
---------

``make crossings`` (``scripts/crossings.py``, outside CI) runs each block's
shortest bench once at five cases beyond the signed corners and writes
``doc/crossings.csv``, one line a figure. signoff writes each deck at tt
(``signoff sim``, whose figures are the csv's tt lines); the script puts its
own model, temperature and tester lines in place of the corner's and runs
ngspice on the same deck text, one thread a run and two runs at a time, with
signoff's fixed seed. Every analysis stops at a count of accepted time points
ten to twenty times its tt count. A run that stops, crashes, reaches that count or
prints no figure is a failure in the csv, with its reason. ``make crossings
BLOCKS=clamp`` (or ``CASES=ff_0c``) reruns a part and keeps the other lines.
All runs are schematic, except the rectifier's, which since the second run is its extraction.

.. list-table::
   :header-rows: 1

   * - Case
     - MOS
     - Diodes
     - Res, cap
     - Temperature
     - VDDT and drive
   * - ss_70c
     - ss
     - ss
     - typ
     - 70 C
     - 1.2 V (nominal)
   * - ff_0c
     - ff
     - ff
     - typ
     - 0 C
     - 1.2 V (nominal)
   * - ff_70c_1v08
     - ff
     - ff
     - typ
     - 70 C
     - 1.08 V
   * - ff_wcs
     - ff
     - tt
     - wcs
     - 27 C
     - 1.2 V (nominal)
   * - ss_bcs
     - ss
     - tt
     - bcs
     - 27 C
     - 1.2 V (nominal)

The benches are rectifier_m15 (``signoff/rectifier.toml``),
quiescent for the monitor, clamp, load_switch, test_switch and
sequencer_cells. Only test_switch and sequencer_cells read the tester levels.
The first run (clamp as committed with this section) gave 68 of 72 figures
in their limits:

.. list-table::
   :header-rows: 1

   * - Case
     - Block
     - Figure
     - Result
     - Limit
   * - ff_70c_1v08
     - monitor
     - ``quiescent.iq_na``
     - 232.0 nA, miss
     - 200 nA, a row set at tt alone
   * - ss_bcs
     - rectifier
     - ``rectifier_m15.pce_pct``
     - 11.18 %, miss
     - 12 %
   * - ss_bcs
     - sequencer_cells
     - ``sequence_ok``, ``open_cycles``
     - no figure, "timestep too small" at 3.05 us
     - 1; 2 to 5 cycles

The monitor's draw follows the fast hot models: ``signoff sim quiescent`` at
ff_hot gives 268.5 nA, and the bench has no tester supply. The rectifier loses
to the slow switches and the smaller MIM capacitors together: on the same
deck by hand, ss with typical passives gave 12.85 % and tt with bcs passives
14.71 %, against 15.53 % at tt; the signed slow corner pairs ss with wcs
passives (13.04 % at ss_cold). The sequencer run stopped on the test switch's
isolation junction at the TCK edge after PG; the same deck with
``chgtol=1e-17 abstol=1e-14`` added by hand ran through with sequence_ok 1 and
3.37 cycles, so the stop is numerical. The three stand in ``signoff/pending``.

The clamp deck clears its breakpoints between its 0.1 us pieces, so the count
bounds only its first 1.5 us; its own 8 us bound holds after that.

The second run (``make crossings BLOCKS="clamp sequencer_cells"``, then
``BLOCKS=rectifier``) took the clamp with the dead-zone slope pair, the
sequencer bench with ``chgtol=1e-17 abstol=1e-14``, and the resized stage on
its extraction with the board's Cm at 92 fF. 71 of 72 figures passed: the clamp
of that time peaked at 1.250 to 1.376 V (with Cm 105 fF), the
sequencer runs through at ss_bcs with 3.37 cycles, and the rectifier reads
15.33 % at ss_bcs (15.33 to 17.96 % over the five cases). The monitor's draw
at ff_70c_1v08 (232 nA against a row set at tt) stays listed in
``signoff/pending``.

The third run (``make crossings BLOCKS=clamp`` on commit 32ea010) took the clamp
with the fall sink and the release, with Cm at 92 fF: it peaks at 1.250 to
1.409 V over the five cases (1.309 V at tt, the highest at ff_70c_1v08), all
within 1.5 V. A fourth run (``make crossings BLOCKS=clamp`` on the tree of the
commit that added the tail refill) gives 1.249 to 1.408 V (1.309 V at tt), all
within 1.5 V; the clamp's lines in ``doc/crossings.csv`` are from that run.

Rectifier short of margin at ss_cold
------------------------------------

``harvest_m15`` read 12.91 % at ss_cold (signoff sim, schematic), above the 12 %
limit but with too little margin for the extracted array. Hand runs of the same
deck with the monitor and clamp removed and ammeters at the pins and the
rectifier's output (trapezoidal, 80 points a cycle, 1,000 cycles settled and 500
averaged) split the loss:

.. list-table::
   :header-rows: 1

   * - Rectifier alone, -15 dBm, old board
     - tt
     - ss_cold
     - ff_hot
   * - PCE
     - 15.54 %
     - 13.06 %
     - 17.55 %
   * - Share of the available power at the pins
     - 73.3 %
     - 67.3 %
     - 75.5 %
   * - Output power over pin power
     - 21.2 %
     - 19.4 %
     - 23.2 %
   * - Pins: Rp, Cin
     - 8.0 kohm, 116 fF
     - 9.9 kohm, 111 fF
     - 6.8 kohm, 125 fF

Both halves of the loss were present. The pins' capacitance falls with the
devices' inversion charge, so at ss_cold the board (Cm 104 fF, tuned at
-18 dBm) resonated above 915 MHz and passed 67.3 % where a matched coil passes
75.6 % at that Rp; the model in ``scripts/match.py`` with the measured Rp and Cin
reproduces the three shares within 0.2 points. Conversion was limited by
forward conduction, not by reverse leakage: a 3/6 um stage (NMOS/PMOS) converted
20.3 % instead of 19.4 % at ss_cold although its switches leak more in reverse,
and a 1.5/3 um stage fell to 4.6 % PCE.

Trials that were not taken (rectifier alone, hand runs at the same settings):

- Auxiliary diode 2 um: 14.63 % at ss_cold, but through its capacitance, which
  retuned the match; conversion fell to 19.1 %, and ff_hot fell from 17.55 to
  16.41 %.
- NMOS 1 um long: 14.30 % at ss_cold, again through capacitance (conversion 18.7 %).
- Cm of 123 fF alone: 14.28 % at ss_cold, 15.51 % at ff_hot (from 17.55).
- 3/6 um stage with Cm 90 fF: 15.32, 17.06 and 18.08 % at ss_cold, tt and ff_hot
  (signoff sim harvest_m15, schematic), but the array's RF-off leakage rose from
  49.6 to 75.5 nA at ff_hot (signoff sim leakage: 113.1 nA with the clamp's
  37.7 nA, over the 100 nA limit).

The PMOS width sets the leakage (stage 3/4 um: 57.2 nA, 2/6 um: 61.7 nA,
3/3 um: 47.0 nA, array at ff_hot, signoff sim leakage), and the pumped gate
makes the wide PMOS unnecessary. The stage is now 3/3 um, which converts 20.8 %
at ss_cold. The layout's gate tracks now stay above the pump node's link, and the
PMOS drain reaches that link on Metal3 from its own strip.

With Cm at 118 fF, chosen by ``match.balanced_cm`` for the highest worst-corner
PCE from the schematic pins' admittance at the three corners, the schematic gave
at least 14 % at every corner, two points over the limit for the extraction, but the extracted array read 11.96, 10.17 and
13.42 % at tt, ss_cold and ff_hot (signoff run signoff/rectifier.toml). The
drawn array adds about 25 fF at the pins that the schematic does not carry: the
extracted deck at ss_cold gave 14.41 % with Cm 100 fF and 15.16 % with 88 fF
(hand runs of the generated deck), while the schematic at 95 fF gave 10.4 %
at ss_cold (rectifier alone, hand run). One board serves both, so Cm is 105 fF, between the
two optima, and the schematic falls just short of 14 % at ss_cold. The
schematic rows will meet it once ``signoff/sucrect.toml`` simulates the drawn
array (or its wire load) with the board tuned to it near 90 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``harvest_m15.pce_pct``, 2/4 um, Cm 104 fF (before)
     - not run
     - 12.91
     - not run
   * - ``rectifier_m15.pce_pct``, extracted, 2/4 um, Cm 104 fF (before)
     - 14.0
     - 12.8
     - 14.4
   * - ``harvest_m15.pce_pct``, 3/3 um, Cm 118 fF
     - 16.65
     - 15.12
     - 17.76
   * - ``rectifier_m15.pce_pct``, extracted, 3/3 um, Cm 118 fF
     - 11.96
     - 10.17
     - 13.42
   * - ``harvest_m15.pce_pct``, 3/3 um, Cm 105 fF
     - 16.32
     - 13.96
     - 18.60
   * - ``rectifier_m15.pce_pct``, extracted, 3/3 um, Cm 105 fF
     - 15.11
     - 13.52
     - 16.48
   * - ``leakage.ileak_na`` (array, clamp)
     -
     -
     - 84.9 (47.2, 37.7); before 87.3 (49.6, 37.7)

The harvest and leakage rows are signoff sim on the schematic; the extracted rows
are signoff run signoff/rectifier.toml. ``harvest_m18`` at ss_cold gives no
figure, before and after this change: power-good falls during the run (signoff
sim, schematic), so the monitor, not the rectifier, stops that row.

Board capacitor for the drawn array
-----------------------------------

Both configurations now simulate the extracted rectifier, so the board's Cm is
set for it alone. The extracted ``rectifier_m15`` (``signoff sim
signoff/rectifier.toml``, the rest unchanged) gave:

.. list-table::
   :header-rows: 1

   * - Cm
     - tt
     - ss_cold
     - ff_hot
   * - 105 fF (before)
     - 15.11 %
     - 13.52 %
     - 16.48 %
   * - 98 fF
     - 16.25 %
     - 14.68 %
     - 17.75 %
   * - 92 fF (chosen)
     - 16.81 %
     - 15.16 %
     - 18.54 %

92 fF lies at the drawn array's optimum found by hand runs (88 to 100 fF at
ss_cold). The coil is unchanged.

Long transient decks at half their step
---------------------------------------

Each long transient deck was run once more by hand from signoff's generated deck
at half its step and maximum step, everything else unchanged: the board with
Cm at 105 fF, the rectifier's schematic in clamp, clamp_charged and testmode,
and its extraction in burst.

.. list-table::
   :header-rows: 1

   * - Deck, corner
     - Figure
     - Step as committed
     - Half step
     - Difference
   * - ``clamp``, ss_cold
     - ``vout_max_v``
     - 1.2264 V (27.3 ps)
     - 1.2265 V
     - +0.01 %
   * - ``clamp_charged``, ff_hot
     - ``vout_max_v``
     - 1.4676 V (27.3 ps)
     - 1.4678 V
     - +0.01 %
   * - ``testmode``, ff_hot
     - ``t_pg_us``
     - 29.938 us (2 ns)
     - 29.939 us
     - +0.003 %
   * - ``burst``, tt
     - ``t_pg_us``
     - 8.238 us (27.3 ps)
     - 8.070 us
     - -2.0 %

The clamp's peaks at the finer step read a little higher, the unsafe side, by
0.2 mV; the rows' margins (33 mV at ff_hot) exceed it. The burst is not
converged at its step by the 1 % rule: at half the step power-good comes 2.0 %
earlier, so the committed step errs on the safe side of its 20 us limit, which
it meets by 59 %. At 80 points a cycle the run would take about 32 minutes of a
core, over the 15 minutes a run that CI allows, so the deck keeps 40 points and
the difference stands in ``signoff/pending``.

Stage sweep lost runs to a shared .spiceinit
--------------------------------------------

The first rerun of ``make sweep-stages`` at eight jobs stopped at five stages:
one run read "Unknown model type psp103va" and printed no current. Every run
copied the kit's ``.spiceinit`` into the stage's shared folder, and the copy
truncates the file while another run in that folder is reading it, which then
loads no device models. The script now writes ``.spiceinit`` once a folder, by
rename.
The rerun then completed (trapezoidal, 80 points a cycle, resized stage): six
stages give 24.9 % at -18 dBm, 17.2 % at -15 dBm and 22.7 nA of RF-off leakage
at ff_hot, against 27.1 %, 17.8 % and 44.1 nA in the first table (gear at 40
points, first stage), so six stages stay the choice.

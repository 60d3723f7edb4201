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
run ends the same way (0.487 V at 55 us, signoff sim).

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

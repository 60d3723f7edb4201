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
stages to 44 nA. The old connection is kept as the planted fault
``aux_diode_to_input`` (163 nA for six stages, same run).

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

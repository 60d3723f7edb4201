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

* sucrect: the macro, analog core and test sequencer
.subckt sucrect RFP RFN TDRV VSTORE VLOAD PG TRIM0 TRIM1 TRIM2 VDDT TCK TMS TDI TRST_N PGT VSS
XCORE RFP RFN TDRV VSTORE VLOAD PG TRIM0 TRIM1 TRIM2 VDDT SW_EN VSS sucrect_core
XSEQ TCK TMS TDI TRST_N PG SW_EN PGT VDDT VSS test_sequencer

* tester pads, about 30 fF each (estimate)
XPTCK TCK bondpad
XPTMS TMS bondpad
XPTDI TDI bondpad
XPTRS TRST_N bondpad
XPPGT PGT bondpad
XCTCK TCK VSS cparasitic c=30f
XCTMS TMS VSS cparasitic c=30f
XCTDI TDI VSS cparasitic c=30f
XCTRS TRST_N VSS cparasitic c=30f
XCPGT PGT VSS cparasitic c=30f

* reset pulled low on chip: 136 kohm, 10 uA from a 1.32 V tester
XRTRS TRST_N VSS VSS rhigh w=0.5u l=50u b=0
.ends sucrect

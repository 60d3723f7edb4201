* sucrect_core: analog blocks of the macro with pads and estimated wire loads
* The sequencer's switch enable enters on SW_EN; RF benches hold it low instead
* of simulating the unpowered sequencer cells.
.subckt sucrect_core RFP RFN TDRV VSTORE VLOAD PG TRIM0 TRIM1 TRIM2 VDDT SW_EN VSS

* bond pads, 80 um on TopMetal2, about 30 fF each to substrate (estimate)
XPRFP RFP bondpad
XPRFN RFN bondpad
XPTDRV TDRV bondpad
XPVST VSTORE bondpad
XPVLD VLOAD bondpad
XPPG PG bondpad
XPT0 TRIM0 bondpad
XPT1 TRIM1 bondpad
XPT2 TRIM2 bondpad
XPVDT VDDT bondpad
XCRFP RFP VSS cparasitic c=30f
XCRFN RFN VSS cparasitic c=30f
XCTDRV TDRV VSS cparasitic c=30f
XCVST VSTORE VSS cparasitic c=30f
XCVLD VLOAD VSS cparasitic c=30f
XCPG PG VSS cparasitic c=30f
XCT0 TRIM0 VSS cparasitic c=30f
XCT1 TRIM1 VSS cparasitic c=30f
XCT2 TRIM2 VSS cparasitic c=30f
XCVDT VDDT VSS cparasitic c=30f

* blocks
XRECT RFP RFN VSTORE VSS rectifier
XMON VSTORE TRIM0 TRIM1 TRIM2 PG VREF VSS monitor
XCLAMP VSTORE VREF PG VSS clamp
XLSW VSTORE VLOAD PG VSS load_switch
XTSW TDRV RFP RFN SW_EN VDDT VSS test_switch

* routing between blocks, estimated
XWVST VSTORE VSS cparasitic c=40f
XWPG PG VSS cparasitic c=15f
XWVR VREF VSS cparasitic c=5f
XWRF RFP RFN cparasitic c=3f
XWEN SW_EN VSS cparasitic c=5f
.ends sucrect_core

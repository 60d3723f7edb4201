* sequencer_cells: kit-cell sequencer through test entry and switch opening
* The mapped netlist runs on VDDT with the macro's tester pads, the test switch's
* enable as its load and PG from the monitor's level through a source impedance.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/test_sequencer.sp
* trtol=1: at the default, gear lets a kit flop's latch settle wrong on a step
.option trtol=1
* tight charge tolerance: the test switch's well junction stopped the step at ss with bcs passives
.option chgtol=1e-17 abstol=1e-14

XSEQ TCK TMS TDI TRST_N PG SW_EN PGT VDDT 0 test_sequencer

* next stage: the test switch, tester drive idle, RF pins on their pads
XTSW TDRV RFP RFN SW_EN VDDT 0 test_switch
RTDRV TDRV 0 50
XCRFP RFP 0 cparasitic c=30f
XCRFN RFN 0 cparasitic c=30f
RRFP RFP 0 100meg
RRFN RFN 0 100meg
XWEN SW_EN 0 cparasitic c=5f

* tester pads and the on-chip reset pull-down, as in the macro
XPTCK TCK bondpad
XPTMS TMS bondpad
XPTDI TDI bondpad
XPTRS TRST_N bondpad
XPPGT PGT bondpad
XCTCK TCK 0 cparasitic c=30f
XCTMS TMS 0 cparasitic c=30f
XCTDI TDI 0 cparasitic c=30f
XCTRS TRST_N 0 cparasitic c=30f
XCPGT PGT 0 cparasitic c=30f
XRTRS TRST_N 0 0 rhigh w=0.5u l=50u b=0
RPGT PGT 0 1meg

* tester supply
VSUP VSUPS 0 pwl(0 0 100n {vdd})
RSUP VSUPS VDDT 1

* tester pins through 50 ohm, 1 ns edges; TCK rises at 50 ns + k x 100 ns
VTCK TCKS 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
RTCK TCKS TCK 50
VTRS TRSS 0 pwl(0 0 300n 0 301n {vdd})
RTRS TRSS TRST_N 50
VTMS TMSS 0 pwl(0 0 1u 0 1.001u {vdd})
RTMS TMSS TMS 50
* key 0xA5, LSB first, changed on falling TCK edges; its last bit is sampled at 1.75 us
VTDI TDIS 0 pwl(0 0 1u 0 1.001u {vdd} 1.1u {vdd} 1.101u 0 1.2u 0 1.201u {vdd}
+ 1.3u {vdd} 1.301u 0 1.5u 0 1.501u {vdd} 1.6u {vdd} 1.601u 0 1.7u 0 1.701u {vdd}
+ 1.8u {vdd} 1.801u 0)
RTDI TDIS TDI 50

* PG: the monitor's driver at the lowest rising threshold (0.95 V), about 5 kohm,
* into the PG net's pad and wires; it rises between TCK edges
VPG PGS 0 pwl(0 0 3.013u 0 3.015u 0.95)
RPG PGS PG 5k
XCPG PG 0 cparasitic c=55f

.control
set num_threads=1
save v(SW_EN) v(PG) v(PGT) v(VDDT)

* Each result starts at a value it cannot take here, so a measure that fails stops the run.
let sequence_ok = -1
let open_cycles = -1

* PG at 3.0 us, the switch opens by 3.5 us, and DONE must hold 2 us after
tran 1n 5.6u 0 1n uic

let vhalf = -1
let tclose = -1
let topen = -1
let tpg = -1
let tpgt = -1
let swlate = -1
meas tran vhalf find v(VDDT) at=1u > /dev/null
let vhalf = vhalf/2
meas tran tclose when v(SW_EN)=$&vhalf rise=1 > /dev/null
meas tran topen when v(SW_EN)=$&vhalf fall=1 > /dev/null
meas tran tpg when v(PG)=0.475 rise=1 > /dev/null
meas tran tpgt when v(PGT)=$&vhalf rise=1 > /dev/null
if (vhalf le 0) or (tclose le 0) or (topen le tclose) or (tpg le 0) or (tpgt le 0)
  echo an event did not happen: tclose $&tclose topen $&topen tpg $&tpg tpgt $&tpgt
  quit 1
end
let from = topen + 10n
meas tran swlate max v(SW_EN) from=$&from to=5.6u > /dev/null
if swlate lt 0
  echo the switch level after opening was not measured
  quit 1
end

* entry on the eighth key bit's edge, PGT before the opening, opening 2 to 5 cycles
* after PG, and the switch still open at the end
let open_cycles = (topen - tpg)/100n
let sequence_ok = 1
if (tclose lt 1.7505u) or (tclose gt 1.8u)
  echo the switch closed at $&tclose s, not on the edge at 1.75 us
  let sequence_ok = 0
end
if (tpgt lt tpg) or (tpgt gt topen)
  echo PGT rose at $&tpgt s, outside PG at $&tpg s to the opening at $&topen s
  let sequence_ok = 0
end
if (open_cycles lt 2) or (open_cycles gt 5)
  echo the switch opened $&open_cycles TCK cycles after PG
  let sequence_ok = 0
end
if swlate gt vhalf
  echo the switch closed again after opening
  let sequence_ok = 0
end
echo "sequence_ok = $&sequence_ok"
echo "open_cycles = $&open_cycles"
.endc
.end

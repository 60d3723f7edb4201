* clamp: 0 dBm into the whole macro from a discharged store to steady state
.include cells/rectifier.sp
.include cells/monitor.sp
.include cells/sucrect_core.sp
.include benches/board.inc

XB RFP RFN board pav_dbm=0
XDUT RFP RFN TDRV VSTORE VLOAD PG TRIM0 TRIM1 TRIM2 VDDT SWEN 0 sucrect_core
VDDT VDDT 0 0
RTDRV TDRV 0 1
* unpowered sequencer: enable held low at the switch driver
RSWEN SWEN 0 1
RT2 TRIM2 VSTORE 1
RT1 TRIM1 0 1
RT0 TRIM0 0 1

* board store, discharged, and the microcontroller
CST VSTORE 0 100p
RLD VLOAD 0 1meg
CLD VLOAD 0 5p

.control
set num_threads=1
save v(VSTORE)
tran 27.32p 6u 0 27.32p uic
meas tran vmax max v(VSTORE) > /dev/null
meas tran vend avg v(VSTORE) from=5u to=6u > /dev/null
let vout_max_v = vmax
print vout_max_v
echo "clamp: store averages $&vend V over the last microsecond"
.endc
.end

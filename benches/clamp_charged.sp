* clamp_charged: 0 dBm burst into the whole macro with the store already charged
* The store settles at 1.0, 1.2 and 1.4 V with RF off (operating point), then the
* carrier starts at t = 0; the highest VSTORE over the three runs is the figure.
.include cells/rectifier.sp
.include cells/monitor.sp
.include cells/sucrect_core.sp
.include benches/board.inc

.param vstart=1.0
XB RFP RFN board pav_dbm=0
XDUT RFP RFN TDRV VSTORE VLOAD PG TRIM0 TRIM1 TRIM2 VDDT SWEN 0 sucrect_core
VDDT VDDT 0 0
RTDRV TDRV 0 1
* unpowered sequencer: enable held low at the switch driver
RSWEN SWEN 0 1
RT2 TRIM2 VSTORE 1
RT1 TRIM1 0 1
RT0 TRIM0 0 1

* board store, settled at vstart; the microcontroller
CST VSTORE 0 100p
RLD VLOAD 0 1meg
CLD VLOAD 0 5p
.ic v(VSTORE)={vstart}

.control
set num_threads=1
save v(VSTORE)
let worst = 0
foreach start 1.0 1.2 1.4
  alterparam vstart = $start
  reset
  tran 27.32p 3u 0 27.32p
  meas tran vmax max v(VSTORE) > /dev/null
  echo "clamp_charged: from $start V the store peaks at $&vmax V"
  if vmax > worst
    let worst = vmax
  end
end
let vout_max_v = worst
print vout_max_v
.endc
.end

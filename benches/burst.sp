* burst: -10 dBm from t = 0 into the whole macro, discharged 100 pF store
.include cells/rectifier.sp
.include cells/monitor.sp
.include cells/sucrect_core.sp
.include benches/board.inc
.option method=trap

* antenna and board match, carrier from t = 0
XB RFP RFN board pav_dbm=-10

* macro with the tester absent
XDUT RFP RFN TDRV VSTORE VLOAD PG TRIM0 TRIM1 TRIM2 VDDT SWEN 0 sucrect_core
VDDT VDDT 0 0
RTDRV TDRV 0 1
* unpowered sequencer: enable held low at the switch driver
RSWEN SWEN 0 1

* trim straps, mid code
RT2 TRIM2 VSTORE 1
RT1 TRIM1 0 1
RT0 TRIM0 0 1

* board store, discharged, and the microcontroller behind the load switch
CST VSTORE 0 100p
RLD VLOAD 0 1meg
CLD VLOAD 0 5p

.control
set num_threads=1
save v(VSTORE) v(PG)
* stop 0.5 us after power-good, or at 20.5 us
stop when v(PG) > 0.5
tran 27.32p 20.5u 0 27.32p uic
let tnow = time[length(time)-1]
if tnow < 20.4u
  let tend = tnow + 0.5u
  delete all
  stop when time > $&tend
  resume
end
meas tran tpg when v(PG)=0.5 rise=1 > /dev/null
meas tran vstore_pg find v(VSTORE) when v(PG)=0.5 rise=1 > /dev/null
if tnow < 20.4u
  let t_pg_us = tpg*1e6
  let vstore_at_pg_v = vstore_pg
  print t_pg_us vstore_at_pg_v
else
  echo "burst: no power-good within 20.5 us"
end
.endc
.end

* harvest_m18: -18 dBm available, store held at 1.0 V, power-good high
.include cells/rectifier.sp
.include cells/monitor.sp
.include cells/sucrect_core.sp
.include benches/board.inc
.option method=trap

* antenna and board match
XB RFP RFN board pav_dbm=-18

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

* store held at 1.0 V; VLOAD carries only its capacitance, so the store
* current is the load current
VST VSTORE 0 1.0
CLD VLOAD 0 5p

* stage outputs start near their expected values
.ic v(xdut.xrect.s1)=0.167 v(xdut.xrect.s2)=0.333 v(xdut.xrect.s3)=0.5
.ic v(xdut.xrect.s4)=0.667 v(xdut.xrect.s5)=0.833
* power-good state set high: 1.0 V lies inside the hysteresis
.ic v(PG)=1.0 v(xdut.xmon.cout)=1.0 v(xdut.xmon.g1)=0 v(xdut.xmon.pgb)=0 v(xdut.xmon.okp)=1.0

.control
set num_threads=1
save i(VST) v(PG)
* 1,000 RF cycles to settle, 500 to average; trapezoidal at 80 points a cycle, where halving
* the step moves the figure by 0.3 % (design notes, time step)
tran 13.66p 1.6393u 0 13.66p
meas tran istore avg i(VST) from=1.0929u to=1.6393u > /dev/null
meas tran pg_end find v(PG) at=1.6393u > /dev/null
let iload_ua = istore*1e6
print iload_ua
* At ss_cold the operating point converges only by ngspice's transient fallback, which drops the
* .ic above, so PG starts low and its ready delay (4 to 5 us) outlasts the run. PG's state moves
* the store's draw by less than the monitor's whole draw (0.1 to 0.3 uA, quiescent bench) against
* microamps, so the figure stands; the log says which state it ran in.
if pg_end > 0.9
  echo "harvest_m18: power-good high at the end"
else
  echo "harvest_m18: power-good low at the end (operating point by the transient fallback)"
end
.endc
.end

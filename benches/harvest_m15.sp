* harvest_m15: -15 dBm available, store held at 0.6 V
.include cells/rectifier.sp
.include cells/monitor.sp
.include cells/sucrect_core.sp
.include benches/board.inc
.option method=trap

* antenna and board match
XB RFP RFN board pav_dbm=-15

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

* store held at 0.6 V; the current into it is the rectifier's output less the
* monitor's and clamp's draw at 0.6 V, a slightly low reading of the rectifier
VST VSTORE 0 0.6
CLD VLOAD 0 5p

* stage outputs start near their expected values
.ic v(xdut.xrect.s1)=0.1 v(xdut.xrect.s2)=0.2 v(xdut.xrect.s3)=0.3
.ic v(xdut.xrect.s4)=0.4 v(xdut.xrect.s5)=0.5

.control
set num_threads=1
save i(VST)
* 1,000 RF cycles to settle, 500 to average; trapezoidal at 80 points a cycle, where halving
* the step moves the figure by 0.3 % (design notes, time step)
tran 13.66p 1.6393u 0 13.66p
meas tran istore avg i(VST) from=1.0929u to=1.6393u > /dev/null
* 31.62 uW available at -15 dBm
let pce_pct = 100*0.6*istore/31.623e-6
print pce_pct
.endc
.end

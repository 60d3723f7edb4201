* rectifier_m15: rectifier alone behind the board match, -15 dBm, output held at 0.6 V
.include cells/rectifier.sp
.include cells/cpr_stage.sp
.include cells/test_switch.sp
.include benches/board.inc
.option method=trap

* antenna and board match
XB RFP RFN board pav_dbm=-15

XR RFP RFN VSTORE 0 rectifier

* the macro's load on its RF pins (cells/sucrect_core.sp), which the board is tuned to
XPRFP RFP bondpad
XPRFN RFN bondpad
XCRFP RFP 0 cparasitic c=30f
XCRFN RFN 0 cparasitic c=30f
XWRF RFP RFN cparasitic c=3f

* unpowered test switch: no tester supply, drive tied low, enable low
XTSW TDRV RFP RFN SWEN VDDT 0 test_switch
VDDT VDDT 0 0
RTDRV TDRV 0 1
RSWEN SWEN 0 1

* output held at 0.6 V; the current into it is the rectifier's output current
VST VSTORE 0 0.6

* stage outputs start near their expected values
.ic v(xr.s1)=0.1 v(xr.s2)=0.2 v(xr.s3)=0.3
.ic v(xr.s4)=0.4 v(xr.s5)=0.5

.control
set num_threads=1
save i(VST)
* 1,000 RF cycles to settle, 500 to average, as in harvest_m15
tran 13.66p 1.6393u 0 13.66p
let tend = time[length(time) - 1]
let istore = 1e3
meas tran istore avg i(VST) from=1.0929u to=1.6393u > /dev/null
if tend < 1.639u
  echo "rectifier_m15: the run stopped early"
  quit 1
end
if istore > 1
  echo "rectifier_m15: no output current was measured"
  quit 1
end
* 31.62 uW available at -15 dBm
let pce_pct = 100*0.6*istore/31.623e-6
print pce_pct
.endc
.end

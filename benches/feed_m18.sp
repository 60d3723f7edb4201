* feed_m18: the rectifier's output current at -18 dBm into a held store, for the clamp_m18 feed table
* Run by scripts/feed_table.py on the extracted rectifier with the corner's header; not a sign-off bench.
.include cells/test_switch.sp
.include benches/board.inc
.option method=trap

.param v0=1.0

* antenna and board match
XB RFP RFN board pav_dbm=-18

XR RFP RFN VSTORE 0 rectifier

* the macro's load on its RF pins (cells/sucrect_core.sp), as in rectifier_m15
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

* held store; the current into it is the rectifier's output current
VST VSTORE 0 {v0}

* stage outputs start at k/6 of the store
.ic v(xr.s1)={v0/6} v(xr.s2)={v0/3} v(xr.s3)={v0/2}
.ic v(xr.s4)={2*v0/3} v(xr.s5)={5*v0/6}

.control
set num_threads=1
save i(VST)
foreach vstore 0.6 1.0 1.3 1.6
  alterparam v0 = $vstore
  reset
  * 1,000 RF cycles to settle, 500 to average, trapezoidal at 80 points a cycle
  tran 13.66p 1.6393u 0 13.66p
  let tend = time[length(time) - 1]
  let istore = 1e3
  meas tran istore avg i(VST) from=1.0929u to=1.6393u > /dev/null
  if tend < 1.639u
    echo "feed_m18: the run at $vstore V stopped early"
    quit 1
  end
  if istore > 1
    echo "feed_m18: no current at $vstore V"
    quit 1
  end
  echo "FEED $vstore $&istore"
end
.endc
.end

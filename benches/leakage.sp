* leakage: RF off, store held at 1.2 V, rectifier and clamp current
.include cells/rectifier.sp
.include benches/board.inc

* antenna present but silent
XB RFP RFN board pav_dbm=-300
XR RFP RFN VSTORE 0 rectifier
XC VSTORE 0 clamp
* pads and test switch on the RF pins, estimated
XPP RFP 0 cparasitic c=40f
XPN RFN 0 cparasitic c=40f

VST VSTORE 0 1.2
.ic v(xr.s1)=0.2 v(xr.s2)=0.4 v(xr.s3)=0.6 v(xr.s4)=0.8 v(xr.s5)=1.0

.control
set num_threads=1
save i(VST)
tran 10n 40u
meas tran ist avg i(VST) from=30u to=40u > /dev/null
if ist > 0
  echo "leakage: the store is charged, not drained; check the run"
  quit 1
end
let ileak_na = -ist*1e9
print ileak_na
.endc
.end

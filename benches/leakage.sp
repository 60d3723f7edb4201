* leakage: rectifier and clamp current from a 1.2 V store, RF off
* The store rises to 1.2 V through 100 ohm and stays there; the current is averaged over the last
* 100 us of a 400 us run, so the clamp's slope nodes have emptied after the rise. The monitor runs
* on the same store for the clamp's reference and is not counted.
.include cells/rectifier.sp
.include cells/monitor.sp
.include benches/board.inc

* antenna and board match with the carrier off, the macro's pads on the RF pins
XB RFP RFN board pav_dbm=-300
XPRFP RFP bondpad
XPRFN RFN bondpad
XCRFP RFP 0 cparasitic c=30f
XCRFN RFN 0 cparasitic c=30f
XWRF RFP RFN cparasitic c=3f

* rectifier and clamp on the store, each through its own ammeter
XR RFP RFN VR 0 rectifier
vmr VSTORE VR 0
XC VC VREF PG 0 clamp
vmc VSTORE VC 0
XMON VSTORE 0 0 VSTORE PG VREF 0 monitor
cpg PG 0 0.3p

* store
vsrc src 0 pwl(0 0 10u 1.2)
rsrc src VSTORE 100
cst VSTORE 0 100p

.option chgtol=1e-17 abstol=1e-14

.control
set num_threads=1
save v(VSTORE) i(vmr) i(vmc)
tran 0.1u 400u
let itot = i(vmr) + i(vmc)
* Each result starts at a value it cannot take here, so a measure that fails stops the run.
let ilate = -1
let iearly = -1
let vend = -1
meas tran ilate avg itot from=300u to=400u > /dev/null
meas tran iearly avg itot from=200u to=300u > /dev/null
meas tran vend find v(VSTORE) at=400u > /dev/null
if (ilate lt 0) or (iearly lt 0) or (vend lt 0)
  echo a measure failed
  quit 1
end
if abs(vend - 1.2) gt 0.001
  echo the store is not at 1.2 V at the end of the run
  quit 1
end
* still drifting by more than 10 percent (or 1 nA) over 100 us: no steady current to report
if (abs(ilate - iearly) gt 0.1*ilate) and (abs(ilate - iearly) gt 1n)
  echo the leakage current has not settled
  quit 1
end
let irect = -1
let iclamp = -1
meas tran irect avg i(vmr) from=300u to=400u > /dev/null
meas tran iclamp avg i(vmc) from=300u to=400u > /dev/null
echo "leakage: rectifier $&irect A, clamp $&iclamp A"
let ileak_na = ilate*1e9
echo "ileak_na = $&ileak_na"
.endc
.end

* clamp_loop: loop gain of the shunt clamp on the store, 0.3 uA to 1 mA of shunt current
* The clamp senses the store on the pin it sinks from, so the loop is broken at that pin: the
* store is held by VST, the clamp's admittance Y(s) = i/v is taken there, and T = Y / (s Cstore)
* with the 100 pF store and the 5 pF behind the load switch. The rectifier's output resistance,
* which adds margin, is left out. For each current the store level is found by bisection on the
* operating point. The monitor provides VREF and runs on the same store.
.include cells/monitor.sp

VST VSTORE 0 dc 1.3 ac 1
vmc VSTORE VC 0
XC VC VREF PG 0 clamp
XMON VSTORE 0 0 VSTORE PG VREF 0 monitor
cpg PG 0 0.3p

* the start-up node and the ramp sink's diode at rest, the slope bias at its standing level
* At ss_cold the operating point also finds a second solution, with the multiplier near a tenth of
* its current and G high, that a DC sweep up from 1.0 V does not reach (design notes, shunt clamp);
* the bench then stops.
.nodeset v(xc.tb)=0.48 v(xc.x)=0 v(xc.rq)=0

* The divider carries about 5 pA at ss_cold, against ngspice's default gmin of 1 pS on every node.
.option chgtol=1e-17 abstol=1e-14 gmin=1e-15

.control
set num_threads=1
* vectors made before the first analysis live in the constant plot and survive each op
let phase_margin_deg = 1000
let npoints = 0
let vop = 0
let iop = 0
let mid = 0
let icl = 0
foreach ic 0.3u 1u 3u 10u 30u 100u 300u 1m
  let target = $ic
  let lo = 1.0
  let hi = 1.75
  let k = 0
  while k lt 22
    let mid = (lo + hi)/2
    alter VST dc = mid
    op
    let icl = i(vmc)
    if icl gt target
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let vop = (lo + hi)/2
  alter VST dc = vop
  op
  let iop = i(vmc)
  if abs(iop/target - 1) gt 0.05
    let vn = v(xc.vn)
    let vx = v(xc.x)
    let vg = v(xc.g)
    let vt4 = v(xc.t4)
    let vr = v(vref)
    echo no operating point at $ic: $&iop A at $&vop V vn $&vn x $&vx g $&vg t4 $&vt4 vref $&vr
    quit 1
  end
  set svop = "$&vop"
  ac dec 20 10 1g
  let t = i(vmc)/(j(2*pi*frequency)*105e-12)
  let mag = db(t)
  let ph = 180/pi*cph(t)
  let fc = -1
  let phc = -1000
  meas ac fc when mag=0 fall=1 > /dev/null
  meas ac phc find ph when mag=0 fall=1 > /dev/null
  if (fc lt 0) or (phc lt -999)
    echo no unity-gain crossing at $ic
    quit 1
  end
  let pm = 180 + phc
  while pm gt 180
    let pm = pm - 360
  end
  while pm lt -180
    let pm = pm + 360
  end
  echo clamp current $ic: store $svop V, crossing $&fc Hz, margin $&pm deg
  if pm lt phase_margin_deg
    let phase_margin_deg = pm
  end
  let npoints = npoints + 1
end
if npoints lt 8
  echo a clamp current was left out
  quit 1
end
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end

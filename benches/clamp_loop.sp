* clamp_loop: stability of the shunt clamp from 0.3 uA to 1 mA of clamp current
* The clamp senses and sinks at VSTORE, so its loop closes through the store. The
* loop is broken at VSTORE: T = Yclamp x Zstore, with Yclamp the clamp's small-signal
* admittance at its operating point and Zstore the 100 pF store and 5 pF of VLOAD.
* The rectifier's output conductance, which adds margin, is left out.
XC VSTORE 0 clamp
VST VSTORE 0 dc 1.4 ac 1

.control
set num_threads=1
let pm_min = 1000
let pm_1ma = -1
dc VST 1.0 1.6 0.5m
let icl = -i(VST)
foreach itarget 0.3e-6 1e-6 1e-5 1e-4 3e-4 1e-3
  meas dc vbias when icl=$itarget rise=1 > /dev/null
  if vbias < 0.5
    echo "clamp_loop: no bias point for $itarget A"
    quit 1
  end
  set vb = "$&vbias"
  alter VST dc = $vb
  ac dec 40 10 10g
  let tloop = -i(VST)/(j(2*pi*frequency*105e-12))
  let tmag = mag(tloop)
  let tph = 180*cph(tloop)/pi
  meas ac fcross when tmag=1 fall=1 > /dev/null
  meas ac phc find tph at=fcross > /dev/null
  let pm = 180 + phc
  echo "clamp_loop: $itarget A at $vb V, crossover $&fcross Hz, margin $&pm deg"
  if pm < pm_min
    let pm_min = pm
  end
  setplot dc1
end
let phase_margin_deg = pm_min
print phase_margin_deg
.endc
.end

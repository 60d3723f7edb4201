* test_switch: off loss and pin capacitance with VDDT at 0 V, test-mode swing
.include cells/rectifier.sp
.include benches/board.inc

.param pdbm=-18
.param vst=1.0
.param ven=0
.param ren=1k
.param tester=0

* board, pads and bus as in the macro, rectifier with the store held
XB RFP RFN board pav_dbm={pdbm}
XPRFP RFP bondpad
XPRFN RFN bondpad
XCRFP RFP 0 cparasitic c=30f
XCRFN RFN 0 cparasitic c=30f
XWRF RFP RFN cparasitic c=3f
XR RFP RFN VST 0 rectifier
VST VST 0 {vst}
* stage outputs start near their RF-on levels
.ic v(xr.s1)={vst/6} v(xr.s2)={vst/3} v(xr.s3)={vst/2} v(xr.s4)={2*vst/3} v(xr.s5)={5*vst/6}

* switch, pin currents through VP and VN
VP RFP SP 0
VN RFN SN 0
X1 TDRV SP SN EN VDDT 0 test_switch

* tester pins: in the field VDDT is 0 V and TDRV is tied to VSS on the board; in
* test mode VDDT is up and TDRV carries the 10 MHz drive through 50 ohm, 1 ns edges
* VDDT straight from its source: through 1 ohm, ngspice found no operating point
VSUP VDDT 0 {tester*vdd}
XPVDT VDDT bondpad
XCVDT VDDT 0 cparasitic c=30f
VTD TDS 0 pulse(0 {tester*vdrive} 40n 1n 1n 49n 100n)
RTD TDS TDRV {1 + 49*tester}
XPTD TDRV bondpad
XCTD TDRV 0 cparasitic c=30f

* EN through 1 kohm at ven times vdd, or floating (1e12 ohm) from that level
VEN ENS 0 {ven*vdd}
REN ENS EN {ren}
XWEN EN 0 cparasitic c=5f

.control
set num_threads=1
save i(vp) i(vn) v(RFP) v(RFN) v(TDS)

* Each result starts at a value it cannot take here, so a measure that fails stops the run.
let loss_m18_pct = -1
let loss_high_pct = -1
let cpin_ff = -1
let swing_pct = 1000

* off loss: power into the switch's pins over the available power, worst of EN low, high
* and floating; store at 1.0 V at -18 dBm and at the clamp's 1.45 V at -10 and 0 dBm,
* where the swing is largest
* 915 MHz: settle 600 cycles, average the last 200 (whole cycles); a fortieth of a cycle a step.
* The wells still drift slowly at the end, and the loss with them (-18 dBm: 0.100 % here and
* 0.092 % after 2,000 cycles at tt, 0.28 % and 0.26 % at ff_hot); half the step gave 7 % less.
* The operating point converges only by ngspice's transient fallback. A start with uic lifted
* the pins' common mode by about 0.4 V for thousands of cycles, overstated the loss up to six
* times and stalled ngspice at ss_cold from -5 dBm up.
let tstop = 800/915e6
let tavg = 600/915e6
let tcap = 700/915e6
foreach pd -18 -10 0
  * EN: 0 low, 1 high, 2 floating from mid-level
  foreach en 0 1 2
    let vs = 1.45
    if $pd lt -15
      let vs = 1.0
    end
    let vn = 0
    let rn = 1k
    if $en eq 1
      let vn = 1
    end
    if $en eq 2
      let vn = 0.5
      let rn = 1e12
    end
    alterparam pdbm = $pd
    alterparam vst = $&vs
    alterparam ven = $&vn
    alterparam ren = $&rn
    alterparam tester = 0
    reset
    tran 27.32p $&tstop 0 27.32p
    let tend = time[length(time)-1]
    if tend lt tstop*0.999
      echo the run at $pd dBm, EN case $en stopped at $&tend s
      quit 1
    end
    let psw = v(RFP)*i(vp) + v(RFN)*i(vn)
    let pin = -1
    meas tran pin avg psw from=$&tavg to=$&tstop > /dev/null
    if pin lt -0.5
      echo the loss measure at $pd dBm, EN case $en failed
      quit 1
    end
    let pct = 100*pin/(1e-3*10^($pd/10))
    echo "test_switch: $pd dBm, EN case $en: $&pct % of the available power"
    if $pd lt -15
      if pct gt loss_m18_pct
        let loss_m18_pct = pct
      end
    else
      if pct gt loss_high_pct
        let loss_high_pct = pct
      end
    end

    * pin capacitance: least-squares fit of the pin current to C dv/dt
    if ($pd lt -15) and ($en eq 0)
      let slope_p = deriv(v(RFP))
      let slope_n = deriv(v(RFN))
      let qp = i(vp)*slope_p
      let qn = i(vn)*slope_n
      let sp2 = slope_p*slope_p
      let sn2 = slope_n*slope_n
      let aqp = -1e3
      let aqn = -1e3
      let asp = -1
      let asn = -1
      meas tran aqp avg qp from=$&tcap to=$&tstop > /dev/null
      meas tran aqn avg qn from=$&tcap to=$&tstop > /dev/null
      meas tran asp avg sp2 from=$&tcap to=$&tstop > /dev/null
      meas tran asn avg sn2 from=$&tcap to=$&tstop > /dev/null
      if (aqp lt -100) or (aqn lt -100) or (asp le 0) or (asn le 0)
        echo the pin capacitance measure failed
        quit 1
      end
      let cpin_ff = 1e15*aqp/asp
      let cn = 1e15*aqn/asn
      if cn gt cpin_ff
        let cpin_ff = cn
      end
    end
  end
end

* test-mode swing: the enabled switch drives the rectifier with the board taken off; levels
* 1 ns before the last two drive edges (rising at 1.94 us, falling at 1.99 us), with the
* store empty and at the power-good level
foreach st 0 1.0
  alterparam pdbm = -200
  alterparam vst = $st
  alterparam ven = 1
  alterparam ren = 1k
  alterparam tester = 1
  reset
  * no board on the tester
  alter r.xb.rant resistance = 1e12
  alter c.xb.cm capacitance = 1e-18
  tran 0.1n 2.04u 0 0.2n
  let vdr = -1
  meas tran vdr find v(TDS) at=1.96u > /dev/null
  let php = -100
  let plp = -100
  let phn = -100
  let pln = -100
  meas tran php find v(RFP) at=1.989u > /dev/null
  meas tran plp find v(RFP) at=1.939u > /dev/null
  meas tran phn find v(RFN) at=1.939u > /dev/null
  meas tran pln find v(RFN) at=1.989u > /dev/null
  if (vdr le 0) or (php lt -10) or (plp lt -10) or (phn lt -10) or (pln lt -10)
    echo a swing measure with the store at $st V failed
    quit 1
  end
  let sp = 100*(php - plp)/vdr
  let sn = 100*(phn - pln)/vdr
  echo "test_switch: store $st V, swing RFP $&sp %, RFN $&sn % of the drive"
  if sp lt swing_pct
    let swing_pct = sp
  end
  if sn lt swing_pct
    let swing_pct = sn
  end
end

if (loss_m18_pct lt -0.5) or (loss_high_pct lt -0.5) or (cpin_ff le 0) or (swing_pct gt 999)
  echo a measure failed
  quit 1
end
echo "loss_m18_pct = $&loss_m18_pct"
echo "loss_high_pct = $&loss_high_pct"
echo "cpin_ff = $&cpin_ff"
echo "swing_pct = $&swing_pct"
.endc
.end

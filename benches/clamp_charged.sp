* clamp_charged: 0 dBm into the whole macro with the store settled at 1.0, 1.2 and 1.4 V, RF off
* Each start holds the store at V0 through a bench switch for the operating point, which is the
* macro settled with RF off; at t = 0 the switch opens and the carrier starts. From 1.4 V the shunt
* starts near its 1 mA point and pulls the store down until its gate follows, and the store peaks
* only after that dip, so each run goes on until it has. The figures are the highest store voltage
* over the whole of the three runs, and the longest time from the carrier's start until the store
* is at 1.0 V or more with PG high for 1 us.
.include cells/rectifier.sp
.include cells/monitor.sp
.include cells/sucrect_core.sp
.include benches/board.inc
.option method=trap

.param v0=1.0

* antenna and board match, carrier from t = 0
XB RFP RFN board pav_dbm=0

* macro with the tester absent
XDUT RFP RFN TDRV VSTORE VLOAD PG TRIM0 TRIM1 TRIM2 VDDT SWEN 0 sucrect_core
VDDT VDDT 0 0
RTDRV TDRV 0 1
RSWEN SWEN 0 1

* trim straps, mid code
RT2 TRIM2 VSTORE 1
RT1 TRIM1 0 1
RT0 TRIM0 0 1

* board store and the microcontroller behind the load switch
CST VSTORE 0 100p
RLD VLOAD 0 1meg
CLD VLOAD 0 5p

* bench source holding the store at V0 until t = 0, then released
VHOLD HS 0 {v0}
SHOLD HS VSTORE HC 0 swhold
VHC HC 0 pwl(0 1 1n 0)
* 1 ohm: at tt the clamp already sinks about 1 mA from a store held at 1.4 V, over its knee
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12

* stage outputs near their RF-off levels; the clamp's start-up and tail-refill nodes at rest
.nodeset v(xdut.xrect.s1)={v0/6} v(xdut.xrect.s2)={v0/3} v(xdut.xrect.s3)={v0/2}
.nodeset v(xdut.xrect.s4)={2*v0/3} v(xdut.xrect.s5)={5*v0/6}
.nodeset v(xdut.xclamp.x)=0 v(xdut.xclamp.tq)={v0}

.control
set num_threads=1
save v(VSTORE) v(PG)
let vout_max_v = -1
let t_return_us = -1
foreach vstart 1.0 1.2 1.4
  alterparam v0 = $vstart
  reset
  * the store crosses 1.45 V within 0.7 us from 1.0 V if nothing acts; pieces of 0.1 us from 0.2 us
  stop when time > 0.2u
  * a shell variable, as a failed run leaves an empty plot where the vector tests cannot run
  set started = 0
  tran 27.32p 22u 0 27.32p
  let vs0 = $vstart
  let vinit = v(VSTORE)[0]
  if abs(vinit - vs0) le 0.01
    set started = 1
  end
  if $started eq 0
    echo "clamp_charged: the run from $vstart V did not run or did not start there"
    quit 1
  end
  * on in 0.1 us pieces until the store has passed its peak and has been at 1.0 V or more with
  * PG high for 1 us. Past the peak, the highest value so far lies 0.3 us back or more, the store
  * is 2 mV under it and rises under 50 mV/us, a tenth of its rise with the shunt off. From 1.4 V
  * the store peaks only after the dip that the held shunt causes; from 1.2 V at tt it peaks, falls
  * under its start and creeps back towards the knee, which lies under 1.4 V at 0 dBm.
  let done = 0
  let tprev = -1
  while done eq 0
    let tend = time[length(time)-1]
    * a piece that failed leaves the run where it was
    if tend le tprev
      echo "clamp_charged: the run from $vstart V stopped at $&tend s"
      quit 1
    end
    let tprev = tend
    let vnow = v(VSTORE)[length(time)-1]
    let vpk = -1
    let tpk = -1
    let vago = -1
    let t1 = tend - 0.1u
    meas tran vpk max v(VSTORE) from=0 to=$&tend > /dev/null
    meas tran tpk max_at v(VSTORE) from=0 to=$&tend > /dev/null
    meas tran vago find v(VSTORE) at=$&t1 > /dev/null
    if (vpk lt 0) or (tpk lt 0) or (vago lt 0)
      echo "clamp_charged: a measure of the peak failed"
      quit 1
    end
    let peaked = (tend gt 0.35u) and (tpk lt tend - 0.3u) and (vnow lt vpk - 2e-3) and (vnow - vago lt 5e-3)
    * return: at 1.0 V or more with PG high
    let good = (v(VSTORE) ge 1.0) * (v(PG) gt 0.5*v(VSTORE))
    let gmin = -1
    meas tran gmin min good > /dev/null
    if gmin lt 0
      echo "clamp_charged: a measure of the return failed"
      quit 1
    end
    let tbad = 0
    if good[length(time)-1] lt 0.5
      let tbad = tend
    else
      if gmin lt 0.5
        * a failed measure leaves -1, which stops the run instead of reading as no wait
        let tbad = -1
        meas tran tbad when good=0.5 rise=last > /dev/null
        if tbad lt 0
          echo "clamp_charged: a measure of the return failed"
          quit 1
        end
      end
    end
    let back = (tend - tbad ge 1u)
    if (peaked and back) or (tend gt 21.9u)
      let done = 1
      if peaked eq 0
        echo "clamp_charged: from $vstart V the store had not peaked by 22 us"
        quit 1
      end
    else
      let tnext = tend + 0.1u
      delete all
      stop when time > $&tnext
      resume
    end
  end
  let tret = tbad * 1e6
  * highest over the whole run, the start included
  let vmx = -1
  meas tran vmx max v(VSTORE) from=0 to=$&tend > /dev/null
  let vlow = -1
  meas tran vlow min v(VSTORE) from=2n to=$&tend > /dev/null
  if (vmx lt 0) or (vlow lt 0)
    echo "clamp_charged: a measure failed"
    quit 1
  end
  echo store from $vstart V: highest $&vmx V, lowest $&vlow V, back at 1.0 V with PG high after $&tret us
  if vmx gt vout_max_v
    let vout_max_v = vmx
  end
  if tret gt t_return_us
    let t_return_us = tret
  end
end
echo "vout_max_v = $&vout_max_v"
echo "t_return_us = $&t_return_us"
.endc
.end

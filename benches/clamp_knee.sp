* clamp_knee: 0 dBm reaching a store that -18 dBm has held at the clamp's knee for 400 us
* The 400 us of weak RF would take hours as a 915 MHz transient, so the extracted rectifier's
* -18 dBm table (benches/feed_m18.inc) feeds the store from 0 V with the carrier off, the rectifier
* in place. The store, G and PG at 400 us are then held through bench switches for the operating
* point of the whole macro, released 1 ns into the 0 dBm carrier, and the figure is the store's
* highest voltage. A current step in place of the carrier would overstate the peak.
.include cells/rectifier.sp
.include cells/monitor.sp
.include cells/sucrect_core.sp
.include benches/board.inc
.include benches/feed_m18.inc
* Trapezoidal at a fortieth of a cycle, as in the clamp's other RF benches
.option method=trap

.param prf=-300 kfeed=1 hold=0 vs0=0 vg0=0 vpg0=0

* antenna and board match; -300 dBm is the carrier off
XB RFP RFN board pav_dbm={prf}

* macro with the tester absent
XDUT RFP RFN TDRV VSTORE VLOAD PG TRIM0 TRIM1 TRIM2 VDDT SWEN 0 sucrect_core
VDDT VDDT 0 0
RTDRV TDRV 0 1
RSWEN SWEN 0 1

* trim straps, mid code
RT2 TRIM2 VSTORE 1
RT1 TRIM1 0 1
RT0 TRIM0 0 1

* discharged board store and the microcontroller behind the load switch, as in the clamp bench
CST VSTORE 0 100p
RLD VLOAD 0 1meg
CLD VLOAD 0 5p

* state feed, first run only: -18 dBm table at the corner
BFEED 0 VSTORE I = kfeed * (temper < 13 ? pwl(v(VSTORE), 0, feed_ss_cold_0, 0.6, feed_ss_cold_0, 1.0, feed_ss_cold_1, 1.3, feed_ss_cold_2, 1.6, feed_ss_cold_3, 3, feed_ss_cold_3) : (temper < 48 ? pwl(v(VSTORE), 0, feed_tt_0, 0.6, feed_tt_0, 1.0, feed_tt_1, 1.3, feed_tt_2, 1.6, feed_tt_3, 3, feed_tt_3) : pwl(v(VSTORE), 0, feed_ff_hot_0, 0.6, feed_ff_hot_0, 1.0, feed_ff_hot_1, 1.3, feed_ff_hot_2, 1.6, feed_ff_hot_3, 3, feed_ff_hot_3)))

* holds, second run only: store, clamp gate and PG at their values after 400 us of -18 dBm
VHS HS 0 {vs0}
SHS HS VSTORE HC 0 swhold
VHG HG 0 {vg0}
SHG HG XDUT.XCLAMP.G HC 0 swhold
VHP HP 0 {vpg0}
SHP HP PG HC 0 swhold
VHC HC 0 pwl(0 {hold} 1n 0)
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12

* second run: stage outputs near their RF-off levels, the clamp's start-up and tail-refill nodes at rest
.nodeset v(xdut.xrect.s1)={vs0/6} v(xdut.xrect.s2)={vs0/3} v(xdut.xrect.s3)={vs0/2}
.nodeset v(xdut.xrect.s4)={2*vs0/3} v(xdut.xrect.s5)={5*vs0/6}
.nodeset v(xdut.xclamp.x)=0 v(xdut.xclamp.tq)={vs0}

* the table holds the three signed corners only; the run checks that it is at one of them
BTEMP TSENSE 0 V = temper
RTEMP TSENSE 0 1k

.control
set num_threads=1
save v(VSTORE) v(PG) v(xdut.xclamp.g) v(TSENSE)

* state: -18 dBm from 0 V for 400 us
* The kit's OSDI models have no Newton limiting, and a 10 ns step across PG's edge stopped the
* state run with a timestep too small; these tolerances make the step control see the femtofarad
* logic nodes, as in clamp_m18. The carrier run goes back to ngspice's defaults.
option chgtol=1e-17 abstol=1e-14
tran 20n 400u 0 20n uic
let temp_c = -1000
meas tran temp_c find v(TSENSE) at=1u > /dev/null
if (abs(temp_c) gt 0.5) and (abs(temp_c - 27) gt 0.5) and (abs(temp_c - 70) gt 0.5)
  echo "clamp_knee: no feed table for $&temp_c C"
  quit 1
end
let nend = length(time) - 1
if time[nend] lt 399.9u
  echo "clamp_knee: the state run stopped before 400 us"
  quit 1
end
let vs_end = v(VSTORE)[nend]
let vg_end = v(xdut.xclamp.g)[nend]
let vpg_end = v(PG)[nend]
set vsend = "$&vs_end"
set vgend = "$&vg_end"
set vpgend = "$&vpg_end"
echo "clamp_knee: after 400 us of -18 dBm store $&vs_end V, G $&vg_end V, PG $&vpg_end V"

* 0 dBm from that state; pieces of 0.1 us from 0.3 us until the store has peaked and fallen
alterparam prf=0
alterparam kfeed=0
alterparam hold=1
alterparam vs0=$vsend
alterparam vg0=$vgend
alterparam vpg0=$vpgend
reset
option chgtol=1e-14 abstol=1e-12
save v(VSTORE)
stop when time > 0.3u
tran 27.32p 4u 0 27.32p
let vinit = v(VSTORE)[0]
let vs_end = $vsend
if abs(vinit - vs_end) gt 0.01
  echo "clamp_knee: the store did not start at the state's value"
  quit 1
end
let done = 0
while done eq 0
  let tend = time[length(time)-1]
  if tend gt 3.9u
    echo "clamp_knee: the store had not peaked and fallen by 4 us"
    quit 1
  end
  let vmx = -1
  let vrecent = -1
  let vnow = v(VSTORE)[length(time)-1]
  meas tran vmx max v(VSTORE) > /dev/null
  let t0 = tend - 0.3u
  meas tran vrecent max v(VSTORE) from=$&t0 to=$&tend > /dev/null
  if (vmx lt 0) or (vrecent lt 0)
    echo "clamp_knee: a measure failed"
    quit 1
  end
  if (tend gt 0.45u) and (vrecent lt vmx - 1e-4) and (vnow lt vmx - 2e-3)
    let done = 1
  else
    let tnext = tend + 0.1u
    delete all
    stop when time > $&tnext
    resume
  end
end
let tpk = -1
meas tran tpk max_at v(VSTORE) > /dev/null
if tpk lt 0
  echo "clamp_knee: a measure failed"
  quit 1
end
echo "clamp_knee: highest $&vmx V at $&tpk s, $&vnow V at $&tend s"
echo "vout_max_v = $&vmx"
.endc
.end

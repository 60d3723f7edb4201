* clamp_gap: a 1 us gap in a 0 dBm carrier with -18 dBm left on, then 0 dBm again
* The first 21 us would take about half an hour of a core as a 915 MHz transient, so a current feed
* on the store side sets the state before the carrier returns: 300 uA, what 0 dBm brings at the
* clamp's level, on top of the extracted rectifier's -18 dBm table (benches/feed_m18.inc) for 20 us
* from a discharged store, then the table alone for 1 us; the carrier is off and the rectifier is
* in place, so its RF-off leakage comes on top of the table. The store, G and PG at the end of the
* gap are then held through bench switches for the operating point of the whole macro, released
* 1 ns into the 0 dBm carrier. The figure is the time from the carrier's return until the store is
* at 1.0 V or more with PG high and stays so for 1 us.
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

* discharged board store and the microcontroller behind the load switch
CST VSTORE 0 100p
RLD VLOAD 0 1meg
CLD VLOAD 0 5p

* state feed, first run only: -18 dBm table at the corner, and 300 uA for the first 20 us
BFEED 0 VSTORE I = kfeed * (temper < 13 ? pwl(v(VSTORE), 0, feed_ss_cold_0, 0.6, feed_ss_cold_0, 1.0, feed_ss_cold_1, 1.3, feed_ss_cold_2, 1.6, feed_ss_cold_3, 3, feed_ss_cold_3) : (temper < 48 ? pwl(v(VSTORE), 0, feed_tt_0, 0.6, feed_tt_0, 1.0, feed_tt_1, 1.3, feed_tt_2, 1.6, feed_tt_3, 3, feed_tt_3) : pwl(v(VSTORE), 0, feed_ff_hot_0, 0.6, feed_ff_hot_0, 1.0, feed_ff_hot_1, 1.3, feed_ff_hot_2, 1.6, feed_ff_hot_3, 3, feed_ff_hot_3)))
ISTRONG 0 VSTORE pwl(0 0 10n {300u*kfeed} 20u {300u*kfeed} 20.01u 0)

* holds, second run only: store, clamp gate and PG at their values at the end of the gap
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

* state: 0 dBm as a current for 20 us from 0 V, then -18 dBm alone for 1 us
* The kit's OSDI models have no Newton limiting, and a 10 ns step across PG's edge stopped the
* state run with a timestep too small; these tolerances make the step control see the femtofarad
* logic nodes, as in clamp_m18. The carrier run goes back to ngspice's defaults.
option chgtol=1e-17 abstol=1e-14
tran 10n 21u 0 10n uic
let temp_c = -1000
meas tran temp_c find v(TSENSE) at=1u > /dev/null
if (abs(temp_c) gt 0.5) and (abs(temp_c - 27) gt 0.5) and (abs(temp_c - 70) gt 0.5)
  echo "clamp_gap: no feed table for $&temp_c C"
  quit 1
end
let nend = length(time) - 1
if time[nend] lt 20.99u
  echo "clamp_gap: the state run stopped before 21 us"
  quit 1
end
let vs_end = v(VSTORE)[nend]
let vg_end = v(xdut.xclamp.g)[nend]
let vpg_end = v(PG)[nend]
set vsend = "$&vs_end"
set vgend = "$&vg_end"
set vpgend = "$&vpg_end"
let vs_on = -1
meas tran vs_on find v(VSTORE) at=19.9u > /dev/null
if vs_on lt 0
  echo "clamp_gap: the state run gave no figure"
  quit 1
end
echo "clamp_gap: store $&vs_on V under the strong feed; after the gap store $&vs_end V, G $&vg_end V, PG $&vpg_end V"

* 0 dBm again from that state; the run goes on in 0.5 us pieces until the condition has held 1 us
alterparam prf=0
alterparam kfeed=0
alterparam hold=1
alterparam vs0=$vsend
alterparam vg0=$vgend
alterparam vpg0=$vpgend
reset
option chgtol=1e-14 abstol=1e-12
save v(VSTORE) v(PG) v(xdut.xclamp.g)
stop when time > 2u
tran 27.32p 22u 0 27.32p
let vinit = v(VSTORE)[0]
let vs_end = $vsend
if abs(vinit - vs_end) gt 0.01
  echo "clamp_gap: the store did not start at the gap's value"
  quit 1
end
let done = 0
let t_return_us = -1
while done eq 0
  let tend = time[length(time)-1]
  let good = (v(VSTORE) ge 1.0) * (v(PG) gt 0.5*v(VSTORE))
  * the last instant at which the condition did not hold
  let gmin = -1
  meas tran gmin min good > /dev/null
  if gmin lt 0
    echo "clamp_gap: a measure of the return failed"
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
        echo "clamp_gap: a measure of the return failed"
        quit 1
      end
    end
  end
  if tend - tbad ge 1u
    let done = 1
    let t_return_us = tbad * 1e6
  else
    if tend gt 21.9u
      let done = 1
      let t_return_us = tbad * 1e6
      echo "clamp_gap: the condition did not hold for 1 us by 22 us"
    else
      let tnext = tend + 0.5u
      delete all
      stop when time > $&tnext
      resume
    end
  end
end
let vdip = -1
meas tran vdip min v(VSTORE) from=2n to=$&tend > /dev/null
let vmax = -1
meas tran vmax max v(VSTORE) from=2n to=$&tend > /dev/null
if (vdip lt 0) or (vmax lt 0)
  echo "clamp_gap: a measure after the return failed"
  quit 1
end
echo "clamp_gap: after the return the store dips to $&vdip V and peaks at $&vmax V"
echo "t_return_us = $&t_return_us"
.endc
.end

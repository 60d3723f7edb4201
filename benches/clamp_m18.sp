* clamp_m18: weak RF through the clamp's knee, and a strong feed ending with weak RF still on
* The runs last hundreds of microseconds, too long for a 915 MHz transient, so the rectifier is
* replaced by its own output: a table of the extracted rectifier's current at -18 dBm into a held
* store (benches/feed_m18.inc, made by make feed-table), read against the store voltage. The rest
* of the macro's store side is as in cells/sucrect_core.sp.
.include cells/monitor.sp
.include benches/feed_m18.inc

.param istrong=0

* store side: pads, wire loads, monitor, clamp and load switch
XPVST VSTORE bondpad
XPVLD VLOAD bondpad
XPPG PG bondpad
XCVST VSTORE 0 cparasitic c=30f
XCVLD VLOAD 0 cparasitic c=30f
XCPG PG 0 cparasitic c=30f
XWVST VSTORE 0 cparasitic c=40f
XWPG PG 0 cparasitic c=15f
XWVR VREF 0 cparasitic c=5f
XMON VSTORE TRIM0 TRIM1 TRIM2 PG VREF 0 monitor
XCLAMP VSTORE VREF PG 0 clamp
XLSW VSTORE VLOAD PG 0 load_switch

* trim straps, mid code
RT2 TRIM2 VSTORE 1
RT1 TRIM1 0 1
RT0 TRIM0 0 1

* discharged board store and the microcontroller behind the load switch
CST VSTORE 0 100p
RLD VLOAD 0 1meg
CLD VLOAD 0 5p

* -18 dBm: the corner's table, linear between its points and flat beyond them
BFEED 0 VSTORE I = temper < 13 ? pwl(v(VSTORE), 0, feed_ss_cold_0, 0.6, feed_ss_cold_0, 1.0, feed_ss_cold_1, 1.3, feed_ss_cold_2, 1.6, feed_ss_cold_3, 3, feed_ss_cold_3) : (temper < 48 ? pwl(v(VSTORE), 0, feed_tt_0, 0.6, feed_tt_0, 1.0, feed_tt_1, 1.3, feed_tt_2, 1.6, feed_tt_3, 3, feed_tt_3) : pwl(v(VSTORE), 0, feed_ff_hot_0, 0.6, feed_ff_hot_0, 1.0, feed_ff_hot_1, 1.3, feed_ff_hot_2, 1.6, feed_ff_hot_3, 3, feed_ff_hot_3))
* strong feed, what 0 dBm brings, for the first 5 us of the second run
ISTRONG 0 VSTORE pwl(0 0 10n {istrong} 5u {istrong} 5.01u 0)

* the table holds the three signed corners only; the run checks that it is at one of them
BTEMP TSENSE 0 V = temper
RTEMP TSENSE 0 1k

* The kit's OSDI models have no Newton limiting, so a step that jumps a logic edge can run away to
* NaN. These tolerances make the step control see the femtofarad logic nodes (see benches/trim.py).
.option chgtol=1e-17 abstol=1e-14

.control
set num_threads=1
save v(VSTORE) v(PG) v(TSENSE)

* weak RF from a discharged store; 20 ns steps, where 10 ns moved the figures by under 1 %
alterparam istrong=0
reset
tran 20n 400u 0 20n uic
let temp_c = -1000
let vout_max_v = -1
let tpeak = -1
meas tran temp_c find v(TSENSE) at=1u > /dev/null
meas tran vout_max_v max v(VSTORE) > /dev/null
meas tran tpeak max_at v(VSTORE) > /dev/null
if (abs(temp_c) gt 0.5) and (abs(temp_c - 27) gt 0.5) and (abs(temp_c - 70) gt 0.5)
  echo "clamp_m18: no feed table for $&temp_c C"
  quit 1
end
if (vout_max_v lt 0) or (tpeak lt 0)
  echo "clamp_m18: the weak run gave no peak"
  quit 1
end
* a highest value in the last 10 us is a store still rising, not a peak
if tpeak gt 390u
  echo "clamp_m18: the store still rose at the end of the weak run"
  quit 1
end
set peak = "$&vout_max_v"
set speak = "$&tpeak"

* 300 uA for 5 us on top of -18 dBm, then -18 dBm alone; judged 400 us after the strong feed ends
alterparam istrong=300u
reset
tran 20n 410u 0 20n uic
let vstore_400us_v = -1
let pg_400us = -1
let vdip = -1
let tback = -1
meas tran vstore_400us_v find v(VSTORE) at=405u > /dev/null
meas tran pg_400us find v(PG) at=405u > /dev/null
meas tran vdip min v(VSTORE) from=5.01u to=405u > /dev/null
meas tran tback when v(VSTORE)=1.0 rise=last > /dev/null
if (vstore_400us_v lt 0) or (pg_400us lt -0.5) or (vdip lt 0)
  echo "clamp_m18: the strong run gave no figure"
  quit 1
end
let pg_high_400us = pg_400us gt 0.5*vstore_400us_v
echo "clamp_m18: weak peak $peak V at $speak s; after the strong feed the store dips to $&vdip V and last crosses 1.0 V rising at $&tback s"
echo "vout_max_v = $peak"
echo "vstore_400us_v = $&vstore_400us_v"
echo "pg_high_400us = $&pg_high_400us"
.endc
.end

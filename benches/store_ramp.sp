* store_ramp: clamp, monitor and load switch draw on a rising store, 30 mV/us, 0.15 V/us and 0.3 V/us
.include cells/monitor.sp

* store ramp from 0 V through 1 kohm onto the board store; slope in V/s
.param slope=30k
vsrc src 0 pwl(0 0 {1.5/slope} 1.5)
rsrc src vst 1k
cst vst 0 100p

* one ammeter a block; the monitor gives the clamp its VREF, as in the macro
vclamp vst vclamp 0
vmon vst vmon 0
vlsw vst vlsw 0

xclamp vclamp vref pg 0 clamp
xmon vmon 0 0 vmon pg vref 0 monitor
xlsw vlsw vload pg 0 load_switch

* PG loaded as in the macro: load switch, pad, routing and the sequencer's synchroniser input
xppg pg bondpad
xcpg pg 0 cparasitic c=30f
xwpg pg 0 cparasitic c=15f
xspg pg 0 cparasitic c=3f

* microcontroller on VLOAD
rld vload 0 1meg
cld vload 0 5p

* The kit's OSDI models have no Newton limiting, so a step that jumps a logic edge can run away to
* NaN. These tolerances make the step control see the femtofarad logic nodes (see benches/trim.py).
.option chgtol=1e-17 abstol=1e-14

.control
set num_threads=1
save v(vst) i(vclamp) i(vmon) i(vlsw)

* Each figure starts at -1, which no draw here can take, and carries the worst over the ramps.
* Results pass between runs as strings, since each run starts a new plot.
set clamp_worst = -1
set monitor_worst = -1
set lsw_worst = -1

foreach rate 30k 150k 300k
  alterparam slope=$rate
  reset
  * run to 0.95 V on the store; at most 1 mV of store a step
  let tstop = 0.95 / $rate
  let tmax = 1m / $rate
  set tstop = "$&tstop"
  set tmax = "$&tmax"
  tran $tmax $tstop 0 $tmax

  let t09 = -1
  let iclamp = -1
  let imon = -1
  let ilsw = -1
  let tclamp = -1
  let tmon = -1
  let tlsw = -1
  meas tran t09 when v(vst)=0.9 rise=1 > /dev/null
  meas tran iclamp max i(vclamp) from=0 to=t09 > /dev/null
  meas tran imon max i(vmon) from=0 to=t09 > /dev/null
  meas tran ilsw max i(vlsw) from=0 to=t09 > /dev/null
  meas tran tclamp max_at i(vclamp) from=0 to=t09 > /dev/null
  meas tran tmon max_at i(vmon) from=0 to=t09 > /dev/null
  meas tran tlsw max_at i(vlsw) from=0 to=t09 > /dev/null
  foreach measure t09 iclamp imon ilsw tclamp tmon tlsw
    if $measure lt -0.5
      echo measure $measure failed on the $rate V/s ramp
      quit 1
    end
  end
  let vclamp_pk = -1
  let vmon_pk = -1
  let vlsw_pk = -1
  meas tran vclamp_pk find v(vst) at=tclamp > /dev/null
  meas tran vmon_pk find v(vst) at=tmon > /dev/null
  meas tran vlsw_pk find v(vst) at=tlsw > /dev/null
  foreach measure vclamp_pk vmon_pk vlsw_pk
    if $measure lt -0.5
      echo measure $measure failed on the $rate V/s ramp
      quit 1
    end
  end

  let ua = iclamp * 1e6
  echo ramp $rate V/s: clamp peak $&ua uA at $&vclamp_pk V
  if ua gt $clamp_worst
    set clamp_worst = "$&ua"
  end
  let ua = imon * 1e6
  echo ramp $rate V/s: monitor peak $&ua uA at $&vmon_pk V
  if ua gt $monitor_worst
    set monitor_worst = "$&ua"
  end
  let ua = ilsw * 1e6
  echo ramp $rate V/s: load switch peak $&ua uA at $&vlsw_pk V
  if ua gt $lsw_worst
    set lsw_worst = "$&ua"
  end
end

echo "clamp_ua = $clamp_worst"
echo "monitor_ua = $monitor_worst"
echo "load_switch_ua = $lsw_worst"
.endc
.end

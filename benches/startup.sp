* startup: monitor and clamp on store ramps to 1.5 V in 1 us, 10 us, 40 us, 100 us and 1 ms
.include cells/monitor.sp

* store ramp through 100 ohm onto the store capacitor, mid trim code
.param tramp=1m
vsrc src 0 pwl(0 0 20n 0 {20n+tramp} 1.5)
rsrc src vst 100
cst vst 0 100p
xmon vst 0 0 vst pg vref 0 monitor

* PG load: load-switch driver, sequencer input and pad
cpg pg 0 0.3p

* the clamp on its own copy of the ramp, so its shunt current does not load the monitor's store;
* its multiplier's VN is the bias that must start
rcs src vcs 100
ccs vcs 0 100p
xclamp vcs vref pg 0 clamp

* The kit's OSDI models have no Newton limiting, so a step that jumps a logic edge can run away to
* NaN. These tolerances make the step control see the femtofarad logic nodes (see benches/trim.py).
.option chgtol=1e-17 abstol=1e-14

.control
set num_threads=1
save v(vst) v(pg) v(vref) v(xmon.xcmp.ns) v(xclamp.vn)

* Measures go to /dev/null, so the bench prints only its two figures. Each starts at -1, which no
* time or voltage here can take, and a measure that fails leaves it there and stops the run.

* The 1 ms ramp, held 100 us at 1.5 V, gives the operating points that the fast ramps must reach.
* Results pass between runs as variables, since each run starts a new plot.
alterparam tramp=1m
reset
tran 0.5u 1.12m
let tlow = -1
let pg_slow = -1
let vref_op = -1
let bias_op = -1
let pg_end_slow = -1
let clamp_op = -1
meas tran clamp_op find v(xclamp.vn) at=1.12m > /dev/null
meas tran tlow when v(vst)=0.9 rise=1 > /dev/null
meas tran pg_slow max v(pg) from=0 to=tlow > /dev/null
meas tran vref_op find v(vref) at=1.12m > /dev/null
meas tran bias_op find v(xmon.xcmp.ns) at=1.12m > /dev/null
meas tran pg_end_slow find v(pg) at=1.12m > /dev/null
foreach measure tlow pg_slow vref_op bias_op pg_end_slow clamp_op
  if $measure lt -0.5
    echo measure $measure failed on the 1 ms ramp
    quit 1
  end
end
let ok = pg_end_slow gt 1.4
set pg_early = "$&pg_slow"
set vref_final = "$&vref_op"
set bias_final = "$&bias_op"
set clamp_final = "$&clamp_op"
set settled = "$&ok"

* Fast ramps, judged 20 us after the store stops rising, and the clamp's bias 100 us after, since at
* ss_cold its multiplier latches slowly once kicked (about 30 us at 1 nA of kick). At ss_cold the reference core alone lags
* furthest on ramps near 100 us, so that ramp checks that the start-up window covers them.
foreach ramp 1u 10u 40u 100u
  alterparam tramp=$ramp
  reset
  let tend = $ramp + 100u
  set tstop = "$&tend"
  let tjudge = $ramp + 20u - 0.1u
  set tjudge = "$&tjudge"
  let tclamp = tend - 0.1u
  set tclamp = "$&tclamp"
  tran 20n $tstop
  let tlow = -1
  let pg_fast = -1
  let vref_end = -1
  let bias_end = -1
  let pg_end = -1
  let clamp_end = -1
  meas tran clamp_end find v(xclamp.vn) at=$tclamp > /dev/null
  meas tran tlow when v(vst)=0.9 rise=1 > /dev/null
  meas tran pg_fast max v(pg) from=0 to=tlow > /dev/null
  meas tran vref_end find v(vref) at=$tjudge > /dev/null
  meas tran bias_end find v(xmon.xcmp.ns) at=$tjudge > /dev/null
  meas tran pg_end find v(pg) at=$tjudge > /dev/null
  foreach measure tlow pg_fast vref_end bias_end pg_end clamp_end
    if $measure lt -0.5
      echo measure $measure failed on the $ramp ramp
      quit 1
    end
  end
  let worst = pg_fast
  if pg_fast lt $pg_early
    let worst = $pg_early
  end
  set pg_early = "$&worst"
  let ok = $settled * (abs(vref_end / $vref_final - 1) lt 0.02) * (abs(bias_end / $bias_final - 1) lt 0.05) * (abs(clamp_end / $clamp_final - 1) lt 0.05) * (pg_end gt 1.4)
  set settled = "$&ok"
  echo ramp $ramp: PG below 0.9 V reached $&pg_fast V, VREF $&vref_end of $vref_final V, bias $&bias_end of $bias_final V, clamp VN $&clamp_end of $clamp_final V, PG $&pg_end V
end

echo "settled = $settled"
echo "pg_early_v = $pg_early"
.endc
.end

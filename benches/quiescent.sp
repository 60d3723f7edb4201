* quiescent: monitor supply current with the store at 1.0 V, PG high
.include cells/monitor.sp

* The store rises past the threshold, then settles at 1.0 V inside the hysteresis with PG high,
* which is the running state. Mid trim code.
vsrc src 0 pwl(0 0 10u 1.15 100u 1.15 150u 1.0)
rsrc src vst 100
cst vst 0 100p
xmon vst 0 0 vst pg vref 0 monitor
cpg pg 0 0.3p

* The kit's OSDI models have no Newton limiting, so a step that jumps a logic edge can run away to
* NaN. These tolerances make the step control see the femtofarad logic nodes (see benches/trim.py).
.option chgtol=1e-17 abstol=1e-14

.control
set num_threads=1
save v(vst) v(pg) i(vsrc)
tran 0.2u 400u

* Measures go to /dev/null, so the bench prints only its figure. Each starts at a value that it
* cannot take here (1 A, -1 V), so a measure that fails stops the run.
let isrc = 1
let vstore = -1
let pg_end = -1
meas tran isrc avg i(vsrc) from=300u to=400u > /dev/null
meas tran vstore find v(vst) at=400u > /dev/null
meas tran pg_end min v(pg) from=300u to=400u > /dev/null
if (isrc gt 0.5) or (vstore lt -0.5) or (pg_end lt -0.5)
  echo a measure failed
  quit 1
end
if abs(vstore - 1.0) gt 0.01
  echo the store is not at 1.0 V at the end of the run
  quit 1
end
if pg_end lt 0.9
  echo PG is not high at the end of the run
  quit 1
end
let iq = -isrc * 1e9
echo "iq_na = $&iq"
.endc
.end

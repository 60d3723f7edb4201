* quiescent: monitor supply current with the store at 1.0 V, PG high
.include cells/monitor.sp

* The store rises past the threshold, then settles at 1.0 V inside the hysteresis with PG high,
* which is the running state. Mid trim code.
vsrc src 0 pwl(0 0 10u 1.15 100u 1.15 150u 1.0)
rsrc src vst 100
cst vst 0 100p
xmon vst 0 0 vst pg 0 monitor
cpg pg 0 0.3p

.control
set num_threads=1
save v(vst) v(pg) i(vsrc)
tran 0.2u 400u
meas tran isrc avg i(vsrc) from=300u to=400u
meas tran vstore find v(vst) at=400u
meas tran pg_end min v(pg) from=300u to=400u
if pg_end lt 0.9
  echo PG is not high at the end of the run
  quit 1
end
let iq = -isrc * 1e9
echo "iq_na = $&iq"
.endc
.end

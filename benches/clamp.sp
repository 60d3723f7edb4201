* clamp: 0 dBm from t = 0 into the whole macro, discharged 100 pF store, highest store voltage
.include cells/rectifier.sp
.include cells/monitor.sp
.include cells/sucrect_core.sp
.include benches/board.inc
* Trapezoidal at a fortieth of a cycle: gear there damps the pump and understates its current,
* which would flatter the peak (design notes, time step).
.option method=trap

* antenna and board match, carrier from t = 0
XB RFP RFN board pav_dbm=0

* macro with the tester absent
XDUT RFP RFN TDRV VSTORE VLOAD PG TRIM0 TRIM1 TRIM2 VDDT SWEN 0 sucrect_core
VDDT VDDT 0 0
RTDRV TDRV 0 1
* unpowered sequencer: enable held low at the switch driver
RSWEN SWEN 0 1

* trim straps, mid code
RT2 TRIM2 VSTORE 1
RT1 TRIM1 0 1
RT0 TRIM0 0 1

* board store, discharged, and the microcontroller behind the load switch
CST VSTORE 0 100p
RLD VLOAD 0 1meg
CLD VLOAD 0 5p

.control
set num_threads=1
save v(VSTORE)
* The store passes 1 V after about 1.5 us. From there the run goes on in 0.1 us pieces and ends
* once the store has peaked and fallen and 0.3 us have passed since its highest point.
stop when time > 1.5u
tran 27.32p 8u 0 27.32p uic
let done = 0
while done eq 0
  let tend = time[length(time)-1]
  if tend gt 7.9u
    echo the store had not peaked and fallen by 8 us
    quit 1
  end
  let vmx = -1
  let vrecent = -1
  let vnow = v(VSTORE)[length(time)-1]
  meas tran vmx max v(VSTORE) > /dev/null
  let t0 = tend - 0.3u
  meas tran vrecent max v(VSTORE) from=$&t0 to=$&tend > /dev/null
  if (vmx lt 0) or (vrecent lt 0)
    echo a measure failed
    quit 1
  end
  if (vrecent lt vmx - 1e-4) and (vnow lt vmx - 2e-3) and (vmx gt 1.0)
    let done = 1
  else
    let tnext = tend + 0.1u
    delete all
    stop when time > $&tnext
    resume
  end
end
echo "clamp: store at $&vnow V at $&tend s"
echo "vout_max_v = $&vmx"
.endc
.end

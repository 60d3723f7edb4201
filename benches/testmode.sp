* testmode: 10 MHz test drive into the whole macro, sequencer as its RTL
* The kit-cell netlist of the sequencer runs in benches/sequencer_cells.sp; here its
* RTL acts through d_cosim behind kit buffers on VDDT, which keeps the run short.
.include cells/rectifier.sp
.include cells/monitor.sp
.include cells/sucrect_core.sp
.include cells/sucrect.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/test_sequencer_cosim.sp
* default trtol: the kit flops that need trtol=1 run only in sequencer_cells

XDUT RFP RFN TDRV VSTORE VLOAD PG TRIM0 TRIM1 TRIM2 VDDT TCK TMS TDI TRST_N PGT 0 sucrect

* no antenna on the tester; the board match is not fitted
RRFP RFP 0 100meg
RRFN RFN 0 100meg

* tester supply and 10 MHz drive through 50 ohm
VSUP VSUPS 0 pwl(0 0 100n {vdd})
RSUP VSUPS VDDT 1
VDRV DRVS 0 pulse(0 {vdrive} 0 1n 1n 49n 100n)
RDRV DRVS TDRV 50

* tester pins through 50 ohm, 1 ns edges; TCK rises at 50 ns + k x 100 ns
VTCK TCKS 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
RTCK TCKS TCK 50
VTRS TRSS 0 pwl(0 0 300n 0 301n {vdd})
RTRS TRSS TRST_N 50
VTMS TMSS 0 pwl(0 0 1u 0 1.001u {vdd})
RTMS TMSS TMS 50
* key 0xA5, LSB first, changed on falling TCK edges
VTDI TDIS 0 pwl(0 0 1u 0 1.001u {vdd} 1.1u {vdd} 1.101u 0 1.2u 0 1.201u {vdd}
+ 1.3u {vdd} 1.301u 0 1.5u 0 1.501u {vdd} 1.6u {vdd} 1.601u 0 1.7u 0 1.701u {vdd}
+ 1.8u {vdd} 1.801u 0)
RTDI TDIS TDI 50

* trim straps, mid code
RT2 TRIM2 VSTORE 1
RT1 TRIM1 0 1
RT0 TRIM0 0 1

* discharged board store; microcontroller on VLOAD
CST VSTORE 0 100p
RLD VLOAD 0 1meg
CLD VLOAD 0 5p

.control
set num_threads=1
save v(VSTORE) v(VLOAD) v(PG) v(xdut.sw_en)
* stop 3 us after power-good (switch opens 2 to 5 TCK later, judged 2 us after),
* or at 55 us
stop when v(PG) > 0.5
tran 1n 55u 0 2n uic
let tnow = time[length(time)-1]
if tnow < 54.9u
  let tend = tnow + 3u
  delete all
  stop when time > $&tend
  resume
end
set wr_singlescale
set wr_vecnames
wrdata testmode_events.txt v(xdut.sw_en) v(pg) v(vstore) v(vload)
.endc
.end

* test_sequencer: the RTL in Icarus through d_cosim, kit buffers on VDDT at its pins
* Same ports as the kit-cell netlist, so cells/sucrect.sp takes either view.
* SW_EN and PGT are driven by kit cells on VDDT, so they fall with VDDT.
.subckt test_sequencer TCK TMS TDI TRST_N PG SW_EN PGT VDDT VSS

* input buffers
XBTCK TCKB TCK VDDT VSS sg13g2_buf_1
XBTMS TMSB TMS VDDT VSS sg13g2_buf_1
XBTDI TDIB TDI VDDT VSS sg13g2_buf_1
XBTRS TRSB TRST_N VDDT VSS sg13g2_buf_1
XBPG PGB PG VDDT VSS sg13g2_buf_1

* logic: rtl/test_sequencer.sv, compiled by make all
* Bridge delays of 0.1 ns stand for a flop's clock-to-output; the kit buffers add their own.
AIN [TCKB TMSB TDIB TRSB PGB] [DTCK DTMS DTDI DTRS DPG] sequencer_in
ASEQ [DTCK DTMS DTDI DTRS DPG] [DSW DPGT] sequencer_rtl
AOUT [DSW DPGT] [SWD PGTD] sequencer_out

* output buffers
XBSW SW_EN SWD VDDT VSS sg13g2_buf_1
XBPGT PGT PGTD VDDT VSS sg13g2_buf_1

* An unknown RTL output drives its buffer at mid-rail, so it shows in the run.
* $ROOT is the project's root, which signoff fills in.
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/test_sequencer.vvp"]
.ends test_sequencer

* divider: rhigh ladder with a 3-bit tap trim and a PG-shorted hysteresis segment
.subckt divider VDD TAP PG TRIM0 TRIM1 TRIM2 VSS

* ladder, rhigh 0.5 um wide, about 20.9 Mohm (48 nA at 1.0 V, tt; 73 nA at 1.0 V, ff_hot)
* Tap k sits at 0.392/(1 + 0.025*(k - 4)) of the ladder, so code 4 rises at 1.00 V at tt and each code
* moves the threshold by 2.5%. RH is 9.4% of the ladder above every tap, so the hysteresis is 0.094
* times the rising threshold plus about 11 mV from the reference line sensitivity.
XRH VDD N1 VSS rhigh w=0.5u l=663.75u b=0
XRU N1 T0 VSS rhigh w=0.5u l=3322.5u b=0
XRT0 T0 T1 VSS rhigh w=0.5u l=83.125u b=0
XRT1 T1 T2 VSS rhigh w=0.5u l=78.75u b=0
XRT2 T2 T3 VSS rhigh w=0.5u l=74.75u b=0
XRT3 T3 T4 VSS rhigh w=0.5u l=71u b=0
XRT4 T4 T5 VSS rhigh w=0.5u l=67.5u b=0
XRT5 T5 T6 VSS rhigh w=0.5u l=64.25u b=0
XRT6 T6 T7 VSS rhigh w=0.5u l=61.375u b=0
XRB T7 VSS VSS rhigh w=0.5u l=2575u b=0

* compensation, C*R equal on every section (0.3 pF in series)
* The tap then divides fast ramps as it divides DC; the trim sections share one capacitor.
* RHC and RHS limit the current when the PG switch shorts CH; without them the step through the
* capacitor chain is too fast to simulate
XRHC VDD NC VSS rppd w=0.5u l=20u b=0
XCH NC N1 cap_cmim w=46.1u l=46.1u
XCU N1 T0 cap_cmim w=20.6u l=20.6u
XCT T0 T7 cap_cmim w=53.1u l=53.1u
XCB T7 VSS cap_cmim w=23.4u l=23.4u

* hysteresis switch
* With RHS it stays under 1% of RH at 0.85 V.
XMHP PGB PG VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHN PGB PG VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRHS N1 NS VSS rppd w=0.5u l=20u b=0
XMHS NS PGB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim decode
XMIP0 TB0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN0 TB0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP1 TB1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN1 TB1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP2 TB2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN2 TB2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* tap mux, binary tree of pass gates
* Pass gates carry no DC current (the comparator input is a gate), so long NMOS with low threshold suffice.
XMA0 T0 TB0 P0 VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA1 T1 TRIM0 P0 VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA2 T2 TB0 P1 VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA3 T3 TRIM0 P1 VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA4 T4 TB0 P2 VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA5 T5 TRIM0 P2 VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA6 T6 TB0 P3 VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA7 T7 TRIM0 P3 VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB0 P0 TB1 Q0 VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB1 P1 TRIM1 Q0 VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB2 P2 TB1 Q1 VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB3 P3 TRIM1 Q1 VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC0 Q0 TB2 TAP VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC1 Q1 TRIM2 TAP VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wires
XWT TAP VSS cparasitic c=5f
XWN N1 VSS cparasitic c=5f
.ends divider

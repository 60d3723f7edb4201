* reference: two-transistor subthreshold voltage reference with a precharge start-up
.subckt reference VDD VREF VSS

* core
* M1 at zero Vgs sets about 3 nA at tt (0.12 nA ss_cold, 75 nA ff_hot); M2 width sets the temperature slope
XM1 VDD VREF VREF VSS sg13_lv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2 VREF VREF VSS VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* start-up window, 18 us after a fast store ramp at tt (10 us at ff_hot, 28 us at ss_cold)
* EN is high while T lags VDD. At ss_cold the core alone lags the store on every ramp faster than about
* 150 us to 1.5 V, and the detector in the monitor cannot hold PG low below about 0.8 V, so T's time
* constant is set for the window to cover those ramps. Slower ramps get no window and need none.
XRT VDD T VSS rhigh w=0.5u l=5500u b=0
XCT T VSS cap_cmim w=36u l=36u
XI1P X1 T VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI1N X1 T VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2P ENB X1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2N ENB X1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI3P EN ENB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI3N EN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ENBD stops the replica only after the gate has opened, so B cannot pull VREF down on the way out
XI4P ENBD EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI4N ENBD EN VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* precharge replica, run at a higher current density than the core
* The follower M1R and the sink M3R set B near the core's own value, and the gate SN/SP joins B to VREF
* while EN is high. Widths set B about 0.5% low at ss_cold, where the core needs about 10 us to settle alone.
XSA VDD ENBD SA VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRA SA A VSS rhigh w=0.5u l=3300u b=0
XM2R A A VSS VSS sg13_hv_nmos w=34u l=2u as=11.56p ad=11.56p ps=68.68u pd=68.68u
XM3R B A VSS VSS sg13_hv_nmos w=17u l=2u as=5.78p ad=5.78p ps=34.68u pd=34.68u
XM1R VDD A B VSS sg13_lv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XSD A ENBD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSN B EN VREF VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSP B ENB VREF VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wires
XCW VREF VSS cparasitic c=3f
XCW1 X1 VSS cparasitic c=1f
XCW2 ENB VSS cparasitic c=1f
XCW3 EN VSS cparasitic c=1f
XCW4 ENBD VSS cparasitic c=1f
XCW5 B VSS cparasitic c=2f
XCW6 A VSS cparasitic c=2f
.ends reference

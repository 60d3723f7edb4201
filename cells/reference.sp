* reference: two-transistor subthreshold voltage reference with a precharge start-up
.subckt reference VDD VREF BP VSS

* core
* M1 at zero Vgs sets about 3 nA at tt (0.12 nA ss_cold, 75 nA ff_hot); M2 width sets the temperature slope
XM1 VDD VREF VREF VSS sg13_lv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2 VREF VREF VSS VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* start-up window
* EN is high while T lags the store. MT is a half-size copy of M1 at zero Vgs, so T rises at the core's
* own pace: the window opens only on ramps that the core cannot follow and lasts as long as the core
* needs (26 us after a 1 us ramp at ss_cold, under 1 us at tt, never at ff_hot). It draws only CT's
* charge; an RC window from the store cost 0.1 to 0.15 uA on fast ramps.
XMT VDD T T VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCT T VSS cap_cmim w=4u l=4u
* T crosses the trip over tens of microseconds at ss_cold, so one bias current limits each stage
XI1S ENS BP VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI1P EN T ENS VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI1N EN T VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2S ENBS BP VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P ENB EN ENBS VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2N ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* precharge replica, run at a higher current density than the core
* The follower M1R and the sink M3R set B near the core's own value, and the gate SN/SP joins B to VREF
* while EN is high. B sits within about 1% of the core at ss_cold, the one corner that keeps the window
* open, and 3 to 7% low at tt and ff_hot. The replica is a quarter of the first one's size, so A charges
* within about 2 us of the window opening, and VREF is within 2% at a 1.11 V store on a 0.3 V/us ramp at
* ss_cold.
* four bias currents, from BP so that no resistor charges from the store
XSL SA BP VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSA A ENB SA VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2R A A VSS VSS sg13_hv_nmos w=8.5u l=2u as=2.89p ad=2.89p ps=17.68u pd=17.68u
XM3R B A VSS VSS sg13_hv_nmos w=4.25u l=2u as=1.445p ad=1.445p ps=9.18u pd=9.18u
* width sets B against the core at ss_cold
XM1R VDD A B VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSD A ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSN B EN VREF VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSP B ENB VREF VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wires
XCW VREF VSS cparasitic c=3f
XCW1 EN VSS cparasitic c=1f
XCW2 ENB VSS cparasitic c=1f
XCW5 B VSS cparasitic c=2f
XCW6 A VSS cparasitic c=2f
.ends reference

* clamp: active shunt clamp on the store
* Level reference: the monitor's VREF against T4, 4/13 of the store. One amplifier, the level
* pair, drives the shunt's gate G with picoamp outputs and sets the DC knee: 0.3 uA of shunt
* current at 1.320 V (tt) and 1.368 V (ff_hot), 1 mA at 1.39 V and 1.46 V (signoff sim
* clamp_loop, schematic); at ss_cold the bench finds no single operating point (design notes).
* The bias-free fast path is the 20 fF from the store to G. A slope pair, whose tail is the
* store's rise current, adds the speed that a 0 dBm start needs; a dead zone keeps it out of the
* DC balance. There is no internal latch, but nothing discharges G fast: after a fast rise the
* store sits up to 0.2 V under the knee for microseconds, and from a store held over the knee it
* fell to 0.67 V at tt with 0 dBm arriving (design notes, shunt clamp).
.subckt clamp VSTORE VREF VSS

* divider, 13 lv PMOS diodes in their own wells, taps T4 = 4/13 and T8 = 8/13
* Every diode carries the same current at the same bias, so the taps divide the store while that
* current stands above the leakage onto the taps (femtoamps at ss_cold: see design notes).
* 2/0.5 um: 30 pA (tt) to 4 nA (ff_hot) at 1.2 V, well above the leakage onto the taps
XD1 VSS VSS T1 T1 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD2 T1 T1 T2 T2 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD3 T2 T2 T3 T3 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD4 T3 T3 T4 T4 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD5 T4 T4 T5 T5 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD6 T5 T5 T6 T6 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD7 T6 T6 T7 T7 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD8 T7 T7 T8 T8 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD9 T8 T8 T9 T9 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD10 T9 T9 T10 T10 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD11 T10 T10 T11 T11 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD12 T11 T11 T12 T12 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD13 T12 T12 VSTORE VSTORE sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 120, 150 and 150 fF in the string's ratio, so the taps follow fast edges
XCT1 VSTORE T8 cap_cmim w=8.94u l=8.94u
XCT2 T8 T4 cap_cmim w=10u l=10u
XCT3 T4 VSS cap_cmim w=10u l=10u

* bias: thick-oxide beta multiplier, I = n*VT*ln(4)/RB
* 2.2 nA at tt, 1.4 nA at ss_cold, 3.8 nA at ff_hot; thin-oxide devices here leaked more than
* this at ff_hot
XMP1 VN VP VSTORE VSTORE sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 VP VP VSTORE VSTORE sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 VN VN VSS VSS sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMN2 VP VN NS VSS sg13_hv_nmos w=32u l=1u as=10.9p ad=10.9p ps=64.7u pd=64.7u
XRB NS VSS VSS rhigh w=0.5u l=5000u b=0
* start-up: X follows the store and XMS1 pulls VP down until VN turns XMS2 on
* 0.3/10 um keeps the start-up kick under 0.1 uA on a 0.3 V/us store ramp
XMS1 VP X VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS2 X VN VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* thin-oxide PMOS at V/13 of gate drive (T12), so X has a defined level in DC; XMS2 overrides it
* by far once VN is up. At ss_cold its current is so small that the DC solver also finds the
* multiplier nearly off (design notes).
XMS3 X T12 VSTORE VSTORE sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* level pair: T4 against VREF
* tail 1/8 of the multiplier, outputs 1/8 of the pair: about 30 pA on G, so the loop's gain at
* the knee stays low enough for phase margin at 0.3 uA of shunt current
XTS CSS VN VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAS DAS T4 CSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBS DBS VREF CSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPAS DAS DAS VSTORE VSTORE sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XSRS G DAS VSTORE VSTORE sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPBS DBS DBS VSTORE VSTORE sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XPCS NBS DBS VSTORE VSTORE sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XNBS NBS NBS VSS VSS sg13_hv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XSKS G NBS VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* slope bias TB: the rise current through the 80 fF MIM into a thick-oxide diode
XCS VSTORE TB cap_cmim w=7.3u l=7.3u
XTD TB TB VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bleed, 1/8 of the multiplier: empties TB within tens of microseconds once the store stops
XTBL TB VN VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* standing half of the multiplier's current into TB, so the slope pair wakes within about 0.1 V
* of store rise from a settled store
XTPB TB VP VSTORE VSTORE sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* slope pair: thick-oxide NMOS on T8 against thin-oxide NMOS on T4, tail 4x the slope current
* The threshold difference puts its knee near the level pair's without a settled VREF, which lags
* the store on a cold start; the dead zone below keeps it out of the DC balance whatever the order.
* XAB 12/1 um lowers the pair's knee: at 6/1 um a 0 dBm cold start peaked at 1.549 V at ff_hot
* (hand-run ngspice, design notes, shunt clamp).
XTB CSB TB VSS VSS sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XAB DAB T8 CSB VSS sg13_hv_nmos w=12u l=1u as=4.08p ad=4.08p ps=24.7u pd=24.7u
XBB DBB T4 CSB VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dead zone: each side's current source, 3x the multiplier, covers the standing tail (2x), so only
* a rising store reaches G and the pair adds nothing to the loop at rest
XZA DAB VP VSTORE VSTORE sg13_hv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XZB DBB VP VSTORE VSTORE sg13_hv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* outputs 8x the excess: A pulls G up above the knee, B holds G down under it
XPAB DAB DAB VSTORE VSTORE sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSRB G DAB VSTORE VSTORE sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XPBB DBB DBB VSTORE VSTORE sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPCB NBB DBB VSTORE VSTORE sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBB NBB NBB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSKB G NBB VSS VSS sg13_hv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* fast path, 20 fF: couples the store's rise onto G and gives the loop its zero
XCC VSTORE G cap_cmim w=3.65u l=3.65u
* shunt, thick oxide: it cannot conduct while the store is below its threshold, whatever G does,
* and leaks picoamps; 14/0.45 um sinks 0.7 mA at 1.4 V on the gate (ss_cold)
XSH VSTORE G VSS VSS sg13_hv_nmos w=14u l=0.45u as=4.76p ad=4.76p ps=28.7u pd=28.7u
.ends clamp

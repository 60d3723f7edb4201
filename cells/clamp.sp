* clamp: active shunt clamp on the store
* The level amplifier compares T4, 4/13 of the store, with the monitor's VREF and sets the DC knee:
* 0.3 uA of shunt current at 1.280 V at tt and 1.332 V at ff_hot, 1 mA at 1.358 and 1.397 V
* (signoff sim clamp_loop, schematic), 1.20 V at ss_cold (DC sweep). Rate-driven paths add the
* speed that its sub-nanoamp outputs lack, each idle at rest, so that the loop's phase margin is
* the level amplifier's: a rise amplifier on the same comparison, enabled by PG, pushes G up over
* the knee and holds it down under it while the store rises; a threshold-difference slope pair
* catches a 0 dBm start before VREF and PG are valid; a rise sink and a ramp sink hold G down while
* the store rises from 0 V; a fall sink takes G down with the store and refills the rise
* amplifier's tail bias, which the fall pulls under ground. A release on PG's falling
* edge empties G once the store has dropped under power-good's threshold.
.subckt clamp VSTORE VREF PG VSS

* divider, 13 lv PMOS diodes in their own wells, taps T4 = 4/13, T8 = 8/13, T10 = 10/13
* 2/0.5 um: 5 pA (ss_cold) to 3 nA (ff_hot) at 1.2 V. At ss_cold that is close to ngspice's default
* gmin of 1 pS a node, so operating-point benches set gmin=1e-15.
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
* caps in the string's ratio with the taps' gate loads counted, so ramps divide within 1 %
XCT1 VSTORE T8 cap_cmim w=9.7u l=9.7u
XCT2 T8 T4 cap_cmim w=10u l=10u
XCT3 T4 VSS cap_cmim w=9.86u l=9.86u

* bias: thick-oxide beta multiplier, I = n*VT*ln(4)/RB
* 2.2 nA at tt, 1.4 nA at ss_cold, 3.8 nA at ff_hot; it runs down to a 0.7 V store at ss_cold
XMP1 VN VP VSTORE VSTORE sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 VP VP VSTORE VSTORE sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 VN VN VSS VSS sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN2 VP VN NS VSS sg13_hv_nmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XRB NS VSS VSS rhigh w=0.5u l=5000u b=0
* start-up: X is high while VN is low and drives charge into VN through the follower XMS1, which
* turns itself off once VN passes X less a threshold. The follower limits the kick through RB;
* pulling VP down instead flooded every VP mirror and blinded the slope pair on a 0 dBm start.
XMS1 VSTORE X VN VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 16/0.5 um holds X low at ff_hot up to a 1.5 V store against XMS3
XMS2 X VN VSS VSS sg13_hv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* pull-up on T10 for slow ramps, kick through 20 fF for fast ones
XMS3 X T10 VSTORE VSTORE sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCK VSTORE X cap_cmim w=3.65u l=3.65u

* level amplifier: T4 against VREF, PMOS input for headroom at a low store
* tail 1/8 of the multiplier and 1:1 outputs, so the loop's zero from the 60 fF fast path stays
* under its crossing at 0.3 uA of shunt current
XTS CSS VP VSTORE VSTORE sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAS DAS T4 CSS CSS sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBS DBS VREF CSS CSS sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* store under the knee: the T4 side sinks G through one mirror
XNAS DAS DAS VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSKS G DAS VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* store over the knee: the VREF side sources into G
XNBS DBS DBS VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNCS PCS DBS VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPCS PCS PCS VSTORE VSTORE sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSRS G PCS VSTORE VSTORE sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* rise amplifier: the same comparison, with a tail of 4x the rise current through 240 fF less 1.5x
* the multiplier, so it is off at rest and on from about 6 mV/us of rise
* a standing quarter of the multiplier keeps TR awake
XCR VSTORE TR cap_cmim w=12.65u l=12.65u
XRD TR TR VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRPB TR VP VSTORE VSTORE sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRT CTR TR VSS VSS sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRZ CTR VP VSTORE VSTORE sg13_hv_pmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* PG gates the tail: VREF lags the store on a fast cold start, and PG stays low until it settles
XREN CSR PG CTR VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1/1 um thin oxide: a low threshold for a tail at VREF less one gate voltage, and little load on VREF
XAR DAR T4 CSR VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBR DBR VREF CSR VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* outputs 16x: over the knee G rises about five times faster than the store, under it G is held
XPAR DAR DAR VSTORE VSTORE sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSRR G DAR VSTORE VSTORE sg13_hv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XPBR DBR DBR VSTORE VSTORE sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPCR NBR DBR VSTORE VSTORE sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBR NBR NBR VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSKR G NBR VSS VSS sg13_hv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* slope bias TB: the rise current through 80 fF into a thick-oxide diode
XCS VSTORE TB cap_cmim w=7.30u l=7.30u
XTD TB TB VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bleed, 1/8 of the multiplier: empties TB within tens of microseconds once the store stops
XTBL TB VN VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* standing half of the multiplier's current into TB, so the pair wakes within about 0.1 V of rise
XTPB TB VP VSTORE VSTORE sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* slope pair: thick-oxide NMOS on T8 against thin-oxide NMOS on T4, tail 4x the slope current
* The threshold difference puts its knee at 1.1 to 1.2 V without VREF; the dead zone keeps it off
* below about 12 mV/us, so it acts on 0 dBm starts and not on weak RF or the burst.
XTB CSB TB VSS VSS sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XAB DAB T8 CSB VSS sg13_hv_nmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XBB DBB T4 CSB VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dead zone: each side's current source, 3x the multiplier, covers the standing tail (1.5x)
XZA DAB VP VSTORE VSTORE sg13_hv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XZB DBB VP VSTORE VSTORE sg13_hv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* outputs 8x the excess: A pulls G up above the knee, B holds G down under it
XPAB DAB DAB VSTORE VSTORE sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSRB G DAB VSTORE VSTORE sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPBB DBB DBB VSTORE VSTORE sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPCB NBB DBB VSTORE VSTORE sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBB NBB NBB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSKB G NBB VSS VSS sg13_hv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* rise sink: 4x the current of FD's capacitance to ground less 1.5x the multiplier, 4x onto G.
* FD follows the store through XFD and XCF, so this path acts while the store rises, not falls.
XCF VSTORE FD cap_cmim w=8.16u l=8.16u
XFD FD FD VSTORE VSTORE sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XFS FD VN VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XFM FN FD VSTORE VSTORE sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XFZ FN VN VSS VSS sg13_hv_nmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XFND FN FN VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFK G FN VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* fall sink: a falling store pulls FS down through 120 fF and the common-gate XFC, biased at a
* quarter of the multiplier, carries that fall current; 2x of it, less a dead zone of four times
* the multiplier, goes 4x onto G. A rise turns XFC off and goes into XFR. 120 fF, not more: a rise
* at 0.3 V/us draws 36 nA from the store.
XCFS VSTORE FS cap_cmim w=8.94u l=8.94u
* rise clamp, thin oxide for a low clamp level
XFR FS FS VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 2/1 um against the multiplier's 8/1 um: a quarter
XFSK FS VN VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 8/1 um at a quarter of the multiplier: FS rests tens of mV above ground
XFC FP VN FS VSS sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* mirror 1:2
XFP FP FP VSTORE VSTORE sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFM2 FO FP VSTORE VSTORE sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dead zone: 32/1 um, four times the multiplier, eight times the 2x standing current
XFZ2 FO VN VSS VSS sg13_hv_nmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u
* mirror 1:4 onto G; 0.75 and 3 um, so that with the tail refill's 1 um input FO carries about
* the gate area that 1 and 4 um gave alone
XFOD FO FO VSS VSS sg13_hv_nmos w=0.75u l=1u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XFK2 G FO VSS VSS sg13_hv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* tail refill: a fast fall pulls TR under ground through XCR, and the rise amplifier then waits
* until the store has climbed back about 0.4 V before its tail conducts. The fall sink's output,
* less a dead zone of the multiplier, goes 4x into TR and lifts it instead, so the amplifier is
* awake when the store comes back through the knee. FO rests at ground and the dead zone holds TQ
* at the store, so the refill is off at rest and while the store rises.
* 1/1 um, 4/3 of XFOD. A 1 um gate added to FO alone made the dip after clamp_m18's strong feed
* 8 mV deeper at ff_hot; XFOD and XFK2 were narrowed for it.
XTQN TQ FO VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1/1 um diode; XTQT is 3x of it
XTQP TQ TQ VSTORE VSTORE sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dead zone, 1/2 um as XMP2: without it TQ's subthreshold tail kept TR lifted for microseconds
XTQZ TQ VP VSTORE VSTORE sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 3 um: 4x XFOD's current. From a 1.4 V start at ff_hot 1x peaked at 1.512 V and 8x rang;
* 0.3 and 0.5 um inputs left TQ too slow (hand runs of the clamp_charged deck)
XTQT TR TQ VSTORE VSTORE sg13_hv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ramp sink: a rising store holds G down through 75 fF before any bias runs, where the PMOS
* outputs' wells couple G to the store
XCQ VSTORE RQ cap_cmim w=7.07u l=7.07u
XQD RQ RQ VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQK G RQ VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* release: PG falls only once the store is under power-good's threshold, after a first start, and
* there the shunt must let go whatever the bias does; under 0.7 V the multiplier and the hv mirrors
* have no headroom left. PG's falling edge pulls KB under the store through 40 fF, XKP lifts K, and
* XRL1 with XRL2 empty G while PG is low. PG does not fall on a first start, so K stays low there.
* 40 fF against KB's few fF, so KB follows most of PG's swing
XCKP PG KB cap_cmim w=5.16u l=5.16u
* KB held at the store. Thin oxide, as a thick-oxide pull-up left KB low under 0.6 V on a ramp
* from 0 V, where XKP then held K at the store and K drew 0.13 uA through XKR2; 0.15/2 um, as
* 0.15/6 um still let KB lag on the 0.3 V/us ramp at ss_cold. Small gate area against tunnelling.
XKBU KB VSS VSTORE VSTORE sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* minimum size: K carries only XRL1's gate
XKP K KB VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* K cleared while PG is high
XKR1 K PG VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* K's decay; thick oxide, as a thin-oxide gate at the store leaked 13 nA at ff_hot
XKR2 K VSTORE VSS VSS sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* minimum inverter for XRL2
XRIP PGN PG VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRIN PGN PG VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* thick oxide at the bottom: blocks the thin-oxide device's leakage from G while PG is high;
* 2/1 and 4/0.5 um empty G's roughly 0.15 pF within tens of ns (estimate)
XRL1 G K RL VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRL2 RL PGN VSS VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* fast path, 60 fF: the loop's zero
XCC VSTORE G cap_cmim w=6.32u l=6.32u
* shunt, thick oxide: it cannot conduct while the store is below its threshold and leaks picoamps;
* 14/0.45 um sinks 0.7 mA at 1.4 V on the gate (ss_cold)
XSH VSTORE G VSS VSS sg13_hv_nmos w=14u l=0.45u as=4.76p ad=4.76p ps=28.68u pd=28.68u
.ends clamp

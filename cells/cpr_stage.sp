* cpr_stage: one modified-gate cross-coupled charge-pump stage
* Node A follows RFP and node B follows RFN through the pump capacitors. The NMOS
* pair clamps the low swing to IN and the PMOS pair passes the high swing to OUT.
* Each PMOS gate is AC-coupled to the opposite node through Caux. A diode-connected
* auxiliary PMOS from the gate to the switch's own node pumps Caux on every cycle,
* so the gate sits lower than the plain cross-coupled level by up to the swing less
* a threshold. A leaker across Caux discharges it once RF stops and the gate falls
* back to the plain level, so the bias adds no RF-off leakage.
.subckt cpr_stage IN OUT RFP RFN VSS

* pump capacitors, bottom plate on the RF bus
* 12 x 12 um, 216 fF: test-mode charge per 10 MHz cycle, small ripple at 915 MHz
XCPA A RFP cap_cmim w=12u l=12u
XCPB B RFN cap_cmim w=12u l=12u

* NMOS clamp pair in the substrate
* 3/0.5 um: long enough for the low long-channel threshold, short enough for gate charge;
* 3 um because at ss_cold a 2 um pair conducts too little on the 0.3 V swing of each node
* Bulk on VSS, not in an isolbox on IN: the body effect costs about 11 % of the -18 dBm
* current but halves the RF-off leakage, and the isolbox's junction model stalled
* ngspice in the 10 MHz test drive.
XMNA A B IN VSS sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNB B A IN VSS sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* PMOS pass pair, n-well on OUT
* 3/0.5 um: the NMOS width; the pumped gate makes up for hole mobility. The PMOS sets
* the RF-off leakage, and 6 um raised the array's to 75 nA at ff_hot.
XMPA OUT GA A OUT sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPB OUT GB B OUT sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* gate coupling, Caux
* 8 x 8 um, 96 fF: about 0.9 of the opposite node's swing reaches the gate
XCXA GA B cap_cmim w=8u l=8u
XCXB GB A cap_cmim w=8u l=8u

* auxiliary diode-connected PMOS, gate level pumped by RF
* 0.5/0.5 um: it only charges Caux; off at RF off because A and B share a DC level
XMDA A A GA OUT sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDB B B GB OUT sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* leakers across Caux at zero Vgs
* 0.15/4 um: picoamps, far below the aux diode's pumping; empties Caux after RF stops
XMLA GA B B OUT sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMLB GB A A OUT sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends cpr_stage

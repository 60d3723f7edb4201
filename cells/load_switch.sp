* load_switch: lv PMOS from the store to the microcontroller supply, closed while PG is high
* The driver runs on VSTORE, so with PG low the switch gate sits at the store and
* its well, and the switch only leaks subthreshold current.
.subckt load_switch VSTORE VLOAD PG VSS

* gate driver, PG is a VSTORE-level logic signal
* 1/0.5 um: drives the 5 um gate in about a nanosecond, 2 fF on PG
XI1 GB PG VSTORE VSTORE sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2 GB PG VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch, bulk on the store side
* 5/0.13 um: about 520 ohm at a 1.0 V store (tt), 610 ohm at ss 0 C, under the
* 1 kohm limit; off leakage scales with width, about 10 nA at ff 70 C, 1.2 V
XSW VLOAD GB VSTORE VSTORE sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* wire load, estimated
XWGB GB VSS cparasitic c=2f
.ends load_switch

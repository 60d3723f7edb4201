* comparator: self-biased two-stage comparator, bias set by rhigh
.subckt comparator VDD INP INN OUT VSS

* bias, subthreshold beta multiplier
* I = n*VT*ln(8)/RB, about 6 nA at tt and 13 nA at ff_hot
XMP1 VN VP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 VP VP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 VN VN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 VP VN NS VSS sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRB NS VSS VSS rhigh w=0.5u l=5000u b=0

* bias start-up
* X follows the store up through CX and pulls VP down until VN rises; MS3 leaks enough to hold X
* up if the store sits still with the bias off. X high also holds the output low.
XMS1 VP X VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS2 X VN VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS3 X VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCX VDD X cap_cmim w=5u l=5u

* input stage
XMT S VN VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI1 D2 INP S VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2 D1 INN S VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML1 D1 D1 VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML2 D2 D1 VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second stage
XMCP O2 D2 VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN O2 VN VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH O2 X VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output
XMO1P OB O2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO1N OB O2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO2P OUT OB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMO2N OUT OB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends comparator

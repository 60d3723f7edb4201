* comparator: self-biased two-stage comparator, bias set by rhigh
.subckt comparator VDD INP INN OUT BP VSS

* bias, subthreshold beta multiplier
* I = n*VT*ln(2)/RB, about 8 nA at tt, 6.5 nA at ss_cold and 11 nA at ff_hot
* A ratio of 2 keeps RB a third of the length that a ratio of 8 needs. The loop cannot regulate until
* RB's own capacitance at NS has charged, and with the long resistor the loop overshot to 0.3 uA on a
* 0.3 V/us store ramp at ss_cold.
XMP1 VN VP VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 VP VP VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1 VN VN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ratio 2
XMN2 VP VN NS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRB NS VSS VSS rhigh w=0.5u l=1667u b=0

* bias start-up
* CVN feeds VN with its share of the store slope (2 nA at 0.3 V/us), so the loop starts at the lowest
* store that can run it and needs no kick. MS1 is only a weak back-up for a store that stops rising
* with the bias off: a strong kick pulled VP to ground and the bias overshot to 0.2 to 0.45 uA.
XCVN VDD VN cap_cmim w=2u l=2u
XMS1 VP X VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* X follows the store through CX and holds the output low until the bias runs.
* MS2 at twice the bias discharges X against CX on a 0.3 V/us ramp.
XMS2 X VN VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 X VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCX VDD X cap_cmim w=3u l=3u

* PMOS bias for the current limits in the monitor, one bias current
XMQN BP VN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQP BP BP VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input stage
* tail at twice the bias
XMT S VN VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1 D2 INP S VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2 D1 INN S VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML1 D1 D1 VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML2 D2 D1 VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second stage
* While VREF still lags on a fast ramp at ss_cold, INP is far above INN below 0.9 V, D2 falls to the
* tail and O2 and OUT switch. The thick-oxide limits hold each of those edges under 0.12 uA at 0.9 V
* and still give edges of tens of ns at the threshold.
XMCS CS VSS VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCP O2 D2 CS VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* half the bias
XMCN O2 VN VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMH O2 X VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output
* O2 crosses OB's trip slowly; the thick-oxide pull-down bounds the through-current
XMO1P OB O2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO1N OB O2 VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO2S OUTS VSS VDD VDD sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO2P OUT OB OUTS VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMO2N OUT OB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends comparator

* test_switch: test drive onto the RF pins, open and non-conducting without VDDT
* In test mode (VDDT up) NEG is tied to VSS and POS to VDDT, and the switch is a
* pair of plain transmission gates. In the field VDDT is 0 V and the RF pins swing
* below VSS and above VDDT, so no fixed level keeps a gate off. NEG (the p-well of
* every NMOS on an RF pin) and POS (the n-well of every PMOS) then float and are
* pumped by the cross-coupled detectors to the lowest and highest RF levels, and the
* gates are held at NEG and POS by drivers that need no VDDT (K and KN).
.subckt test_switch TDRV RFP RFN EN VDDT VSS

* enable buffer on VDDT; ENB and ENI sit at 0 V whenever VDDT is 0, whatever EN does
XI1P ENB EN VDDT VDDT sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI1N ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2P ENI ENB VDDT VDDT sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2N ENI ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* VDDT detect: K = 0 and KN = VDDT in test mode, K = POS and KN = NEG in the field
XKP K VDDT POS POS sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKP2 K KN POS POS sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKN K VDDT VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLP KN VSS VDDT VDDT sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLN KN K NEG NEG sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NMOS gate driver, GN = EN in test mode, NEG in the field
* GN's off level must not rely on ENB: with NEG near 0 V that device has no gate drive,
* and a common-mode step on the pins couples GN up. MGN2 holds GN with POS - NEG.
XMGP GN ENB VDDT VDDT sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGN GN ENB NEG NEG sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGN2 GN K NEG NEG sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PMOS gate driver, GP = not EN in test mode, POS in the field
XMHP GP ENI POS POS sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHP2 GP KN POS POS sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHN GP ENI VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* well ties, on while VDDT is present
* 1/0.5 um PMOS: long to keep its field leakage from POS into VDDT near 1 nA
XMTN VSS KN NEG NEG sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTP POS K VDDT POS sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* peak detectors, cross-coupled on the RF pins
* 0.15/0.13 um: the smallest lv device. They conduct briefly at every zero crossing,
* which is most of the off loss; hv devices lose less at ff_hot but leave the wells
* unbiased at ss_cold, -18 dBm (Vt 0.68 V above the 0.55 V differential peak).
XMDN1 RFP RFN NEG NEG sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDN2 RFN RFP NEG NEG sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDP1 RFP RFN POS POS sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDP2 RFN RFP POS POS sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* RFN drive, TDRV inverted on VDDT
* 12/6 um: RFN edges within 4 ns into the rectifier at ss_cold, like RFP's
XMIP TB TDRV VDDT VDDT sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMIN TB TDRV VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* transmission gates
* 2/0.13 um NMOS, 4/0.13 um PMOS: shortest lv devices for the highest threshold;
* about 1 kohm, 93% swing into the rectifier at ss_cold, under 10 fF on each pin
XMN1 TDRV GN RFP NEG sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1 TDRV GP RFP POS sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 TB GN RFN NEG sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 TB GP RFN POS sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NEG p-well in a deep n-well on VDDT
* The deep n-well must not be POS: the large well-to-well capacitance dragged NEG up
* with POS and turned the NMOS gates on at ss_cold.
XISO NEG VDDT VSS isolbox w=10u l=6u
* POS n-well to substrate, as its junction capacitance (estimate for 10 x 6 um)
* signoff does not accept the kit's ddnwpsub diode, which would model it in full
XNWJ POS VSS cparasitic c=12f

* wires, estimated
XWRP RFP VSS cparasitic c=2f
XWRN RFN VSS cparasitic c=2f
XWTB TB VSS cparasitic c=3f
XWGN GN VSS cparasitic c=2f
XWGP GP VSS cparasitic c=2f
.ends test_switch

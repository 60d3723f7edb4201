* monitor: power-good monitor, reference, trimmed divider, comparator, start-up detector and PG driver
.subckt monitor VSTORE TRIM0 TRIM1 TRIM2 PG VREF VSS

XREF VSTORE VREF BP VSS reference
XDIV VSTORE TAP PG TRIM0 TRIM1 TRIM2 VSS divider
XCMP VSTORE TAP VREF COUT BP VSS comparator

* reference detector
* A replica of the reference at a much higher current density gives BD, about 5% under VREF at ss_cold
* and 9 to 10% under at tt and ff_hot. OK rises only once VREF has stayed above BD for a few
* microseconds, so PG cannot rise on a reference that is still charging.
* The detector runs on one bias current from the comparator (BP). A resistor from the store, switched
* on near 0.5 V, charged its own capacitance at once and drew 0.3 to 0.74 uA on fast ramps.
* It runs whatever PG does (16 nA at tt). Switched off while PG was high, it disturbed VREF by 7 to
* 13 mV at ss_cold through MD1 each time PG fell and it came back on, while the divider's hysteresis
* was still settling, and PG rose again for 0.1 us.
XMDM AD BP VSTORE VSTORE sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDA AD AD VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDF VSTORE AD BD VSS sg13_lv_nmos w=3.5u l=0.5u as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMDB BD AD VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail at half the bias
XMDT DS AD VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD1 DX VREF DS VSS sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD2 DY BD DS VSS sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMDL1 DY DY VSTORE VSTORE sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDL2 DX DY VSTORE VSTORE sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ready delay
* OKH charges onto COK through MDC while DX is low, and MDR clears it at once when DX rises. DX swings
* down only to DS, so MDR is a thick-oxide device that stays off there.
* The charge current is four times DY's, the BD side of the detector. An unbiased detector, whose DX
* can sit low below about 0.7 V at ss_cold, therefore cannot start the delay, and OKH rises in about
* 4 to 5 us at tt and ss_cold (1.6 us at ff_hot) on a few nA instead of in the 2.2 uA spike that a latch
* from the store gave.
XRCOK OKH OKC VSS rppd w=0.5u l=20u b=0
XCOK OKC VSS cap_cmim w=2u l=2u
XMOM DV DY VSTORE VSTORE sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDC OKH DX DV VSTORE sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* latch, through the same limit
XMOKF OKH OKN DV VSTORE sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDR OKH DX VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* OKH crosses slowly; the thick-oxide pull-down bounds the through-current
XMDOP OKN OKH VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDON OKN OKH VSS VSS sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PG logic: PG = COUT and (OK or PG)
* OKN is low when the detector reports ready; OKP = not(OKN and PGB)
* OK stays set across the PG edges and clears only when the detector sees VREF under BD, so nothing
* races OKP there. OKP rises on one bias current when the detector reports ready, and MKP2 holds it
* strongly while PG is high.
XMGIP PGB PG VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGIN PGB PG VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKM OKS BP VSTORE VSTORE sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKP1 OKP OKN OKS VSTORE sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKP2 OKP PGB VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKN1 OKP OKN KM VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKN2 KM PGB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNP1 G1 COUT VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNP2 G1 OKP VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNN1 G1 COUT GM VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNN2 GM OKP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PG driver
XMPP PG G1 VSTORE VSTORE sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPN PG G1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPK1 PG PGB PK VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPK2 PK PGB VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wires
XWK OKH VSS cparasitic c=1f
XWG G1 VSS cparasitic c=1f
XWO OKP VSS cparasitic c=1f
XWR VREF VSS cparasitic c=5f
XWP PG VSS cparasitic c=10f
.ends monitor

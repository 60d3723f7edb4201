* monitor: power-good monitor, reference, trimmed divider, comparator, start-up detector and PG driver
.subckt monitor VSTORE TRIM0 TRIM1 TRIM2 PG VREF VSS

XREF VSTORE VREF VSS reference
XDIV VSTORE TAP PG TRIM0 TRIM1 TRIM2 VSS divider
XCMP VSTORE TAP VREF COUT VSS comparator

* reference detector, runs while PG is low
* A replica of the reference at a much higher current density gives BD, about 6% under VREF at ss_cold
* and further under at tt and ff_hot. OK rises only once VREF has stayed above BD for about 1 us, so PG
* cannot rise on a reference that is still charging. Below about 0.8 V at ss_cold the detector's own
* bias is too weak and DX can sit low (ready), so the reference's start-up window covers every ramp on
* which VREF would still lag there.
XMDS SD PG VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRD SD AD VSS rhigh w=0.5u l=6760u b=0
XMDA AD AD VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDK AD PG VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDF VSTORE AD BD VSS sg13_lv_nmos w=3.5u l=0.5u as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMDB BD AD VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDT DS AD VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD1 DX VREF DS VSS sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD2 DY BD DS VSS sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMDL1 DY DY VSTORE VSTORE sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDL2 DX DY VSTORE VSTORE sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* DX would float between the rails while the detector is off
XMDX DX PGB VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* OKH charges through ROK onto COK while DX stays low, so OK needs VREF above BD for about 1 us, and
* MDR clears it at once when DX rises. DX swings down only to DS, so MDR is a thick-oxide device that stays off there.
XRCOK OKH OKC VSS rppd w=0.5u l=20u b=0
XCOK OKC VSS cap_cmim w=8u l=8u
XMDC DV DX VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XROK DV OKH VSS rhigh w=0.5u l=3400u b=0
XMDR OKH DX VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDCK OKH PG VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDOP OKN OKH VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDON OKN OKH VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* OKH used to creep through the OKN trip point; the crowbar current dipped the store, the detector
* glitched, MDR cleared OKH and it started again, so at ff_hot PG could miss a fast ramp. MOKF latches
* OK once OKN falls; MDR and MDCK still clear it.
XMOKF OKH OKN VSTORE VSTORE sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PG logic: PG = COUT and (OK or PG)
* OKN is low when the detector reports ready; OKP = not(OKN and PGB)
XMGIP PGB PG VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGIN PGB PG VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKP1 OKP OKN VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKP2 OKP PGB VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKN1 OKP OKN KM VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKN2 KM PGB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNP1 G1 COUT VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNP2 G1 OKP VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNN1 G1 COUT GM VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNN2 GM OKP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PG driver, about 10 ns into 0.3 pF
XMPP PG G1 VSTORE VSTORE sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPN PG G1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Below about 0.15 V the gates above are too weak to set G1, and PG would sit near half the store.
* PGB follows the store there, so this low-threshold keeper holds PG down; it is off while PG is high,
* and stacked to halve its leakage.
XMPK1 PG PGB PK VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPK2 PK PGB VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wires
XWK OKH VSS cparasitic c=1f
XWG G1 VSS cparasitic c=1f
XWO OKP VSS cparasitic c=1f
XWR VREF VSS cparasitic c=5f
XWP PG VSS cparasitic c=10f
.ends monitor

* clamp: active shunt clamp on the store (first cut)
.subckt clamp VSTORE VSS
XR1 VSTORE VR VR VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR2 VR VR RM VSS sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XR3 RM RM VSS VSS sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XD1 VSS VSS T1 T1 sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD2 T1 T1 T2 T2 sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD3 T2 T2 T3 T3 sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD4 T3 T3 n4 n4 sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD5 n4 n4 n5 n5 sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD6 n5 n5 n6 n6 sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD7 n6 n6 VSTORE VSTORE sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCD1 VSTORE T3 cap_cmim w=8.16u l=8.16u
XCD2 T3 T2 cap_cmim w=16.3u l=16.3u
XCD3 T2 T1 cap_cmim w=16.3u l=16.3u
XCD4 T1 VSS cap_cmim w=16.3u l=16.3u
XA1 AT VSS VSS VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XA2 AB T3 AT VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA3 AA VR AT VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA4 AB AB VSTORE VSTORE sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA5 G AB VSTORE VSTORE sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA6 AA AA VSTORE VSTORE sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA7 AN AA VSTORE VSTORE sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XA8 AN AN VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XA9 G AN VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE1 ET VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XE2 EO T3 ET VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XE3 EA VR ET VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE4 EA EA VSTORE VSTORE sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE5 EO EA VSTORE VSTORE sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XF1 FT VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF2 FO VR FT VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XF3 FA T2 FT VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XF4 FA FA VSTORE VSTORE sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XF5 FO FA VSTORE VSTORE sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCEO VSTORE EO cap_cmim w=2.58u l=2.58u
XCFO VSTORE FO cap_cmim w=2.58u l=2.58u
XM1 MA EO VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 MB FO MA MA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3 NE VSS MB MB sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM4 NE NE VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5 PE NE VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 PE PE VSTORE VSTORE sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7 TD PE VSTORE VSTORE sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 PU PE VSTORE VSTORE sg13_lv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM9 PD PE VSTORE VSTORE sg13_lv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP1 TD VSTORE VSTORE VSTORE sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2 PU VSTORE VSTORE VSTORE sg13_lv_pmos w=64u l=0.13u as=21.76p ad=21.76p ps=128.7u pd=128.7u
XP3 PD VSTORE VSTORE VSTORE sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XCT VSTORE TD cap_cmim w=25.8u l=25.8u
XT1 TD TD VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT2 TP TD VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT3 TP TP VSTORE VSTORE sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XT4 CS TP VSTORE VSTORE sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC1 DA T1 CS CS sg13_hv_pmos w=16u l=0.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XC2 DB T2 CS CS sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC3 DB DB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC4 DA DA VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC5 DB DA VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC6 DA DB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XO1 PU DA VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XO3 PU PU VSTORE VSTORE sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XO4 G PU VSTORE VSTORE sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XO5 PD DB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XO6 PD PD VSTORE VSTORE sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XO7 ND PD VSTORE VSTORE sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XO8 ND ND VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XO9 G ND VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCK VSTORE K cap_cmim w=5.77u l=5.77u
XK1 K T2 VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XK2 G K VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCRL VSTORE FR cap_cmim w=31.6u l=31.6u
XRL1 FR FR VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRL2 G VSS FR VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSH VSTORE G VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCC VSTORE G cap_cmim w=14.1u l=14.1u
.ends clamp

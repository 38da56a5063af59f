.subckt sample_hold AVDD AVSS VIN TRK VH PD

* track enable, low in power-down
* logic pmos at l=0.3u: minimum length leaks 2.5 nA/um at fast, 70 C
XM1 trk_b TRK AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2 trk_b TRK AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3 en trk_b AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM4 en PD AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM5 nor_mid PD AVDD AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 en trk_b nor_mid AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7 en_b en AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the gate discharge
XM8 en_b en AVDD AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* late hold edge for the dummy and the bottom plate
* both act two gates after the switch gate has fallen: the dummy then takes its charge from
* the held node alone, and the bottom plate is grounded only once it is cut from VIN
XM9 late_b en_b AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM10 late_b en_b AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM11 late late_b AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM12 late late_b AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bootstrap
* ct rises to VIN + AVDD while tracking, so the pmos wells sit on ct
XCB ct cb cap_cmim w=10u l=10u $ 160 fF: about 15 times the gate net, 94% of AVDD on the gate
XM13 AVDD gate ct ct sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ recharge in hold; off while the gate is boosted
XM14 gate pass_g ct ct sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ l=0.3u: holds off AVDD in power-down
XM15 pass_g en AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM16 pass_g en cb AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ starts the turn-on from the grounded plate
XM17 pass_g gate cb AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeps vgs of the pass device at AVDD
XM18 cb gate VIN AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM19 cb late AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM20 gate AVDD gate_off AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ cascode: keeps vds under AVDD while boosted
XM21 gate_off en_b AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_ct ct AVSS 2f $ wire estimate
cw_cb cb AVSS 2f $ wire estimate
cw_gate gate AVSS 2f $ wire estimate

* switch, dummy and hold capacitor
XMS VIN gate VH AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow for a small pedestal; its ron is small beside the 10 kohm source
XMD VH late VH AVSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ half size, takes back the channel charge
XCH VH AVSS cap_cmim w=18u l=18u $ 0.5 pF: kT/C 91 uV
cw_vh_int VH AVSS 2f $ wire estimate

.ends sample_hold

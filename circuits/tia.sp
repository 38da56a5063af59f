.subckt tia_amp AVDD AVSS INM INP OUT IBIAS PD

* power-down
XMPI PDB PD AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPPI PDB PD AVDD AVDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPB IBIAS PD AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPPL ML PDB AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPPO O1 PDB AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias diode, 2.5 uA
XMB IBIAS IBIAS AVSS AVSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, weak inversion so the 0.6 V common mode leaves the tail 0.2 V at ss;
* nmos current sources at l=4u, since short nmos here have an early voltage under 1 V
XMT TAIL IBIAS AVSS AVSS sg13_lv_nmos w=4u l=4u ng=4 as=0.85p ad=0.85p ps=7.4u pd=7.4u $ four times the diode: 10 uA, 2.5 uA/um, gm/gds 49 (table, l=4u)
XM1 ML INM TAIL AVSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u $ 5 uA, 0.5 uA/um: gm/id about 18, vgs 0.28 V (table, l=2u)
XM2 O1 INP TAIL AVSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XM3 ML ML AVDD AVDD sg13_lv_pmos w=4u l=1u ng=2 as=0.85p ad=0.85p ps=7.4u pd=7.4u $ 1.25 uA/um: vsg 0.5 V, so O1 sits where m5 carries its 40 uA
XM4 O1 ML AVDD AVDD sg13_lv_pmos w=4u l=1u ng=2 as=0.85p ad=0.85p ps=7.4u pd=7.4u

* class-a output, 40 uA: sinks the full 31.5 uA of the source array through the feedback
* resistor with margin; m5 wide enough to source 72 uA at 0.18 V across it (0.9 V out at 1.08 V)
XM5 OUT O1 AVDD AVDD sg13_lv_pmos w=32u l=1u ng=16 as=5.8p ad=5.8p ps=44u pd=44u $ 1.25 uA/um at rest: gm/id 11, gm 0.44 mS (table, l=1u)
XM6 OUT IBIAS AVSS AVSS sg13_lv_nmos w=16u l=4u ng=16 as=2.9p ad=2.9p ps=24u pd=24u $ sixteen diodes: 40 uA

* miller compensation with nulling resistor
XRZ O1 CZ AVSS rppd w=1u l=50u b=0 $ about 13 kohm: the zero lands in the left half-plane below the output pole, which falls when the source array leaves m5 a fifth of its current; 8 kohm gave 57 degrees at fast
XCC CZ OUT cap_cmim w=30u l=30u $ about 1.35 pF: crossover 3.9 to 17 MHz, worst 66.9 to 71.4 degrees over IREF 4.5 to 11.2 uA (tia_loop, clean-clone CI of 6d9c292, DAC core, TIA and bias extracted)
.ends tia_amp

.subckt tia_feedback SUM VDAC AVSS
* transimpedance = lsb / (2 sub-units), 9.375 kohm nominal
XRF VDAC SUM AVSS rppd w=1u l=36.6u b=0 $ 9.47 kohm at tt, so that with the loop's 1% loss the transimpedance is 9.375 kohm; 35u gave 9.06 kohm
XCF VDAC SUM cap_cmim w=12u l=12u $ about 0.2 pF: lead against the capacitance on SUM
.ends tia_feedback

.subckt hold_buffer_amp AVDD AVSS IN FB OUT IBIAS PD

* power-down
* the core hangs from one header, because the long nmos mirrors leak when hot; its nodes then float,
* which is why the whole-channel decks give every node 1 Tohm for their power-down operating point
XMH switched PD AVDD AVDD sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 10 mV drop at 5 uA, slow
XMP0 IBIAS PD AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum switch: holds the pin, and so every nmos mirror, off

* bias
* the pin's diode stands on the mirror diode, so the pin is also the nmos cascode gate
XMB0 IBIAS IBIAS mirror AVSS sg13_lv_nmos w=5u l=1u ng=5 as=0.95p ad=0.95p ps=7.9u pd=7.9u $ 0.5 uA/um like the class-ab nmos: the pin sits at two vgs, the class-ab nmos gate
XMB1 mirror mirror AVSS AVSS sg13_lv_nmos w=5u l=4u ng=5 as=0.95p ad=0.95p ps=7.9u pd=7.9u $ 2.5 uA in five 1 um fingers, 0.5 uA each
XMB2 bias_p mirror AVSS AVSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.25 uA
XMB3 bias_p bias_p switched AVDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pmos reference, 0.25 uA/um
XMB4 bias_c mirror AVSS AVSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.25 uA
XMB5 bias_c bias_c switched AVDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow: one saturation voltage more vsg than the cascodes
XMB6 bias_ab mirror AVSS AVSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.25 uA
XMB7 replica_p replica_p switched AVDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ replica of the output pmos at a quarter of its width
XMB8 bias_ab bias_ab replica_p replica_p sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ replica of the class-ab pmos

* input pairs; the feedback input FB goes to the diode side
XMTN tail_n mirror AVSS AVSS sg13_lv_nmos w=2u l=4u ng=2 as=0.38p ad=0.38p ps=3.9u pd=3.9u $ 1 uA
XM1 fold_1 FB tail_n AVSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.25 uA/um: weak inversion
XM2 fold_2 IN tail_n AVSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP tail_p bias_p switched AVDD sg13_lv_pmos w=4u l=2u ng=4 as=0.76p ad=0.76p ps=5.9u pd=5.9u $ 1 uA
XM3 sink_1 FB tail_p tail_p sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ body on source keeps vsg low at the top of the range
XM4 sink_2 IN tail_p tail_p sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* folded cascode: low-voltage cascode mirror on top, cascoded sinks below
XMP1 fold_1 mirror_p switched AVDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA at rest
XMP2 fold_2 mirror_p switched AVDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPC1 mirror_p bias_c fold_1 AVDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the size of the sources below, so bias_c sets their vds at one saturation voltage
XMPC2 gate_p bias_c fold_2 AVDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNC1 mirror_n IBIAS sink_1 AVSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow: its vgs exceeds the pin diode's, so the sinks keep 0.2 to 0.28 V
XMNC2 gate_n IBIAS sink_2 AVSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* class-ab control between the output gates, repeated in the mirror's branch so both branches match
XMAP1 mirror_p bias_ab mirror_n mirror_p sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the size of the replica XMB8, so the loop of vsg above sets the output's rest current
XMAN1 mirror_p IBIAS mirror_n AVSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ a quarter of the cascode current each
XMAP gate_p bias_ab gate_n gate_p sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAN gate_p IBIAS gate_n AVSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1 sink_1 mirror AVSS AVSS sg13_lv_nmos w=2u l=4u ng=2 as=0.38p ad=0.38p ps=3.9u pd=3.9u $ 1 uA, at least the pmos pair's whole tail
XMN2 sink_2 mirror AVSS AVSS sg13_lv_nmos w=2u l=4u ng=2 as=0.38p ad=0.38p ps=3.9u pd=3.9u

* output stage
* 1 uA at rest, set by the replicas: vsg(XMO) + vsg(XMAP) = vsg(XMB7) + vsg(XMB8), and the same for the nmos
XMO OUT gate_p switched AVDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.25 uA/um: 0.17 V across it at 0.9 V out, slow
XMOL OUT gate_n AVSS AVSS sg13_lv_nmos w=2u l=4u ng=2 as=0.38p ad=0.38p ps=3.9u pd=3.9u $ fingers of the mirror diode XMB1

* miller compensation with nulling resistor
XRP gate_p comp_p AVSS rppd w=0.5u l=160u b=0 $ about 85 kohm: 100u gave 39 to 43 degrees, 175u flattened the loop gain near 0 dB at ff with wcs resistors and 11.2 uA IREF
XCP comp_p OUT cap_cmim w=11.5u l=11.5u $ about 200 fF each: the drawn pair's inner wiring (5 to 13 fF a node) left 59.2 deg at fast with 150 fF; 200 fF gives crossover 1.5 to 14.6 MHz and 67.4 to 73.3 deg (buffer_loop, extracted pair, fast, slow, tt); 75 fF gave 39 to 43 degrees on the schematic
XRN gate_n comp_n AVSS rppd w=0.5u l=160u b=0
XCN comp_n OUT cap_cmim w=11.5u l=11.5u

.ends hold_buffer_amp

* the two input buffers as one drawn cell (layout/hold_buffer.py), mirror images of each other so
* their offsets track: copy 1 buffers the held level, copy 2 the DAC level; each copy's feedback
* input is a port, joined to its output at the level above (unity gain) or opened by the loop bench
.subckt hold_buffer_pair AVDD AVSS IN1 FB1 OUT1 IBIAS1 IN2 FB2 OUT2 IBIAS2 PD
XA1 AVDD AVSS IN1 FB1 OUT1 IBIAS1 PD hold_buffer_amp
XA2 AVDD AVSS IN2 FB2 OUT2 IBIAS2 PD hold_buffer_amp
.ends hold_buffer_pair

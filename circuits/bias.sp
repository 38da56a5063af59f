.subckt bias AVDD AVSS IREF PD VBN VBP VCN VCP IBT IBC IBH IBD

* power-down
XMPI PDB PD AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPPI PDB PD AVDD AVDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* series switch opens the pin, so a reference left on draws nothing; l=0.3u for low leakage
XMS IREF PDB NR AVSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPR NR PD AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPPB BP PDB AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPC VCN PD AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPPC VCP PDB AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* every mirror is built of 2 um fingers, so ratios hold without width effects (a 2.5 um device
* carried 20% less current per um than a 10 um one); l=8u for output resistance where a ratio sets
* the dac: nmos at 1 uA/um gives gm/id 8.5 and gm/gds 62, pmos at 0.25 uA/um gm/id 9.0 and
* gm/gds 540 (gm/id tables, tt, |vds| 0.6 V)
* the gate line BP sets the wake-up: its diode charges it with 1 uA at 5 uA of IREF, so the
* outputs that need no exact ratio are short, and BP carries 250 um2 of gate instead of 580

* the nmos mirror is self-cascoded: each long finger stands under an 8/1 um finger on the same
* gate, so its drain sits 0.13 to 0.21 V up whether the output is at 0.35 or 0.8 V; plain long
* fingers carried up to 12% over their ratio at half IREF (weak inversion), since BP and VBP sit
* twice as high as the diode

* reference diode, 10 uA, five fingers
XMR NRX NR AVSS AVSS sg13_lv_nmos w=10u l=8u ng=5 as=1.9p ad=1.9p ps=14.4u pd=14.4u $ 1 uA/um: vgs 0.42 V, leaves the series switch its drop
XMRK NR NR NRX AVSS sg13_lv_nmos w=40u l=1u ng=5 as=13.6p ad=13.6p ps=83.4u pd=83.4u $ 32 times the long finger's w/l; a 4/0.5 um top of the same ratio left 5.7% (short-channel effects)

* turnaround to the pmos mirrors, 2 uA
XMT BPX NR AVSS AVSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTK BP NR BPX AVSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ the reference's 32:1 top, one finger over each long one
XPT BP BP AVDD AVDD sg13_lv_pmos w=8u l=8u ng=4 as=1.7p ad=1.7p ps=12.5u pd=12.5u $ 0.25 uA/um: vsg 0.54 V, headroom at 1.08 V

* dac references, 4 uA each (eight sub-units)
XPN VBN BP AVDD AVDD sg13_lv_pmos w=16u l=8u ng=8 as=3.1p ad=3.1p ps=22u pd=22u $ twice the turnaround: 4 uA
XMP VBPX NR AVSS AVSS sg13_lv_nmos w=4u l=8u ng=2 as=0.85p ad=0.85p ps=7.4u pd=7.4u $ two of the reference's ten fingers: 4 uA
XMPK VBP NR VBPX AVSS sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u $ the same 32:1 top: VBP within 0.4 to 2.0% of its ratio (bias_currents, extracted, 10 and 5 uA)

* tia and comparator, 2.5 uA each
XPBT IBT BP AVDD AVDD sg13_lv_pmos w=4u l=3.2u ng=2 as=0.85p ad=0.85p ps=7.4u pd=7.4u $ the squares of five long fingers in 13 um2 of gate, not 80: 2.5 uA, the four block biases within 2.2% of their ratio over corners at 10 and 5 uA (bias_currents, extracted)
XPBC IBC BP AVDD AVDD sg13_lv_pmos w=4u l=3.2u ng=2 as=0.85p ad=0.85p ps=7.4u pd=7.4u

* the comparator's two input buffers (on VH and on VDAC), 2.5 uA each, alike
XPBH IBH BP AVDD AVDD sg13_lv_pmos w=4u l=3.2u ng=2 as=0.85p ad=0.85p ps=7.4u pd=7.4u
XPBD IBD BP AVDD AVDD sg13_lv_pmos w=4u l=3.2u ng=2 as=0.85p ad=0.85p ps=7.4u pd=7.4u

* cascode gates: sub-unit-sized diodes at four times the sub-unit current sit about one
* saturation voltage plus a cascode vgs from their rail, and track the mirrors over corners;
* a b4 turn-on pulls VCN some 70 mV off its reservoir, which starves the sink references at slow
* until the diodes restore it, so the diodes run several in parallel for a lower impedance
XPCN VCN BP AVDD AVDD sg13_lv_pmos w=8u l=2u ng=4 as=1.7p ad=1.7p ps=12.5u pd=12.5u $ 8 uA; short, since only the diode's vgs needs it: 16 um2 on BP
XMCN VCN VCN AVSS AVSS sg13_lv_nmos w=2u l=8u ng=4 as=0.38p ad=0.38p ps=3.9u pd=3.9u $ four diodes: 0.14 LSB instead of 0.39 at 300 ns (slow, 4.5 uA, with the TIA of 13 kohm and 1.35 pF)
XMCP VCPX NR AVSS AVSS sg13_lv_nmos w=4u l=8u ng=2 as=0.85p ad=0.85p ps=7.4u pd=7.4u $ 4 uA: the reservoir settles in 2.2 us at 4.5 uA, slow, not 4.3
XMCK VCP NR VCPX AVSS sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u $ the same 32:1 top
XPCP VCP VCP AVDD AVDD sg13_lv_pmos w=4u l=8u ng=2 as=0.85p ad=0.85p ps=7.4u pd=7.4u $ two diodes

.ends bias

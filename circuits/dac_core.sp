.subckt dac_unit_n OUT G VB VS
* mirror at 0.5 uA, 1 uA/um at l=3u: gm/id 11.3 to 14.5 between the table's l=4u and l=2u;
* 1.5 um2 keeps sigma(i)/i near 4%,
* and no larger, because the gate charge it dumps on VBN at turn-on decays with area
XMM X VB VS VS sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* cascode and power gate, weak inversion so it needs under 0.1 V; small for a light gate line
XMC OUT G X VS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends dac_unit_n

.subckt dac_unit_p OUT G VB VS
* 0.5 uA, 0.5 uA/um at l=2u: gm/id 11.8 and gm/gds 270 (table); 2 um2 of gate
XMM X VB VS VS sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC OUT G X VS sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dac_unit_p

* cascode gate to VC when EN, else to AVSS
.subckt gate_switch_n EN VC G AVDD AVSS
XMI ENB EN AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI ENB EN AVDD AVDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMT G EN VC AVSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT G ENB VC AVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO G ENB AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends gate_switch_n

* cascode gate to VC when EN, else to AVDD
.subckt gate_switch_p EN VC G AVDD AVSS
XMI ENB EN AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI ENB EN AVDD AVDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMT G EN VC AVSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT G ENB VC AVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPO G EN AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends gate_switch_p

.subckt dac_core AVDD AVSS SUM PEN0 PEN1 PEN2 PEN3 PEN4 PEN5 NEN0 NEN1 NEN2 NEN3 NEN4 NEN5 VBN VBP VCN VCP PD

* power-down
XMPI PDB PD AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPPI PDB PD AVDD AVDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPD VBN PD AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPPD VBP PDB AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mirror references, eight sub-units each, fed 4 uA into VBN and out of VBP; eight so that
* VBN and VBP recover from the turn-on kick of b4 with a time constant near 40 ns
XMRN0 XRN0 VBN AVSS AVSS sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRN1 XRN1 VBN AVSS AVSS sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRN2 XRN2 VBN AVSS AVSS sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRN3 XRN3 VBN AVSS AVSS sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRN4 XRN4 VBN AVSS AVSS sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRN5 XRN5 VBN AVSS AVSS sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRN6 XRN6 VBN AVSS AVSS sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRN7 XRN7 VBN AVSS AVSS sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCRN0 VBN VCN XRN0 AVSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCRN1 VBN VCN XRN1 AVSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCRN2 VBN VCN XRN2 AVSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCRN3 VBN VCN XRN3 AVSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCRN4 VBN VCN XRN4 AVSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCRN5 VBN VCN XRN5 AVSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCRN6 VBN VCN XRN6 AVSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCRN7 VBN VCN XRN7 AVSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRP0 XRP0 VBP AVDD AVDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP1 XRP1 VBP AVDD AVDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP2 XRP2 VBP AVDD AVDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP3 XRP3 VBP AVDD AVDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP4 XRP4 VBP AVDD AVDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP5 XRP5 VBP AVDD AVDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP6 XRP6 VBP AVDD AVDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP7 XRP7 VBP AVDD AVDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCRP0 VBP VCP XRP0 AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCRP1 VBP VCP XRP1 AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCRP2 VBP VCP XRP2 AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCRP3 VBP VCP XRP3 AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCRP4 VBP VCP XRP4 AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCRP5 VBP VCP XRP5 AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCRP6 VBP VCP XRP6 AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCRP7 VBP VCP XRP7 AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate-line switches, bit 0 is the half unit
XSN0 NEN0 VCN GN0 AVDD AVSS gate_switch_n
XSN1 NEN1 VCN GN1 AVDD AVSS gate_switch_n
XSN2 NEN2 VCN GN2 AVDD AVSS gate_switch_n
XSN3 NEN3 VCN GN3 AVDD AVSS gate_switch_n
XSN4 NEN4 VCN GN4 AVDD AVSS gate_switch_n
XSN5 NEN5 VCN GN5 AVDD AVSS gate_switch_n
XSP0 PEN0 VCP GP0 AVDD AVSS gate_switch_p
XSP1 PEN1 VCP GP1 AVDD AVSS gate_switch_p
XSP2 PEN2 VCP GP2 AVDD AVSS gate_switch_p
XSP3 PEN3 VCP GP3 AVDD AVSS gate_switch_p
XSP4 PEN4 VCP GP4 AVDD AVSS gate_switch_p
XSP5 PEN5 VCP GP5 AVDD AVSS gate_switch_p

* cascode-gate reservoirs, so a b4 turn-on dips VCN and VCP by under 10 mV
XCVN VCN AVSS cap_cmim w=40u l=40u
XCVP AVDD VCP cap_cmim w=40u l=40u

* sink array, 63 sub-units and a spare
xnu0_00 SUM GN0 VBN AVSS dac_unit_n
xnu1_00 SUM GN1 VBN AVSS dac_unit_n
xnu1_01 SUM GN1 VBN AVSS dac_unit_n
xnu2_00 SUM GN2 VBN AVSS dac_unit_n
xnu2_01 SUM GN2 VBN AVSS dac_unit_n
xnu2_02 SUM GN2 VBN AVSS dac_unit_n
xnu2_03 SUM GN2 VBN AVSS dac_unit_n
xnu3_00 SUM GN3 VBN AVSS dac_unit_n
xnu3_01 SUM GN3 VBN AVSS dac_unit_n
xnu3_02 SUM GN3 VBN AVSS dac_unit_n
xnu3_03 SUM GN3 VBN AVSS dac_unit_n
xnu3_04 SUM GN3 VBN AVSS dac_unit_n
xnu3_05 SUM GN3 VBN AVSS dac_unit_n
xnu3_06 SUM GN3 VBN AVSS dac_unit_n
xnu3_07 SUM GN3 VBN AVSS dac_unit_n
xnu4_00 SUM GN4 VBN AVSS dac_unit_n
xnu4_01 SUM GN4 VBN AVSS dac_unit_n
xnu4_02 SUM GN4 VBN AVSS dac_unit_n
xnu4_03 SUM GN4 VBN AVSS dac_unit_n
xnu4_04 SUM GN4 VBN AVSS dac_unit_n
xnu4_05 SUM GN4 VBN AVSS dac_unit_n
xnu4_06 SUM GN4 VBN AVSS dac_unit_n
xnu4_07 SUM GN4 VBN AVSS dac_unit_n
xnu4_08 SUM GN4 VBN AVSS dac_unit_n
xnu4_09 SUM GN4 VBN AVSS dac_unit_n
xnu4_10 SUM GN4 VBN AVSS dac_unit_n
xnu4_11 SUM GN4 VBN AVSS dac_unit_n
xnu4_12 SUM GN4 VBN AVSS dac_unit_n
xnu4_13 SUM GN4 VBN AVSS dac_unit_n
xnu4_14 SUM GN4 VBN AVSS dac_unit_n
xnu4_15 SUM GN4 VBN AVSS dac_unit_n
xnu5_00 SUM GN5 VBN AVSS dac_unit_n
xnu5_01 SUM GN5 VBN AVSS dac_unit_n
xnu5_02 SUM GN5 VBN AVSS dac_unit_n
xnu5_03 SUM GN5 VBN AVSS dac_unit_n
xnu5_04 SUM GN5 VBN AVSS dac_unit_n
xnu5_05 SUM GN5 VBN AVSS dac_unit_n
xnu5_06 SUM GN5 VBN AVSS dac_unit_n
xnu5_07 SUM GN5 VBN AVSS dac_unit_n
xnu5_08 SUM GN5 VBN AVSS dac_unit_n
xnu5_09 SUM GN5 VBN AVSS dac_unit_n
xnu5_10 SUM GN5 VBN AVSS dac_unit_n
xnu5_11 SUM GN5 VBN AVSS dac_unit_n
xnu5_12 SUM GN5 VBN AVSS dac_unit_n
xnu5_13 SUM GN5 VBN AVSS dac_unit_n
xnu5_14 SUM GN5 VBN AVSS dac_unit_n
xnu5_15 SUM GN5 VBN AVSS dac_unit_n
xnu5_16 SUM GN5 VBN AVSS dac_unit_n
xnu5_17 SUM GN5 VBN AVSS dac_unit_n
xnu5_18 SUM GN5 VBN AVSS dac_unit_n
xnu5_19 SUM GN5 VBN AVSS dac_unit_n
xnu5_20 SUM GN5 VBN AVSS dac_unit_n
xnu5_21 SUM GN5 VBN AVSS dac_unit_n
xnu5_22 SUM GN5 VBN AVSS dac_unit_n
xnu5_23 SUM GN5 VBN AVSS dac_unit_n
xnu5_24 SUM GN5 VBN AVSS dac_unit_n
xnu5_25 SUM GN5 VBN AVSS dac_unit_n
xnu5_26 SUM GN5 VBN AVSS dac_unit_n
xnu5_27 SUM GN5 VBN AVSS dac_unit_n
xnu5_28 SUM GN5 VBN AVSS dac_unit_n
xnu5_29 SUM GN5 VBN AVSS dac_unit_n
xnu5_30 SUM GN5 VBN AVSS dac_unit_n
xnu5_31 SUM GN5 VBN AVSS dac_unit_n
xnu_spare SUM AVSS VBN AVSS dac_unit_n

* source array, 63 sub-units and a spare
xpu0_00 SUM GP0 VBP AVDD dac_unit_p
xpu1_00 SUM GP1 VBP AVDD dac_unit_p
xpu1_01 SUM GP1 VBP AVDD dac_unit_p
xpu2_00 SUM GP2 VBP AVDD dac_unit_p
xpu2_01 SUM GP2 VBP AVDD dac_unit_p
xpu2_02 SUM GP2 VBP AVDD dac_unit_p
xpu2_03 SUM GP2 VBP AVDD dac_unit_p
xpu3_00 SUM GP3 VBP AVDD dac_unit_p
xpu3_01 SUM GP3 VBP AVDD dac_unit_p
xpu3_02 SUM GP3 VBP AVDD dac_unit_p
xpu3_03 SUM GP3 VBP AVDD dac_unit_p
xpu3_04 SUM GP3 VBP AVDD dac_unit_p
xpu3_05 SUM GP3 VBP AVDD dac_unit_p
xpu3_06 SUM GP3 VBP AVDD dac_unit_p
xpu3_07 SUM GP3 VBP AVDD dac_unit_p
xpu4_00 SUM GP4 VBP AVDD dac_unit_p
xpu4_01 SUM GP4 VBP AVDD dac_unit_p
xpu4_02 SUM GP4 VBP AVDD dac_unit_p
xpu4_03 SUM GP4 VBP AVDD dac_unit_p
xpu4_04 SUM GP4 VBP AVDD dac_unit_p
xpu4_05 SUM GP4 VBP AVDD dac_unit_p
xpu4_06 SUM GP4 VBP AVDD dac_unit_p
xpu4_07 SUM GP4 VBP AVDD dac_unit_p
xpu4_08 SUM GP4 VBP AVDD dac_unit_p
xpu4_09 SUM GP4 VBP AVDD dac_unit_p
xpu4_10 SUM GP4 VBP AVDD dac_unit_p
xpu4_11 SUM GP4 VBP AVDD dac_unit_p
xpu4_12 SUM GP4 VBP AVDD dac_unit_p
xpu4_13 SUM GP4 VBP AVDD dac_unit_p
xpu4_14 SUM GP4 VBP AVDD dac_unit_p
xpu4_15 SUM GP4 VBP AVDD dac_unit_p
xpu5_00 SUM GP5 VBP AVDD dac_unit_p
xpu5_01 SUM GP5 VBP AVDD dac_unit_p
xpu5_02 SUM GP5 VBP AVDD dac_unit_p
xpu5_03 SUM GP5 VBP AVDD dac_unit_p
xpu5_04 SUM GP5 VBP AVDD dac_unit_p
xpu5_05 SUM GP5 VBP AVDD dac_unit_p
xpu5_06 SUM GP5 VBP AVDD dac_unit_p
xpu5_07 SUM GP5 VBP AVDD dac_unit_p
xpu5_08 SUM GP5 VBP AVDD dac_unit_p
xpu5_09 SUM GP5 VBP AVDD dac_unit_p
xpu5_10 SUM GP5 VBP AVDD dac_unit_p
xpu5_11 SUM GP5 VBP AVDD dac_unit_p
xpu5_12 SUM GP5 VBP AVDD dac_unit_p
xpu5_13 SUM GP5 VBP AVDD dac_unit_p
xpu5_14 SUM GP5 VBP AVDD dac_unit_p
xpu5_15 SUM GP5 VBP AVDD dac_unit_p
xpu5_16 SUM GP5 VBP AVDD dac_unit_p
xpu5_17 SUM GP5 VBP AVDD dac_unit_p
xpu5_18 SUM GP5 VBP AVDD dac_unit_p
xpu5_19 SUM GP5 VBP AVDD dac_unit_p
xpu5_20 SUM GP5 VBP AVDD dac_unit_p
xpu5_21 SUM GP5 VBP AVDD dac_unit_p
xpu5_22 SUM GP5 VBP AVDD dac_unit_p
xpu5_23 SUM GP5 VBP AVDD dac_unit_p
xpu5_24 SUM GP5 VBP AVDD dac_unit_p
xpu5_25 SUM GP5 VBP AVDD dac_unit_p
xpu5_26 SUM GP5 VBP AVDD dac_unit_p
xpu5_27 SUM GP5 VBP AVDD dac_unit_p
xpu5_28 SUM GP5 VBP AVDD dac_unit_p
xpu5_29 SUM GP5 VBP AVDD dac_unit_p
xpu5_30 SUM GP5 VBP AVDD dac_unit_p
xpu5_31 SUM GP5 VBP AVDD dac_unit_p
xpu_spare SUM AVDD VBP AVDD dac_unit_p

.ends dac_core

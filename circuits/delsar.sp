* the tia joins its two drawn cells
.include tia_top.sp

.subckt delsar_analog AVDD AVSS VIN VMID IREF PD CMP LAT TRK PEN0 PEN1 PEN2 PEN3 PEN4 PEN5 NEN0 NEN1
+ NEN2 NEN3 NEN4 NEN5

XBIAS AVDD AVSS IREF PD VBN VBP VCN VCP IBT IBC IBH IBD bias
XDAC AVDD AVSS SUM PEN0 PEN1 PEN2 PEN3 PEN4 PEN5 NEN0 NEN1 NEN2 NEN3 NEN4 NEN5 VBN VBP VCN VCP PD dac_core
XTIA AVDD AVSS SUM VMID VDAC IBT PD tia
XSH AVDD AVSS VIN TRK VH PD sample_hold
* unity-gain buffers at the comparator's inputs: the hold capacitor then never supplies the gate
* charge of the comparator's input pairs, which changes as they go from unbalanced to balanced;
* the second, alike, makes both paths the same, so the buffers' offsets cancel where VDAC meets VH;
* both are one drawn pair, each output on its own feedback input
XBUF AVDD AVSS VH VHB VHB IBH VDAC VDB VDB IBD PD hold_buffer_pair
XCMP AVDD AVSS VHB VDB LAT CMP CMPB IBC PD comparator

* estimated wire loads between blocks
cw_sum SUM AVSS 30f
cw_vdac VDAC AVSS 40f
cw_vh VH AVSS 20f
cw_vhb VHB AVSS 20f
cw_vdb VDB AVSS 20f
cw_vbn VBN AVSS 30f
cw_vbp VBP AVSS 30f
cw_vcn VCN AVSS 30f
cw_vcp VCP AVSS 30f
cw_ibt IBT AVSS 20f
cw_ibc IBC AVSS 20f
cw_ibh IBH AVSS 20f
cw_ibd IBD AVSS 20f
cw_lat LAT AVSS 20f
cw_trk TRK AVSS 20f
cw_cmp CMP AVSS 20f
cw_pen0 PEN0 AVSS 15f
cw_pen1 PEN1 AVSS 15f
cw_pen2 PEN2 AVSS 15f
cw_pen3 PEN3 AVSS 15f
cw_pen4 PEN4 AVSS 15f
cw_pen5 PEN5 AVSS 15f
cw_nen0 NEN0 AVSS 15f
cw_nen1 NEN1 AVSS 15f
cw_nen2 NEN2 AVSS 15f
cw_nen3 NEN3 AVSS 15f
cw_nen4 NEN4 AVSS 15f
cw_nen5 NEN5 AVSS 15f
.ends delsar_analog

* the macro: the analog blocks and the controller's netlist of kit cells
.subckt delsar AVDD AVSS DVDD DVSS VIN VMID IREF CLK PD D0 D1 D2 D3 D4 D5 DV
XANALOG AVDD AVSS VIN VMID IREF PD CMP LAT TRK PEN0 PEN1 PEN2 PEN3 PEN4 PEN5 NEN0 NEN1 NEN2 NEN3 NEN4
+ NEN5 delsar_analog
XCTRL CLK PD CMP LAT TRK PEN0 PEN1 PEN2 PEN3 PEN4 PEN5 NEN0 NEN1 NEN2 NEN3 NEN4 NEN5 D0 D1 D2 D3 D4 D5
+ DV DVDD DVSS sar_ctrl
.ends delsar

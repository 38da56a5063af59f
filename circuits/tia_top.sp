.subckt tia AVDD AVSS SUM VMID VDAC IBIAS PD
XA AVDD AVSS SUM VMID VDAC IBIAS PD tia_amp
XF SUM VDAC AVSS tia_feedback
cw_vdac VDAC AVSS 50f $ the wire from the amplifier's OUT to the feedback network's VDAC, outside both drawn cells (the estimate from before the layout)
.ends tia

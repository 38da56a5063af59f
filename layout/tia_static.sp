tia alone: transimpedance of the extracted amplifier and feedback network, VMID held at 0.6 V
* the amplifier's bias, 2.5 uA into IBIAS, comes from a pmos mirror of a 10 uA reference, as the
* bias block gives it in the main range; test currents are drawn out of SUM, as the sink array
* draws them
.param i_test=4u
.csparam i_testc={i_test}
.csparam vddc={vdd}

vdd AVDD 0 {vdd}
vref VREF 0 {vdd}
vmid VMID 0 0.6
vpd PD 0 0
iset RS 0 10u
xps RS RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xpo IBIAS RS VREF VREF sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
itest SUM 0 0

xamp AVDD 0 SUM VMID VDAC IBIAS PD tia_amp
xfb SUM VDAC 0 tia_feedback

.options method=gear reltol=1e-4
.control
* the slope over 4 uA either way; a sentinel that no output takes marks a missed point
let v_high = -1
let v_low = -1
let i_low = -i_testc
alter itest dc=$&i_testc
op
let v_high = v(vdac)
destroy
alter itest dc=$&i_low
op
let v_low = v(vdac)
destroy
if v_high = -1
  echo "tia_static: no operating point at +4 uA"
  quit 1
end
if v_low = -1
  echo "tia_static: no operating point at -4 uA"
  quit 1
end
let transimpedance_ohm = (v_high - v_low)/(2*i_testc)
echo "transimpedance_ohm = $&transimpedance_ohm"
.endc
.end

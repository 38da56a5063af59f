tia gain: transresistance and offset of the TIA with the DAC core on SUM, all bits off
.param span=0.6
.param iref={10u*span/0.6}
* 4 lsb either way: an lsb is one unit current, 1 uA at the main range's 10 uA
.param i_test={4u*span/0.6}
.csparam i_testc={i_test}
.csparam vddc={vdd}
.csparam vmidc={vmid}

* supplies and reference as in the static bench
vdd AVDD 0 {vdd}
vref VREF 0 {vdd}
vmid VMID 0 {vmid}
iset RS 0 {iref}
xps RS RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xpo IREF RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
vpd PD 0 0
vlow LOW 0 0

* a test current drawn out of SUM (as the sink array draws it)
itest SUM 0 0

xbias AVDD 0 IREF PD VBN VBP VCN VCP IBT IBC IBH IBD bias
* every bit off: SUM carries the arrays' leakage, which belongs to the offset
xdac AVDD 0 SUM LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW VBN VBP VCN VCP PD dac_core
.include $ROOT/circuits/tia_top.sp
xtia AVDD 0 SUM VMID VDAC IBT PD tia

.options method=gear reltol=1e-4 noopiter
.control
* vectors made before the first analysis stay visible after each destroy
let v_zero = -1
let v_high = -1
let v_low = -1
let i_low = -i_testc
* offset with no test current, then the slope over 4 lsb either way: the small-signal
* transresistance, so that a TIA that cannot reach the ends of the range shows in the static
* levels and not in the model's gain
op
let v_zero = v(vdac)
destroy
alter itest dc=$&i_testc
op
let v_high = v(vdac)
destroy
alter itest dc=$&i_low
op
let v_low = v(vdac)
destroy
let tia_offset_mv = (v_zero - vmidc)*1e3
let tia_resistance_ohm = (v_high - v_low)/(2*i_testc)
echo "tia_offset_mv = $&tia_offset_mv"
echo "tia_resistance_ohm = $&tia_resistance_ohm"
.endc
.end

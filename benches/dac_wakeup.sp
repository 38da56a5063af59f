dac wake-up: bias, DAC core and TIA released from power-down, then b4 turning off and on again
.param span=0.6
.param iref={10u*span/0.6}
.param t_release=100n t_off=4.1u t_on=5.1u t_end=6.1u
.csparam vddc={vdd}
.csparam t_releasec={t_release}
.csparam t_offc={t_off}
.csparam t_onc={t_on}
.csparam t_endc={t_end}

* supplies and reference as in the static bench
vdd AVDD 0 {vdd}
vdvdd DVDD 0 {vdd}
vref VREF 0 {vdd}
vmid VMID 0 {vmid}
iset RS 0 {iref}
xps RS RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xpo IREF RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* the reference's wire to the pin, as in the whole-channel bench
cpin IREF 0 200f

* power-down through a kit inverter driven through 5 kohm and 100 fF, released at t_release
vpds PDS 0 pwl(0 0 {t_release} 0 {t_release + 2n} {vdd})
rpd PDS PDB 5k
cpd PDB 0 100f
xpd PD PDB DVDD 0 sg13g2_inv_1

* the sink array's half unit and b4 on from the release (the first trial's state), b4 off at
* t_off and on again at t_on, each gate line from a kit inverter as the controller drives it
vhalf HALFB 0 0
vb4 B4S 0 pwl(0 0 {t_off} 0 {t_off + 2n} {vdd} {t_on} {vdd} {t_on + 2n} 0)
rb4 B4S B4B 5k
cb4 B4B 0 100f
xih NEN0 HALFB DVDD 0 sg13g2_inv_1
xib NEN5 B4B DVDD 0 sg13g2_inv_1
vlow LOW 0 0
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xbias AVDD 0 IREF PD VBN VBP VCN VCP IBT IBC IBH IBD bias
xdac AVDD 0 SUM LOW LOW LOW LOW LOW LOW NEN0 LOW LOW LOW LOW NEN5 VBN VBP VCN VCP PD dac_core
.include $ROOT/circuits/tia_top.sp
xtia AVDD 0 SUM VMID VDAC IBT PD tia
* VDAC loaded as in the top, by the comparator's buffer, itself loaded by the comparator; the
* held side's buffer of the same drawn pair holds VMID
xbuf AVDD 0 VMID VHB VHB IBH VDAC VDB VDB IBD PD hold_buffer_pair
xcmp AVDD 0 VHB VDB LAT OUTP OUTN IBC PD comparator
vlat LAT 0 0

.options method=gear reltol=1e-4
.control
save v(vdac) v(pd)
tran 5n $&t_endc
let half = vddc/2
let t_pd = -1
meas tran t_pd when v(pd)=half fall=1
if t_pd = -1
  echo "dac_wakeup: power-down never released"
  quit 1
end
echo "t_release_s = $&t_pd"
wrdata wakeup.txt v(vdac)
.endc
.end

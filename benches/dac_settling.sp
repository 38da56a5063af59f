dac settling: half unit and b4 of each array turning on, against the static level
* span selects the input range: 0.6 V (10 uA) or 0.3 V (5 uA); its LSB is span/64
.param span=0.6
.param iref={10u*span/0.6}
.param n_op=0 n_step=0 p_op=0 p_step=0 ton=1u
.csparam vddc={vdd}
.csparam vmidc={vmid}
.csparam spanc={span}
.csparam irefc={iref}

* supplies and a reference current from a pmos source on its own supply
vdd AVDD 0 {vdd}
vdvdd DVDD 0 {vdd}
vref VREF 0 {vdd}
vmid VMID 0 {vmid}
iset RS 0 {iref}
xps RS RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xpo IREF RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
vpd PD 0 0

* half unit and b4 through kit inverters, as the controller drives them
vnd ND 0 pulse({vdd*(1-n_op)} {vdd*(1-max(n_op,n_step))} {ton} 20n 20n 1 2)
vpd5 PDR 0 pulse({vdd*(1-p_op)} {vdd*(1-max(p_op,p_step))} {ton} 20n 20n 1 2)
xin NEN ND DVDD 0 sg13g2_inv_1
xip PEN PDR DVDD 0 sg13g2_inv_1
vlow LOW 0 0
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xbias AVDD 0 IREF PD VBN VBP VCN VCP IBT IBC IBH IBD bias
xdac AVDD 0 SUM PEN LOW LOW LOW LOW PEN NEN LOW LOW LOW LOW NEN VBN VBP VCN VCP PD dac_core
.include $ROOT/circuits/tia_top.sp
xtia AVDD 0 SUM VMID VDAC IBT PD tia
* VDAC loaded as in the top, by the comparator's buffer, itself loaded by the comparator; the
* held side's buffer of the same drawn pair holds VMID
xbuf AVDD 0 VMID VHB VHB IBH VDAC VDB VDB IBD PD hold_buffer_pair
xcmp AVDD 0 VHB VDB LAT OUTP OUTN IBC PD comparator
vlat LAT 0 0

.options method=gear reltol=1e-4
.control
let lsb = spanc/64
echo "span $&spanc, iref $&irefc"
* static level with the same bits on, then the turn-on from all off;
* side 0 is the sink array, side 1 the source array
foreach side 0 1
  alterparam n_op=0
  alterparam n_step=0
  alterparam p_op=0
  alterparam p_step=0
  if $side = 0
    alterparam n_op=1
  else
    alterparam p_op=1
  end
  reset
  op
  set finalv = "$&v(vdac)"
  alterparam n_op=0
  alterparam p_op=0
  if $side = 0
    alterparam n_step=1
  else
    alterparam p_step=1
  end
  reset
  tran 1n 2u
  let half = vddc/2
  if $side = 0
    meas tran t_on when v(nen)=half rise=1
  else
    meas tran t_on when v(pen)=half rise=1
  end
  wrdata vdac_$side v(vdac)
  wrdata bias_$side v(vbn) v(vbp) v(vcn) v(vcp)
  echo "final_v = $finalv"
  shell python3 $ROOT/model/extract.py settling vdac_$side --t-on $&t_on --final $finalv --lsb $&lsb
end
.endc
.end

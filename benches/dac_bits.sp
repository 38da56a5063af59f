dac bits: the current of each bit of both arrays alone, into SUM held at VMID
.param span=0.6
.param iref={10u*span/0.6}
.csparam vddc={vdd}

* supplies and a reference current from a pmos source on its own supply, as in the static bench
vdd AVDD 0 {vdd}
vref VREF 0 {vdd}
iset RS 0 {iref}
xps RS RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xpo IREF RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
vpd PD 0 0

* SUM held at VMID by an ideal source in place of the TIA's virtual ground; i(vsum) is the
* current that the arrays draw out of SUM (sink positive)
vsum SUM 0 {vmid}

vn0 NEN0 0 0
vn1 NEN1 0 0
vn2 NEN2 0 0
vn3 NEN3 0 0
vn4 NEN4 0 0
vn5 NEN5 0 0
vp0 PEN0 0 0
vp1 PEN1 0 0
vp2 PEN2 0 0
vp3 PEN3 0 0
vp4 PEN4 0 0
vp5 PEN5 0 0

xbias AVDD 0 IREF PD VBN VBP VCN VCP IBT IBC IBH IBD bias
xdac AVDD 0 SUM PEN0 PEN1 PEN2 PEN3 PEN4 PEN5 NEN0 NEN1 NEN2 NEN3 NEN4 NEN5 VBN VBP VCN VCP PD dac_core
* the TIA's bias output loaded as in the static bench, without the amplifier
vibt IBT 0 {vdd/2}

* every operating point goes straight to gmin stepping, as in the static bench
.options method=gear reltol=1e-4 noopiter
.control
shell rm -f bits.txt
* all bits off: the arrays' leakage, which the TIA's offset carries
op
let i_off = i(vsum)
echo "off $&i_off" >> bits.txt
destroy
* bit k of the sink array (n) and of the source array (p) alone; bit 0 is the half unit
foreach side n p
  let bit = 0
  while bit < 6
    alter v$side$&bit dc=vddc
    op
    let i_on = i(vsum)
    echo "$side$&bit $&i_on" >> bits.txt
    destroy
    alter v$side$&bit dc=0
    let bit = bit + 1
  end
end
.endc
.end

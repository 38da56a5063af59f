dac core alone: 64 static output currents into SUM held at mid-rail
* the core's own reference sub-units take 4 uA each from a transistor mirror; the cascode gates
* come from long diode-connected devices; SUM is held at mid-rail by a source that reads the current
.param iref=4u
.csparam vddc={vdd}

vdd AVDD 0 {vdd}
vref VREF 0 {vdd}
vsum SUM 0 {vdd/2}
vpd PD 0 0

* 4 uA into VBN from a pmos mirror, 4 uA out of VBP into an nmos mirror
iset RS 0 {iref}
xps RS RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xpn VBN RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
isetn VREF RN {iref}
xns RN RN 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnp VBP RN 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cascode gates: 1 uA into a diode of the bias block's size each
xpc VCN RS VREF VREF sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcn VCN VCN 0 0 sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnc VCP RN 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcp VCP VCP AVDD AVDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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

xdac AVDD 0 SUM PEN0 PEN1 PEN2 PEN3 PEN4 PEN5 NEN0 NEN1 NEN2 NEN3 NEN4 NEN5 VBN VBP VCN VCP PD dac_core

.options method=gear reltol=1e-4
.control
* level j: j < 32 is the source array at magnitude 31 - j, else the sink array at j - 32, the
* half unit on at every level; the level is the sink current less the source current, in uA
shell rm -f levels.txt
let j = 0
while j lt 64
  if j lt 32
    let m = 31 - j
    alter vp0 dc=vddc
    alter vn0 dc=0
  else
    let m = j - 32
    alter vp0 dc=0
    alter vn0 dc=vddc
  end
  let bit = 1
  let weight = 1
  while bit lt 6
    let on = floor(m / weight) - 2*floor(m / (2*weight))
    if j lt 32
      alter vp$&bit dc=on*vddc
      alter vn$&bit dc=0
    else
      alter vn$&bit dc=on*vddc
      alter vp$&bit dc=0
    end
    let bit = bit + 1
    let weight = 2*weight
  end
  op
  let level = -1e6*i(vsum)
  echo $&j $&level >> levels.txt
  destroy
  let j = j + 1
end
.endc
.end

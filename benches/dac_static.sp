dac static transfer: 64 levels of bias, dac core and tia
.param span=0.6
.param iref={10u*span/0.6}
* sparse=1 visits the four levels that the trim needs (0, 31, 32, 63) and each array's b4 level
* (15, 48), and skips the rest
.param sparse=0
.csparam vddc={vdd}
.csparam sparsec={sparse}

* supplies and a reference current from a pmos source on its own supply
vdd AVDD 0 {vdd}
vref VREF 0 {vdd}
vmid VMID 0 {vmid}
iset RS 0 {iref}
xps RS RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xpo IREF RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
vpd PD 0 0

* dac enables, set per level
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
.include $ROOT/circuits/tia_top.sp
xtia AVDD 0 SUM VMID VDAC IBT PD tia
* VDAC's one load, the input of the comparator's buffer, draws no DC current: the static levels
* need neither it nor the comparator

* noopiter: no level converges by plain Newton from a cold start, so each goes straight to
* gmin stepping (13% quicker at tt, the same levels to the last printed digit)
.options method=gear reltol=1e-4 noopiter
.control
* level j: j < 32 is the source array at magnitude 31 - j, else the sink array at j - 32;
* the half unit (bit 0) is on at every level
shell rm -f levels.txt
let j = 0
while j < 64
  if j < 32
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
  while bit < 6
    let on = floor(m / weight) - 2*floor(m / (2*weight))
    if j < 32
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
  let level = v(vdac)
  echo $&j $&level >> levels.txt
  destroy
  let j = j + 1
  if sparsec = 1
    if j = 1
      let j = 15
    end
    if j = 16
      let j = 31
    end
    if j = 33
      let j = 48
    end
    if j = 49
      let j = 63
    end
  end
end
.endc
.end

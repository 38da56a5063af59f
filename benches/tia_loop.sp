tia loop gain by double injection at the amplifier output
.param iref=10u
.csparam vddc={vdd}

* supplies and reference current from a pmos source on its own supply
vdd AVDD 0 {vdd}
vref VREF 0 {vdd}
vmid VMID 0 {vmid}
iset RS 0 {iref}
xps RS RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xpo IREF RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
vpd PD 0 0

* dac state, set per run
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
* VDAC's load in the top: the comparator's buffer, itself loaded by the comparator
xbd AVDD 0 VA VDB IBD PD hold_buffer
xcmp AVDD 0 VH VDB LAT OUTP OUTN IBC PD comparator
vh VH 0 {vmid}
vlat LAT 0 0

* the tia opened between amplifier output A and feedback input B
xamp AVDD 0 SUM VMID A IBT PD tia_amp
vx VB A dc 0 ac 0
ii 0 A dc 0 ac 0
xfb SUM VB 0 tia_feedback
cw_vdac VB 0 50f
* the buffer input sits on the amplifier side
vsense A VA 0

.options method=gear reltol=1e-4
.control
set worst = 999
set fmin = 1e12
let state = 0
while state < 3
  if state = 1
    alter vn0 dc=vddc
    alter vn1 dc=vddc
    alter vn2 dc=vddc
    alter vn3 dc=vddc
    alter vn4 dc=vddc
    alter vn5 dc=vddc
  end
  if state = 2
    alter vn0 dc=0
    alter vn1 dc=0
    alter vn2 dc=0
    alter vn3 dc=0
    alter vn4 dc=0
    alter vn5 dc=0
    alter vp0 dc=vddc
    alter vp1 dc=vddc
    alter vp2 dc=vddc
    alter vp3 dc=vddc
    alter vp4 dc=vddc
    alter vp5 dc=vddc
  end
  alter vx ac=1
  alter ii ac=0
  ac dec 40 10k 1g
  set first = $curplot
  alter vx ac=0
  alter ii ac=1
  ac dec 40 10k 1g
  let tv = -{$first}.v(a)/{$first}.v(vb)
  let ti = (1 + i(vx))/i(vx)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0
  meas ac phc find tph at=fc
  let pm = 180 + phc
  let dcgain = tdb[0]
  echo "state $&state: crossover $&fc Hz, pm $&pm deg, dc loop gain $&dcgain dB"
  if pm < $worst
    set worst = "$&pm"
  end
  if fc < $fmin
    set fmin = "$&fc"
  end
  let state = state + 1
end
let fmhz = $fmin/1e6
echo "phase_margin_deg = $worst"
echo "crossover_mhz = $&fmhz"
.endc
.end

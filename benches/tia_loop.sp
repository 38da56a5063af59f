tia loop gain by double injection at the amplifier output, over the reference current's range
.csparam vddc={vdd}

* supplies and reference current from a pmos source on its own supply
vdd AVDD 0 {vdd}
vref VREF 0 {vdd}
vmid VMID 0 {vmid}
iset RS 0 10u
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
* VDAC's load in the top: the comparator's buffer, itself loaded by the comparator; the held
* side's buffer of the same drawn pair holds VMID
xbuf AVDD 0 VH VHB VHB IBH VA VDB VDB IBD PD hold_buffer_pair
xcmp AVDD 0 VHB VDB LAT OUTP OUTN IBC PD comparator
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
* every figure starts from a sentinel that no loop gives; a miss stops the run
set worst = 999
set fmin = 1e12
foreach iref 4.5e-6 10e-6 11.2e-6
  alter iset dc=$iref
  let state = 0
  while state < 3
    if state = 0
      alter vp0 dc=0
      alter vp1 dc=0
      alter vp2 dc=0
      alter vp3 dc=0
      alter vp4 dc=0
      alter vp5 dc=0
    end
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
    set second = $curplot
    * i(vx) flows from B to A: B's side takes -i(vx), the amplifier's side 1 + i(vx)
    let tv = -{$first}.v(a)/{$first}.v(vb)
    let ti = -(1 + i(vx))/i(vx)
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let fc = -1
    let phc = -999
    meas ac fc when tdb=0
    if fc = -1
      echo "tia_loop: no crossover at iref $iref, state $&state"
      quit 1
    end
    meas ac phc find tph at=fc
    if phc = -999
      echo "tia_loop: no phase at the crossover, iref $iref, state $&state"
      quit 1
    end
    let pm = 180 + phc
    let dcgain = tdb[0]
    echo "iref $iref, state $&state: crossover $&fc Hz, pm $&pm deg, dc loop gain $&dcgain dB"
    if pm < $worst
      set worst = "$&pm"
    end
    if fc < $fmin
      set fmin = "$&fc"
    end
    let state = state + 1
    destroy $first
    destroy $second
  end
end
let fmhz = $fmin/1e6
echo "phase_margin_deg = $worst"
echo "crossover_mhz = $&fmhz"
.endc
.end

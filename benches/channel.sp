whole channel from power-down release: conversions of one level, untrimmed unless iref and vmid are set
.param frames=2
* span selects the input range: 0.6 V (0.3 to 0.9 V) or 0.3 V (0.45 to 0.75 V); IREF follows it
.param span=0.6
.param iref={10u*span/0.6}
.param lsb={span/64}
.param bottom={0.6 - span/2}
.param period=390.625n tc0=100n
* levels: codes 1 and 62 near the ends, 2.3 lsb each side of mid-rail, a quarter lsb above (2, 5)
* and below (7, 8) the b4 transition of each array; the trimmed conversion places 2, 5, 7 and 8 on
* the b4 levels that its static transfer measures
.param vlevel={level==1 ? bottom+1*lsb : level==2 ? 0.6-16.25*lsb : level==3 ? 0.6-2.3*lsb :
+ level==4 ? 0.6+2.3*lsb : level==5 ? 0.6+16.75*lsb : level==6 ? bottom+62*lsb :
+ level==7 ? 0.6-16.75*lsb : 0.6+16.25*lsb}
.param vfar={vlevel < 0.6 ? 0.6 + span/2 : 0.6 - span/2}
* release a quarter period before rising edge 1, the first after the clock starts (edge 0 at
* tc0): the run starts from the power-down operating point, so nothing before it needs simulating;
* the first hold is nine edges later
.param n_release=1 n_hold=10
.param t_release={tc0 + n_release*period - period/4}
.param t_hold1={tc0 + n_hold*period}
.param t_far1={t_hold1 + 2*period}
.param t_back={t_hold1 + 11*period}
.param t_hold2={t_hold1 + 16*period}
.param t_far2={t_hold2 + 2*period}
.param t_stop={frames==1 ? t_hold1 + 12*period : t_hold2 + 12*period}
.csparam vddc={vdd}
.csparam periodc={period}
.csparam vlevelc={vlevel}
.csparam lsbc={lsb}
.csparam bottomc={bottom}
.csparam thold1c={t_hold1}
.csparam thold2c={t_hold2}
.csparam tstopc={t_stop}
.csparam framesc={frames}
.csparam treleasec={t_release}

* supplies; the controller has its own, so AVDD alone is metered
vdd AVDD 0 {vdd}
vdvdd DVDD 0 {vdd}
vmid VMID 0 {vmid}

* reference current from a pmos source on its own supply
vref VREF 0 {vdd}
iset RS 0 {iref}
xps RS RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xpo IREF RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* the reference's wire to the pin: without it IREF is a drain-only node of a few fF, and a fast
* conversion stopped there with 'timestep too small' at a clock edge
cpin IREF 0 200f

* clock and power-down through kit inverters
* a real source impedance: an inverter driven straight from an ideal source stalls the solver
vclkb CLKS 0 pulse({vdd} 0 {tc0 - 1n} 2n 2n {period/2 - 2n} {period})
rclk CLKS CLKB 5k
cclk CLKB 0 100f
xclk CLK CLKB DVDD 0 sg13g2_inv_1
vpdb PDS 0 pwl(0 0 {t_release} 0 {t_release + 2n} {vdd})
rpd PDS PDB 5k
cpd PDB 0 100f
xpd PD PDB DVDD 0 sg13g2_inv_1

* input from 10 kohm with 20 ns edges; it moves to the far end after each hold
* (the multiplexer's next channel) and returns for the second sample
vsrc SRC 0 pwl(0 {vlevel} {t_far1} {vlevel} {t_far1 + 20n} {vfar} {t_back} {vfar}
+ {t_back + 20n} {vlevel} {t_far2} {vlevel} {t_far2 + 20n} {vfar})
rsrc SRC VIN 10k

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/delsar.sp
xdut AVDD 0 VIN VMID IREF PD CMP LAT TRK PEN0 PEN1 PEN2 PEN3 PEN4 PEN5 NEN0 NEN1 NEN2 NEN3 NEN4 NEN5
+ delsar_analog

* the controller acts as its synthesised gate-level netlist on the kit's cell models, run in
* Icarus through d_cosim; its transistors are not simulated in this bench (the macro's netlist,
* circuits/delsar.sp, keeps them). delay: the cells' clock-to-output delay into these loads,
* 0.4 to 0.9 ns in the transistor netlist at tt, which the zero-delay cell models lack.
.model sar_ctrl_netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/sar_ctrl_cosim.vvp"]
+ delay=400p
.include $ROOT/benches/sar_ctrl_cosim.sp
xctrl CLK PD CMP LAT TRK PEN0 PEN1 PEN2 PEN3 PEN4 PEN5 NEN0 NEN1 NEN2 NEN3 NEN4 NEN5 D0 D1 D2 D3 D4 D5
+ DV sar_ctrl_cosim
* outputs loaded by a standard-cell input each
xl0 L0 D0 DVDD 0 sg13g2_inv_1
xl1 L1 D1 DVDD 0 sg13g2_inv_1
xl2 L2 D2 DVDD 0 sg13g2_inv_1
xl3 L3 D3 DVDD 0 sg13g2_inv_1
xl4 L4 D4 DVDD 0 sg13g2_inv_1
xl5 L5 D5 DVDD 0 sg13g2_inv_1
xlv LV DV DVDD 0 sg13g2_inv_1

* KLU: the whole channel is some 7,400 equations, where it factors faster than the default solver.
* rshunt: at the slow corner (cold, 1.08 V) the power-down operating point that starts the run,
* with the buffers' cores cut off by their headers, failed every gmin and source stepping; 1 Tohm
* from each node gives the floating nodes a value (on the 0.5 pF hold node a time constant of 0.5 s)
.options method=gear reltol=1e-4 klu rshunt=1e12
.control
save v(dv) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(trk) v(lat) v(xdut.vh) i(vdd)
tran 5n $&tstopc
let half = vddc/2
let lsbv = lsbc

* a failed measure keeps its old value, so every one starts from an impossible value
let t_trk1 = -1
let t_trk2 = -1
let t_dv1 = -1
let t_dv2 = -1

* the holds must fall where the input schedule expects them
meas tran t_trk1 when v(trk)=half fall=1
let skew = abs(t_trk1 - thold1c)
if framesc = 2
  meas tran t_trk2 when v(trk)=half fall=2
  let skew = max(skew, abs(t_trk2 - thold2c))
end
if skew > 30e-9
  echo "channel: holds at $&t_trk1 and $&t_trk2, schedule expects $&thold1c and $&thold2c"
  quit 1
end

meas tran t_dv1 when v(dv)=half rise=1
if framesc = 2
  meas tran t_dv2 when v(dv)=half rise=2
end
if t_dv1 < 0 or (framesc = 2 and t_dv2 < 0)
  echo "channel: no data-valid strobe"
  quit 1
end

let ideal = min(max(floor((vlevelc - bottomc)/lsbv + 0.5), 0), 63)
let worst = 0
let which = 1
while which <= framesc
  if which = 1
    let tread = t_dv1 + periodc/2
  else
    let tread = t_dv2 + periodc/2
  end
  let code = 0
  let weight = 1
  let bit = 0
  while bit < 6
    let dbit = -10
    meas tran dbit find v(d$&bit) at=$&tread
    if dbit = -10
      echo "channel: no level on d$&bit"
      quit 1
    end
    let code = code + weight*(dbit gt half)
    let weight = 2*weight
    let bit = bit + 1
  end
  let error = abs(code - ideal)
  echo "conversion $&which: code $&code, ideal $&ideal"
  if error > worst
    let worst = error
  end
  let which = which + 1
end
echo "max_error_lsb = $&worst"

* the held input at each of the seven latches of a conversion (sign, b4 to b0, r): its largest
* change from the sign latch to any later latch of the same conversion
let moved = 0
let which = 1
while which <= framesc
  let rise = 7*(which - 1) + 1
  let t_sign = -1
  meas tran t_sign when v(lat)=half rise=$&rise
  if t_sign = -1
    echo "channel: no sign latch in conversion $&which"
    quit 1
  end
  let vh_sign = -1
  meas tran vh_sign find v(xdut.vh) at=$&t_sign
  let k = 1
  while k < 7
    let rise = 7*(which - 1) + 1 + k
    let t_lat = -1
    meas tran t_lat when v(lat)=half rise=$&rise
    let vh_lat = -1
    meas tran vh_lat find v(xdut.vh) at=$&t_lat
    if t_lat = -1 or vh_lat = -1 or vh_sign = -1
      echo "channel: no held level at latch $&rise"
      quit 1
    end
    let moved = max(moved, abs(vh_lat - vh_sign)/lsbv)
    let k = k + 1
  end
  let which = which + 1
end
echo "hold_disturbance_lsb = $&moved"

* the first strobe counts as a wake-up only with a code within 1 lsb
if worst <= 1
  let first_valid = (t_dv1 - treleasec)*1e6
  echo "first_valid_us = $&first_valid"
end

* mean analog power over the frame between the two strobes
if framesc = 2
  let iavdd = 1
  meas tran iavdd avg i(vdd) from=$&t_dv1 to=$&t_dv2
  if iavdd = 1
    echo "channel: no supply current"
    quit 1
  end
  let power = -iavdd*vddc*1e6
  echo "active_power_uw = $&power"
end
.endc
.end

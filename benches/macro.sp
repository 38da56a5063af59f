the macro as delivered: delsar with its controller as kit-cell transistors, two conversions of one level from power-down release
.param span=0.6
.param iref={10u*span/0.6}
.param lsb={span/64}
.param period=390.625n tc0=100n
* the centre of a code away from both ends and from mid-rail: a sink-array magnitude of 9
.param code=42
.param vlevel={vmid - span/2 + code*lsb}
.param vfar={vlevel < vmid ? vmid + span/2 : vmid - span/2}
* release and holds as in the whole-channel bench: release a quarter period before rising edge 1,
* the first hold nine edges later
.param n_release=1 n_hold=10
.param t_release={tc0 + n_release*period - period/4}
.param t_hold1={tc0 + n_hold*period}
.param t_far1={t_hold1 + 2*period}
.param t_back={t_hold1 + 11*period}
.param t_hold2={t_hold1 + 16*period}
.param t_far2={t_hold2 + 2*period}
.param t_stop={t_hold2 + 12*period}
.csparam vddc={vdd}
.csparam periodc={period}
.csparam codec={code}
.csparam thold1c={t_hold1}
.csparam thold2c={t_hold2}
.csparam tstopc={t_stop}

* supplies; the controller has its own
vdd AVDD 0 {vdd}
vdvdd DVDD 0 {vdd}
vmid VMID 0 {vmid}

* reference current from a pmos source on its own supply
vref VREF 0 {vdd}
iset RS 0 {iref}
xps RS RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xpo IREF RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* the reference's wire to the pin
cpin IREF 0 200f

* clock and power-down through kit inverters, each driven through 5 kohm and 100 fF
vclkb CLKS 0 pulse({vdd} 0 {tc0 - 1n} 2n 2n {period/2 - 2n} {period})
rclk CLKS CLKB 5k
cclk CLKB 0 100f
xclk CLK CLKB DVDD 0 sg13g2_inv_1
vpdb PDS 0 pwl(0 0 {t_release} 0 {t_release + 2n} {vdd})
rpd PDS PDB 5k
cpd PDB 0 100f
xpd PD PDB DVDD 0 sg13g2_inv_1

* input from 10 kohm with 20 ns edges; it moves to the far end after each hold and returns for
* the second sample
vsrc SRC 0 pwl(0 {vlevel} {t_far1} {vlevel} {t_far1 + 20n} {vfar} {t_back} {vfar}
+ {t_back + 20n} {vlevel} {t_far2} {vlevel} {t_far2 + 20n} {vfar})
rsrc SRC VIN 10k

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/delsar.sp
xdut AVDD 0 DVDD 0 VIN VMID IREF CLK PD D0 D1 D2 D3 D4 D5 DV delsar
* outputs loaded by a standard-cell input each
xl0 L0 D0 DVDD 0 sg13g2_inv_1
xl1 L1 D1 DVDD 0 sg13g2_inv_1
xl2 L2 D2 DVDD 0 sg13g2_inv_1
xl3 L3 D3 DVDD 0 sg13g2_inv_1
xl4 L4 D4 DVDD 0 sg13g2_inv_1
xl5 L5 D5 DVDD 0 sg13g2_inv_1
xlv LV DV DVDD 0 sg13g2_inv_1

* klu and rshunt as in the whole-channel bench (some 7,400 equations; floating nodes in power-down)
.options method=gear reltol=1e-4 klu rshunt=1e12
.control
save v(dv) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(xdut.trk)
tran 5n $&tstopc
let half = vddc/2

* a failed measure keeps its old value, so every one starts from an impossible value
let t_trk1 = -1
let t_trk2 = -1
let t_dv1 = -1
let t_dv2 = -1

* the holds must fall where the input schedule expects them
meas tran t_trk1 when v(xdut.trk)=half fall=1
meas tran t_trk2 when v(xdut.trk)=half fall=2
if t_trk1 = -1 or t_trk2 = -1
  echo "macro: no hold"
  quit 1
end
let skew = max(abs(t_trk1 - thold1c), abs(t_trk2 - thold2c))
if skew > 30e-9
  echo "macro: holds at $&t_trk1 and $&t_trk2, schedule expects $&thold1c and $&thold2c"
  quit 1
end

meas tran t_dv1 when v(dv)=half rise=1
meas tran t_dv2 when v(dv)=half rise=2
if t_dv1 = -1 or t_dv2 = -1
  echo "macro: no data-valid strobe"
  quit 1
end

* the input sits at the centre of its code, so the ideal code is that code
let ideal = codec
let worst = 0
let which = 1
while which <= 2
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
      echo "macro: no level on d$&bit"
      quit 1
    end
    let code = code + weight*(dbit gt half)
    let weight = 2*weight
    let bit = bit + 1
  end
  echo "code_$&which = $&code"
  let error = abs(code - ideal)
  if error > worst
    let worst = error
  end
  let which = which + 1
end
echo "ideal_code = $&ideal"
echo "max_error_lsb = $&worst"
.endc
.end

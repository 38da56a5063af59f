comparator alone: decision time for 0.5 mV at half the main range's bias, extracted
* 1.25 uA into IBIAS from a pmos mirror, as the bias block gives it in the second range; LAT and
* PD come through kit inverters driven through 5 kohm and 100 fF
* a latch every 586 ns, LAT high for 195 ns; levels change 290 ns before each latch
* latches 0 to 3 at a common mode of 0.3 V: a -10 mV preset, +0.5 mV, a +10 mV preset, -0.5 mV;
* latches 4 to 7 the same at 0.6 V, latches 8 to 11 at 0.9 V
.options method=gear reltol=1e-4
.csparam vddc={vdd}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

iref mirror 0 1.25u
xmr mirror mirror avdd avdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo ibias mirror avdd avdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

vcm cm 0 pwl(0 0.3 2053n 0.3 2054n 0.6 4397n 0.6 4398n 0.9)
vdiff inp_source cm pwl(0 -10m 696n -10m 697n 0.5m 1282n 0.5m 1283n 10m 1868n 10m 1869n -0.5m
+ 2454n -0.5m 2455n -10m 3040n -10m 3041n 0.5m 3626n 0.5m 3627n 10m 4212n 10m 4213n -0.5m
+ 4798n -0.5m 4799n -10m 5384n -10m 5385n 0.5m 5970n 0.5m 5971n 10m 6556n 10m 6557n -0.5m)
rinp inp_source inp 1k noisy=0
rinn cm inn 1k noisy=0

vlat_src lat_src 0 pulse({vdd} 0 400n 0.2n 0.2n 195n 586n 12)
rlat lat_src lat_b 5k noisy=0
clat lat_b 0 100f
xlat lat lat_b dvdd 0 sg13g2_inv_1
vpd_src pd_src 0 {vdd}
rpd pd_src pd_b 5k noisy=0
cpd pd_b 0 100f
xpd pd pd_b dvdd 0 sg13g2_inv_1

xdut avdd 0 inp inn lat outp outn ibias pd comparator

* each output drives one standard-cell input
xloadp outp_load outp dvdd 0 sg13g2_inv_1
xloadn outn_load outn dvdd 0 sg13g2_inv_1

.control
* a wrong or missing decision, or a missing edge, sets the figure to 1000 ns; a failed measure
* keeps -1, which no level or delay takes
let half = vddc/2
let worst = 0
let wrongs = 0
let k = 0
let tk = 0
let tread = 0
let tfrom = 0
let j = 0
let signs = vector(4)
let signs[0] = -1
let signs[1] = 1
let signs[2] = 1
let signs[3] = -1
tran 0.2n 7.5u
while k lt 12
  let sign = signs[j]
  let tk = 400e-9 + 0.2e-9 + k*586e-9
  let tread = tk + 150e-9
  let level = -1
  meas tran level find v(outp) at=$&tread
  if level lt 0
    let wrongs = wrongs + 1
  else
    if sign gt 0 and level lt half
      let wrongs = wrongs + 1
    end
    if sign lt 0 and level gt half
      let wrongs = wrongs + 1
    end
  end
  * the latches after a preset: OUTP must cross mid-supply
  if j = 1 or j = 3
    let tfrom = tk - 20e-9
    let delay = -1
    meas tran delay trig v(lat) val=$&half rise=1 td=$&tfrom targ v(outp) val=$&half cross=1 td=$&tfrom
    if delay lt 0
      let wrongs = wrongs + 1
    else
      let delay_ns = delay*1e9
      echo "latch $&k: $&delay_ns ns"
      if delay gt worst
        let worst = delay
      end
    end
  end
  let k = k + 1
  let j = j + 1
  if j = 4
    let j = 0
  end
end
let t_decide_ns = worst*1e9
if wrongs gt 0
  let t_decide_ns = 1000
end
echo "wrong_decisions = $&wrongs"
echo "t_decide_ns = $&t_decide_ns"
.endc
.end

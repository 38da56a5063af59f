comparator: decision time, offset, kickback, noise, supply and power-down current

* span selects the input range, 0.6 or 0.3 V; the bias block's currents follow IREF with it
.param span=0.6
.param ibias_ref={2.5u*span/0.6}
.csparam lsbc={span/64}
.options method=gear reltol=1e-4

* supplies: the comparator's own AVDD is metered alone
vavdd avdd 0 {vdd}
vbench bench 0 {vdd}
vdvdd dvdd 0 {vdd}

* bias current from a pmos mirror, stopped in power-down as the bias block does
iref mirror 0 {ibias_ref}
xmr mirror mirror bench bench sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo ibias_out mirror bench bench sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmoff mirror pd_b bench bench sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vibias ibias_out ibias 0

* inputs: INP through 10 kohm onto the 0.5 pF hold capacitor, INN from a low-impedance amplifier
* a latch every 586 ns; levels change 290 ns before each latch
* cycles 0 to 11: a 10 mV preset of the other sign, then 1 mV, at 0.3, 0.6 and 0.9 V
* cycles 12 to 17: INP floats on the hold capacitor at 0.3, 0.6 and 0.9 V, one latch each
vcm cm 0 pwl(0 0.3 2454n 0.3 2455n 0.6 4798n 0.6 4799n 0.9 7142n 0.9 7143n 0.3 8314n 0.3 8315n 0.6 9486n 0.6 9487n 0.9)
vdiff inp_source cm pwl(0 -10m 696n -10m 697n 1m 1282n 1m 1283n 10m 1868n 10m 1869n -1m 2454n -1m 2455n -10m
+ 3040n -10m 3041n 1m 3626n 1m 3627n 10m 4212n 10m 4213n -1m 4798n -1m 4799n -10m 5384n -10m 5385n 1m
+ 5970n 1m 5971n 10m 6556n 10m 6557n -1m 7142n -1m 7143n 1m)
rinp inp_source inp_switch 10k noisy=0
sinp inp_switch inp hold 0 bench_switch
vhold hold 0 pwl(0 1 7918n 1 7919n 0 8293n 0 8294n 1 9090n 1 9091n 0 9465n 0 9466n 1 10262n 1 10263n 0
+ 10637n 0 10638n 1)
.model bench_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
xhold inp 0 cap_cmim w=18.2u l=18.2u
vinn_ac cm inn_source dc 0 ac 1
rinn inn_source inn 1k noisy=0

* the comparator as the top has it, for the hold disturbance: hold capacitor -> one buffer of the
* pair -> INP, DAC -> the other -> INN; the hold at 0.31 V opens 100 ns before latch 12, then the DAC steps
* from VMID by 16.5, 8, 4, 2 and 1 LSB towards it, 290 ns before latches 13 to 17
vheld held_source 0 0.31
rheld held_source held_switch 10k noisy=0
sheld held_switch held hold_chain 0 bench_switch
vhold_chain hold_chain 0 pwl(0 1 7332n 1 7333n 0)
xheld held 0 cap_cmim w=18.2u l=18.2u
vdac dac_source 0 pwl(0 0.6 7728n 0.6 7729n 0.4453125 8314n 0.4453125 8315n 0.3703125 8900n 0.3703125
+ 8901n 0.3328125 9486n 0.3328125 9487n 0.3140625 10072n 0.3140625 10073n 0.3046875)
rdac dac_source dac 1k noisy=0
xmo_held ibias_held mirror bench bench sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo_dac ibias_dac mirror bench bench sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo_chain ibias_chain mirror bench bench sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbuf_chain bench 0 held inp_chain inp_chain ibias_held dac inn_chain inn_chain ibias_dac pd hold_buffer_pair
xcmp_chain bench 0 inp_chain inn_chain lat outp_chain outn_chain ibias_chain pd comparator
cw_inp_chain inp_chain 0 20f
cw_inn_chain inn_chain 0 20f

* LAT and PD through kit inverters; 18 latches, then power-down at 11.2 us
vlat_b lat_b 0 pulse({vdd} 0 400n 0.2n 0.2n 195n 586n 18)
xlat lat lat_b dvdd 0 sg13g2_inv_1
vpd_b pd_b 0 pwl(0 {vdd} 11.2u {vdd} 11.22u 0)
xpd pd pd_b dvdd 0 sg13g2_inv_1

xdut avdd 0 inp inn lat outp outn ibias pd comparator

* each output drives one standard-cell input
xloadp outp_load outp dvdd 0 sg13g2_inv_1
xloadn outn_load outn dvdd 0 sg13g2_inv_1

.csparam vddc={vdd}

.control
* vectors made before the first analysis stay visible after later ones; a failed measure
* leaves its sentinel of -1, which counts as a miss
let half = vddc/2
let tcycle = 586e-9
let tstart = 400e-9
let wrongs = 0
let worst = 0
let k = 0
let sign = 1
let tk = 0
let tread = 0
let tfrom = 0
let tto = 0
let tbefore = 0
let tafter = 0
let move = 0
let cms = vector(3)
let cmj = 0
let j = 0
let n = 0
let low = 0
let high = 0
let trial = 0
let offset = 0
let decision_wrongs = 0
let gain_latch_input = 0
let front_end = 0

tran 0.2n 14.2u
* AVDD plus the current into the IBIAS pin, which the bench's mirror supplies from its own rail
let isupply = -i(vavdd) + i(vibias)

* decision time, latches 1, 3, 5, 7, 9 and 11 (+1 mV, -1 mV at 0.3, 0.6, 0.9 V)
let worst = 0
let k = 1
let sign = 1
while k < 12
  let tk = tstart + k*tcycle
  let tread = tk + 150e-9
  let level = -1
  meas tran level find v(outp) at=$&tread
  if (level < 0) or (sign > 0 and level < half) or (sign < 0 and level > half)
    let worst = 1e-6
    let wrongs = wrongs + 1
  else
    let tfrom = tk - 20e-9
    let delay = -1
    meas tran delay trig v(lat) val=$&half rise=1 td=$&tfrom targ v(outp) val=$&half cross=1 td=$&tfrom
    if delay < 0
      let delay = 1e-6
      let wrongs = wrongs + 1
    end
    if delay > worst
      let worst = delay
    end
  end
  let k = k + 2
  let sign = -sign
end
let t_decide_ns = worst*1e9
let decision_wrongs = wrongs
echo "t_decide_ns = $&t_decide_ns"
echo "wrong_decisions = $&decision_wrongs"

* supply current over the ten whole cycles of 1 mV decisions
let tfrom = tstart + 2*tcycle
let tto = tstart + 12*tcycle
let isupply_mean = 1
meas tran isupply_mean avg isupply from=$&tfrom to=$&tto
let iavdd_ua = isupply_mean*1e6
echo "iavdd_ua = $&iavdd_ua"

* kickback: largest move of the floating INP over a latch and its reset
let worst = 0
let k = 13
while k < 18
  let tk = tstart + k*tcycle
  let tbefore = tk - 10e-9
  let tafter = tk + 270e-9
  let before = 10
  let highest = -10
  let lowest = 10
  meas tran before find v(inp) at=$&tbefore
  meas tran highest max v(inp) from=$&tbefore to=$&tafter
  meas tran lowest min v(inp) from=$&tbefore to=$&tafter
  let move = abs(highest - before)
  if abs(lowest - before) > move
    let move = abs(lowest - before)
  end
  if move > worst
    let worst = move
  end
  let k = k + 2
end
let kickback_mv = worst*1e3
echo "kickback_mv = $&kickback_mv"

* hold disturbance: the held node behind its buffer at latches 13 to 17 against latch 12
let lsb = lsbc
let tk = tstart + 12*tcycle
let first = -10
meas tran first find v(held) at=$&tk
if first = -10
  let wrongs = wrongs + 1
end
let worst = 0
let k = 13
while k < 18
  let tk = tstart + k*tcycle
  let later = -10
  meas tran later find v(held) at=$&tk
  if later = -10
    let wrongs = wrongs + 1
  end
  if abs(later - first) > worst
    let worst = abs(later - first)
  end
  let k = k + 1
end
let hold_disturbance_lsb = worst/lsb
echo "hold_disturbance_lsb = $&hold_disturbance_lsb"

* power-down current, AVDD and the IBIAS pin, 2 us after PD rose
let ipd_mean = 1
meas tran ipd_mean avg isupply from=13.2u to=14.2u
let ipd_na = ipd_mean*1e9
echo "ipd_na = $&ipd_na"

* systematic offset: bisection on INP - INN, each trial a preset latch at -5 mV then the trial latch
let cms[0] = 0.3
let cms[1] = 0.6
let cms[2] = 0.9
let worst = 0
let j = 0
while j < 3
  let cmj = cms[j]
  alter @vcm[pwl] = [ 0 $&cmj 1e-6 $&cmj ]
  let low = -2.5e-3
  let high = 2.5e-3
  let n = 0
  while n < 13
    let trial = (low + high)/2
    if n = 0
      let trial = low
    end
    if n = 1
      let trial = high
    end
    alter @vdiff[pwl] = [ 0 -5e-3 696e-9 -5e-3 697e-9 $&trial ]
    tran 1n 1.2u
    let level = -1
    meas tran level find v(outp) at=1.136e-6
    if level < 0
      let wrongs = wrongs + 1
    end
    if n = 0
      if level > half
        let wrongs = wrongs + 1
      end
    end
    if n = 1
      if level < half
        let wrongs = wrongs + 1
      end
    end
    if n > 1
      if level > half
        let high = trial
      else
        let low = trial
      end
    end
    destroy
    let n = n + 1
  end
  let offset = (low + high)/2*1e3
  if j = 0
    echo "offset_cm0p3_mv = $&offset"
  end
  if j = 1
    echo "offset_cm0p6_mv = $&offset"
  end
  if j = 2
    echo "offset_cm0p9_mv = $&offset"
  end
  if abs(offset) > worst
    let worst = abs(offset)
  end
  let j = j + 1
end
let search_misses = wrongs - decision_wrongs
let offset_mv = worst
if search_misses > 0
  let offset_mv = 99
end
echo "offset_mv = $&offset_mv"
echo "search_misses = $&search_misses"

* noise estimate from .noise in track at 0.6 V (devices are silent in transient): the front end at
* the latch inputs, and the shorted latch's own noise, which the latch carries into its decision;
* both are referred by the gain to the latch inputs at 1 kHz. The latch's input pair has more gm
* than its cross-coupled pair, so referring the latch's noise by that gain overstates it.
* the signal enters on INN because the bench switch on INP is open in small-signal analyses
alter @vcm[pwl] = [ 0 0.6 1e-6 0.6 ]
alter @vdiff[pwl] = [ 0 0 1e-6 0 ]
ac dec 10 1k 10g
let gain = abs(v(xdut.follow_p, xdut.follow_n))
let gain_latch_input = gain[0]
let preamp = abs(v(xdut.pre_p, xdut.pre_n))
let preamp_gain = preamp[0]
echo "preamp_gain = $&preamp_gain"
noise v(xdut.follow_p, xdut.follow_n) vinn_ac dec 20 1k 10g
let front_end = onoise_total
noise v(xdut.latch_p, xdut.latch_n) vinn_ac dec 20 1k 10g
let noise_front_uv = front_end/gain_latch_input*1e6
let noise_latch_uv = onoise_total/gain_latch_input*1e6
let noise_uv = sqrt(noise_front_uv^2 + noise_latch_uv^2)
echo "noise_front_uv = $&noise_front_uv"
echo "noise_latch_uv = $&noise_latch_uv"
echo "noise_uv = $&noise_uv"
.endc
.end

hold_buffer: offset over the input range, step settling, supply, power-down and wake-up, noise, and the hold node under a conversion's DAC steps

* span selects the input range, 0.6 or 0.3 V; the bias block's currents follow IREF with it
.param span=0.6
.param ibias_ref={2.5u*span/0.6}
.csparam lsbc={span/64}
.options method=gear reltol=1e-4

* supplies: the drawn pair under test has its own AVDD, shared by its two alike buffers, so one
* buffer's supply current is half the pair's
vavdd avdd 0 {vdd}
vbench bench 0 {vdd}
vdvdd dvdd 0 {vdd}

* bias currents from a pmos mirror, as the bias block gives them
iref mirror 0 {ibias_ref}
xmr mirror mirror bench bench sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo ibias_out mirror_dut bench bench sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo_dac ibias_dac mirror bench bench sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo_cmp ibias_cmp mirror bench bench sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vibias ibias_out ibias 0

* the buffer under test has a mirror of its own, stopped in power-down as the bias block does
iref_dut mirror_dut 0 {ibias_ref}
xmr_dut mirror_dut mirror_dut bench bench sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmoff mirror_dut pd_b bench bench sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* held input: the source through 1 kohm and a bench switch onto the 0.5 pF hold capacitor
* until 7.2 us: power-down until 2 us, wake-up, then steps of 150 and 300 mV every 400 ns
* from 7.2 us: five holds (0.31, 0.45, 0.6, 0.75, 0.89 V), each tracked for two periods,
* then held through seven latches while the DAC side steps towards the held level
vsrc source 0 dc 0.6 ac 1 pwl(0n 0.6 3400n 0.6 3401n 0.45 3800n 0.45 3801n 0.6 4200n 0.6
+ 4201n 0.9 4600n 0.9 4601n 0.6 5000n 0.6 5001n 0.3 5400n 0.3
+ 5401n 0.45 5800n 0.45 5801n 0.75 6200n 0.75 6201n 0.6 7200n 0.6
+ 7201n 0.31 11106.25n 0.31 11107.25n 0.45 15012.5n 0.45 15013.5n 0.6 18918.75n 0.6
+ 18919.75n 0.75 22825n 0.75 22826n 0.89)
vsample sample 0 pwl(0n 1 7981.25n 1 7982.25n 0 11105.25n 0 11106.25n 1 11887.5n 1
+ 11888.5n 0 15011.5n 0 15012.5n 1 15793.75n 1 15794.75n 0 18917.75n 0
+ 18918.75n 1 19700n 1 19701n 0 22824n 0 22825n 1 23606.25n 1
+ 23607.25n 0 26730.25n 0 26731.25n 1)
vdac dac_source 0 pwl(0n 0.6 8371.875n 0.6 8372.875n 0.4453125 8762.5n 0.4453125 8763.5n 0.3703125 9153.125n 0.3703125
+ 9154.125n 0.3328125 9543.75n 0.3328125 9544.75n 0.3140625 9934.375n 0.3140625 9935.375n 0.3046875 10325n 0.3046875
+ 10326n 0.309375 11105.25n 0.309375 11106.25n 0.6 12278.125n 0.6 12279.125n 0.4453125 12668.75n 0.4453125
+ 12669.75n 0.5203125 13059.375n 0.5203125 13060.375n 0.4828125 13450n 0.4828125 13451n 0.4640625 13840.625n 0.4640625
+ 13841.625n 0.4546875 14231.25n 0.4546875 14232.25n 0.45 15011.5n 0.45 15012.5n 0.6 16184.375n 0.6
+ 16185.375n 0.7546875 16575n 0.7546875 16576n 0.6796875 16965.625n 0.6796875 16966.625n 0.6421875 17356.25n 0.6421875
+ 17357.25n 0.6234375 17746.875n 0.6234375 17747.875n 0.6140625 18137.5n 0.6140625 18138.5n 0.609375 18917.75n 0.609375
+ 18918.75n 0.6 20090.625n 0.6 20091.625n 0.7546875 20481.25n 0.7546875 20482.25n 0.6796875 20871.875n 0.6796875
+ 20872.875n 0.7171875 21262.5n 0.7171875 21263.5n 0.7359375 21653.125n 0.7359375 21654.125n 0.7453125 22043.75n 0.7453125
+ 22044.75n 0.75 22824n 0.75 22825n 0.6 23996.875n 0.6 23997.875n 0.7546875 24387.5n 0.7546875
+ 24388.5n 0.8296875 24778.125n 0.8296875 24779.125n 0.8671875 25168.75n 0.8671875 25169.75n 0.8859375 25559.375n 0.8859375
+ 25560.375n 0.8953125 25950n 0.8953125 25951n 0.890625 26730.25n 0.890625 26731.25n 0.6)
rsource source sample_in 1k noisy=0
ssample sample_in hold sample 0 bench_switch
.model bench_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
xhold hold 0 cap_cmim w=18.2u l=18.2u
rdac dac_source dac 1k noisy=0

* LAT and PD through kit inverters, each driven through 5 kohm and 100 fF
* a latch every period from the first hold on, high for half a period
vlat_b lat_drive 0 pulse({vdd} 0 8176.5625n 0.2n 0.2n 195.1125n 390.625n)
rlat lat_drive lat_b 5k
clat lat_b 0 100f
xlat lat lat_b dvdd 0 sg13g2_inv_1
vpd_b pd_drive 0 pwl(0 0 2u 0 2.001u {vdd})
rpd pd_drive pd_b 5k
cpd pd_b 0 100f
xpd pd pd_b dvdd 0 sg13g2_inv_1
vcmp_pd cmp_pd 0 0

* the buffer under test drives the comparator's INP, its twin in the pair drives INN from the DAC
xpair avdd 0 hold inp inp ibias dac inn inn ibias_dac pd hold_buffer_pair
xcmp bench 0 inp inn lat outp outn ibias_cmp cmp_pd comparator
cw_inp inp 0 20f
cw_inn inn 0 20f
xloadp outp_load outp dvdd 0 sg13g2_inv_1
xloadn outn_load outn dvdd 0 sg13g2_inv_1

.csparam vddc={vdd}

.control
* every figure starts from a sentinel that no measurement gives; misses are counted
let misses = 0
let lsb = lsbc
let period = 390.625e-9
let k = 0
let j = 0
let t = 0
let a = 0
let b = 0

* noise estimate from .noise at 0.6 V with the buffer on (devices are silent in transient): the
* output noise from 1 kHz to 1 GHz, which for a unity-gain follower is its input-referred noise
* over its own bandwidth; the bench switch is closed at the operating point
alter @vpd_b[pwl] = [ 0 $&vddc 1e-6 $&vddc ]
noise v(inp) vsrc dec 20 1k 1g
let noise_total = -1
let noise_total = onoise_total
if noise_total = -1
  let misses = misses + 1
end
let noise_uv = noise_total*1e6
echo "noise_uv = $&noise_uv"
alter @vpd_b[pwl] = [ 0 0 2e-6 0 2.001e-6 $&vddc ]

tran 0.2n 26.75u
* half the pair's AVDD plus the current into the IBIAS pin of the buffer under test
let isupply = -i(vavdd)/2 + i(vibias)

* power-down current, AVDD and the IBIAS pin, 1 to 2 us after PD rose
let ipd = -1
meas tran ipd avg isupply from=1u to=2u
if ipd = -1
  let misses = misses + 1
end
let ipd_na = ipd*1e9
echo "ipd_na = $&ipd_na"

* wake-up: distance from the settled output 1 us after PD fell
let a = -10
let b = -10
meas tran a find v(inp) at=3.0u
meas tran b find v(inp) at=3.395u
if (a = -10) or (b = -10)
  let misses = misses + 1
end
let wake_error_uv = abs(a - b)*1e6
echo "wake_error_uv = $&wake_error_uv"

* supply current at rest, 0.6 V
let isup = -1
meas tran isup avg isupply from=3.0u to=3.39u
if isup = -1
  let misses = misses + 1
end
let iavdd_ua = isup*1e6
echo "iavdd_ua = $&iavdd_ua"

* steps every 400 ns from 3.4 us: 0.45, 0.6, 0.9, 0.6, 0.3, 0.45, 0.75, 0.6 V
* error 100 ns after each step against the output 395 ns after it; offset at the slot's end
let sizes = vector(8)
let sizes[0] = 150
let sizes[1] = 150
let sizes[2] = 300
let sizes[3] = 300
let sizes[4] = 300
let sizes[5] = 150
let sizes[6] = 300
let sizes[7] = 150
let settle_150mv_uv = 0
let settle_300mv_uv = 0
let offsets = vector(8)
let k = 0
while k lt 8
  let t = 3.4e-6 + k*400e-9
  let t100 = t + 101e-9
  let tend = t + 395e-9
  let a = -10
  let b = -10
  let c = -10
  meas tran a find v(inp) at=$&t100
  meas tran b find v(inp) at=$&tend
  meas tran c find v(hold) at=$&tend
  if (a = -10) or (b = -10) or (c = -10)
    let misses = misses + 1
  end
  let err = abs(a - b)*1e6
  if sizes[k] = 150
    if err gt settle_150mv_uv
      let settle_150mv_uv = err
    end
  else
    if err gt settle_300mv_uv
      let settle_300mv_uv = err
    end
  end
  let offsets[k] = (b - c)*1e3
  let k = k + 1
end
echo "settle_150mv_uv = $&settle_150mv_uv"
echo "settle_300mv_uv = $&settle_300mv_uv"

* offsets at the slots that end at 0.3, 0.45, 0.6, 0.75 and 0.9 V
let offset_0p3_mv = offsets[4]
let offset_0p45_mv = offsets[0]
let offset_0p6_mv = offsets[1]
let offset_0p75_mv = offsets[6]
let offset_0p9_mv = offsets[2]
echo "offset_0p3_mv = $&offset_0p3_mv"
echo "offset_0p45_mv = $&offset_0p45_mv"
echo "offset_0p6_mv = $&offset_0p6_mv"
echo "offset_0p75_mv = $&offset_0p75_mv"
echo "offset_0p9_mv = $&offset_0p9_mv"
let picked = vector(5)
let picked[0] = offset_0p3_mv
let picked[1] = offset_0p45_mv
let picked[2] = offset_0p6_mv
let picked[3] = offset_0p75_mv
let picked[4] = offset_0p9_mv
let offset_max_mv = vecmax(abs(picked))
let offset_spread_mv = vecmax(picked) - vecmin(picked)
echo "offset_max_mv = $&offset_max_mv"
echo "offset_spread_mv = $&offset_spread_mv"

* hold disturbance: the held node at each of the seven latches of a hold, against the first
let worst = 0
let j = 0
while j lt 5
  let first = 8176.5625e-9 + j*10*period
  let a = -10
  meas tran a find v(hold) at=$&first
  if a = -10
    let misses = misses + 1
  end
  let k = 1
  while k lt 7
    let t = first + k*period
    let b = -10
    meas tran b find v(hold) at=$&t
    if b = -10
      let misses = misses + 1
    end
    if abs(b - a) gt worst
      let worst = abs(b - a)
    end
    let k = k + 1
  end
  let j = j + 1
end
let hold_disturbance_lsb = worst/lsb
echo "hold_disturbance_lsb = $&hold_disturbance_lsb"

echo "measure_misses = $&misses"
.endc
.end

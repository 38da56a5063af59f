decision path: hold capacitor and DAC output through their buffers into the comparator; offset, coupling and noise
.param span=0.6
.param lsb={span/64}
* the bias block's output for a buffer or the comparator: 2.5 uA at the main range's 10 uA IREF,
* a mirror of IREF
.param ibias_ref={2.5u*span/0.6}
* the held level near the bottom of the range (0.31 V in the main range)
.param held_low={vmid - span/2 + span/60}
.options method=gear reltol=1e-4
.csparam vddc={vdd}
.csparam vmidc={vmid}
.csparam spanc={span}
.csparam lsbc={lsb}

vavdd avdd 0 {vdd}
vbench bench 0 {vdd}
vdvdd dvdd 0 {vdd}

* bias currents from a pmos mirror, ibias_ref each, as the bias block gives the buffers and the
* comparator; each device is the bias block's output device (five 2 um fingers at l=8u), so the
* tails see its drain capacitance and output resistance (with 2u/2u devices the decision run
* stopped with 'timestep too small' at fast in the second range)
iref mirror 0 {ibias_ref}
xmr mirror mirror bench bench sg13_lv_pmos w=10u l=8u ng=5 as=2.1p ad=2.1p ps=15.4u pd=15.4u
xmoh ibias_h mirror bench bench sg13_lv_pmos w=10u l=8u ng=5 as=2.1p ad=2.1p ps=15.4u pd=15.4u
xmod ibias_d mirror bench bench sg13_lv_pmos w=10u l=8u ng=5 as=2.1p ad=2.1p ps=15.4u pd=15.4u
xmoc ibias_c mirror bench bench sg13_lv_pmos w=10u l=8u ng=5 as=2.1p ad=2.1p ps=15.4u pd=15.4u

* the held input: a source through 10 kohm and a switch onto the 0.5 pF hold capacitor; the switch
* opens at 1.4 us, 172 ns before the sign latch (latch 2), in the coupling run
vheld held_source 0 pwl(0 {held_low} 1 {held_low})
rheld held_source held_switch 10k noisy=0
sheld held_switch held hold_ctl 0 bench_switch
vhold_ctl hold_ctl 0 pwl(0 1 1400n 1 1401n 0)
.model bench_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
xhold held 0 cap_cmim w=18.2u l=18.2u

* the DAC output from a low-impedance source; in the coupling run it steps from VMID by 16.5, 8, 4,
* 2 and 1 lsb towards the held level, 290 ns before latches 3 to 7, as a conversion does
vdac dac_source 0 pwl(0 {vmid} 1868n {vmid} 1869n {vmid - 16.5*lsb} 2454n {vmid - 16.5*lsb}
+ 2455n {vmid - 24.5*lsb} 3040n {vmid - 24.5*lsb} 3041n {vmid - 28.5*lsb} 3626n {vmid - 28.5*lsb}
+ 3627n {vmid - 30.5*lsb} 4212n {vmid - 30.5*lsb} 4213n {vmid - 31.5*lsb})
vdac_ac dac_source dac_ac dc 0 ac 1
rdac dac_ac dac 1k noisy=0

xbuf avdd 0 held held_b held_b ibias_h dac dac_b dac_b ibias_d pd hold_buffer_pair
xcmp avdd 0 held_b dac_b lat outp outn ibias_c pd comparator
cw_held_b held_b 0 20f
cw_dac_b dac_b 0 20f

* LAT and PD through kit inverters, each driven through 5 kohm and 100 fF; a latch every 586 ns
* from 400 ns
vlat_b lat_drive 0 pulse({vdd} 0 400n 0.2n 0.2n 195n 586n 8)
rlat lat_drive lat_b 5k
clat lat_b 0 100f
xlat lat lat_b dvdd 0 sg13g2_inv_1
vpd_b pd_drive 0 {vdd}
rpd pd_drive pd_b 5k
cpd pd_b 0 100f
xpd pd pd_b dvdd 0 sg13g2_inv_1
xloadp outp_load outp dvdd 0 sg13g2_inv_1
xloadn outn_load outn dvdd 0 sg13g2_inv_1
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.control
let half = vddc/2
let lsb = lsbc
let tcycle = 586e-9
let tstart = 400e-9
let misses = 0
let low = 0
let high = 0
let trial = 0
let level = 0
let cmj = 0
let which = 0
let gain_latch_input = 0
let front_end = 0

* coupling: the held node's largest move from the sign latch to latches 3 to 7, against the DAC's
* whole move over them (31.5 lsb)
tran 1n 4.6u
let t_sign = tstart + 2*tcycle
let first = -10
meas tran first find v(held) at=$&t_sign
let worst = 0
let k = 3
while k < 8
  let tk = tstart + k*tcycle
  let later = -10
  meas tran later find v(held) at=$&tk
  if later = -10 or first = -10
    let misses = misses + 1
  end
  let worst = max(worst, abs(later - first))
  let k = k + 1
end
let hold_coupling = worst/(31.5*lsb)
echo "hold_coupling = $&hold_coupling"
destroy

* systematic offset of the whole path at VMID - span/2, VMID and VMID + span/2 (0.3, 0.6 and 0.9 V
* in the main range): bisection on held - dac, each trial a preset latch at -20 mV (at 400 ns)
* then the trial latch (at 986 ns), read at 1136 ns
alter @vhold_ctl[pwl] = [ 0 1 1e-6 1 ]
let which = 0
while which < 3
  let cmj = vmidc + (which - 1)*spanc/2
  alter @vdac[pwl] = [ 0 $&cmj 1e-6 $&cmj ]
  let low = -5e-3
  let high = 5e-3
  let n = 0
  while n < 12
    let trial = (low + high)/2
    if n = 0
      let trial = low
    end
    if n = 1
      let trial = high
    end
    let v_pre = cmj - 20e-3
    let v_trial = cmj + trial
    alter @vheld[pwl] = [ 0 $&v_pre 696e-9 $&v_pre 697e-9 $&v_trial ]
    tran 1n 1.2u
    let level = -1
    meas tran level find v(outp) at=1.136e-6
    if level lt 0
      let misses = misses + 1
    end
    * the ends of the search must decide each way, or the offset lies outside it
    if n = 0 and level gt half
      let misses = misses + 1
    end
    if n = 1 and level lt half
      let misses = misses + 1
    end
    if n gt 1
      if level gt half
        let high = trial
      else
        let low = trial
      end
    end
    destroy
    let n = n + 1
  end
  * the held input must exceed the DAC by the offset to decide high
  let offset_mv = (low + high)/2*1e3
  if which = 0
    echo "offset_low_mv = $&offset_mv"
  end
  if which = 1
    echo "offset_mid_mv = $&offset_mv"
  end
  if which = 2
    echo "offset_high_mv = $&offset_mv"
  end
  let which = which + 1
end

* noise estimate from .noise with the hold switch open and the DAC path at VMID (devices are
* silent in transient): both buffers and the comparator's front end at the latch inputs, and the
* shorted latch's own noise, each referred by the gain from the DAC side's input at 1 kHz
alter @vheld[pwl] = [ 0 $&vmidc 1e-6 $&vmidc ]
alter @vdac[pwl] = [ 0 $&vmidc 1e-6 $&vmidc ]
ac dec 10 1k 10g
let gain = abs(v(xcmp.follow_p, xcmp.follow_n))
let gain_latch_input = gain[0]
noise v(xcmp.follow_p, xcmp.follow_n) vdac_ac dec 20 1k 10g
let front_end = onoise_total
noise v(xcmp.latch_p, xcmp.latch_n) vdac_ac dec 20 1k 10g
let noise_front_uv = front_end/gain_latch_input*1e6
let noise_latch_uv = onoise_total/gain_latch_input*1e6
let noise_uv = sqrt(noise_front_uv^2 + noise_latch_uv^2)
echo "noise_front_uv = $&noise_front_uv"
echo "noise_latch_uv = $&noise_latch_uv"
echo "noise_uv = $&noise_uv"
echo "measure_misses = $&misses"
.endc
.end

decision path offset: both input buffers and the comparator, bisection on held - dac at three held levels, one mismatch sample a run

* span selects the input range, 0.6 or 0.3 V; the held levels are VMID - span/2, VMID and
* VMID + span/2 (0.3, 0.6 and 0.9 V in the main range, 0.45, 0.6 and 0.75 V in the second)
.param span=0.6
.param lsb={span/64}
* the bias block's output for a buffer or the comparator: 2.5 uA at the main range's 10 uA IREF,
* a mirror of IREF
.param ibias_ref={2.5u*span/0.6}
.options method=gear reltol=1e-4
.csparam vddc={vdd}
.csparam vmidc={vmid}
.csparam spanc={span}
.csparam lsbc={lsb}

vavdd avdd 0 {vdd}
vbench bench 0 {vdd}
vdvdd dvdd 0 {vdd}

* bias currents from a pmos mirror, ibias_ref each, through the bias block's output device (five
* 2 um fingers at l=8u), as benches/decision.sp feeds them
iref mirror 0 {ibias_ref}
xmr mirror mirror bench bench sg13_lv_pmos w=10u l=8u ng=5 as=2.1p ad=2.1p ps=15.4u pd=15.4u
xmoh ibias_h mirror bench bench sg13_lv_pmos w=10u l=8u ng=5 as=2.1p ad=2.1p ps=15.4u pd=15.4u
xmod ibias_d mirror bench bench sg13_lv_pmos w=10u l=8u ng=5 as=2.1p ad=2.1p ps=15.4u pd=15.4u
xmoc ibias_c mirror bench bench sg13_lv_pmos w=10u l=8u ng=5 as=2.1p ad=2.1p ps=15.4u pd=15.4u
* the reference's wiring and decoupling: without it the mirror's gate, a diode fed by an ideal
* source, stopped 3 of 40 second-range samples with 'timestep too small' at the trial latch edge,
* and with 200 fF one of 40 main-range samples (seed 13, which ran to its end with 1 pF)
cmirror mirror bench 1p
* 200 fF on each bias pin, of the order of a bias line's wiring in the macro; a settled threshold
* does not depend on it. Without it main-range seed 33 stopped with 'timestep too small' at ibias_h
* at a trial latch edge; with it all 40 seeds of both ranges ran to their end (make decision-offset
* at 388ad83)
cbias_h ibias_h 0 200f
cbias_d ibias_d 0 200f
cbias_c ibias_c 0 200f

* the held input through 10 kohm onto the 0.5 pF hold capacitor; the DAC output from a
* low-impedance source through 1 kohm
vheld held_source 0 pwl(0 {vmid} 1 {vmid})
rheld held_source held 10k noisy=0
xhold held 0 cap_cmim w=18.2u l=18.2u
vdac dac_source 0 dc {vmid}
rdac dac_source dac 1k noisy=0

* the drawn pair of input buffers, each with its output on its feedback input, as the top joins them
xbuf avdd 0 held held_b held_b ibias_h dac dac_b dac_b ibias_d pd hold_buffer_pair
xcmp avdd 0 held_b dac_b lat outp outn ibias_c pd comparator

* LAT and PD through kit inverters, each driven through 5 kohm and 100 fF; a latch every 586 ns
* from 400 ns
vlat_b lat_drive 0 pulse({vdd} 0 400n 0.2n 0.2n 195n 586n 2)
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
* each trial: the held input 50 mV below the level from the operating point, so the preset latch
* (400 ns) decides low; at 600 ns the held input steps to the level plus the trial difference,
* and the trial latch (986 ns, after 386 ns for both buffers to settle: more than ten of their
* time constants at tt in either range) is read at 1136 ns. Two trials check that the search's
* ends decide each way, then eleven halvings of +-40 mV leave a 39 uV bracket (the main range's
* samples reached 23 mV at 0.9 V in a first run over +-25 mV). Devices are silent in a transient:
* the figure is the threshold without noise.
let half = vddc/2
let limit = 40e-3
let misses = 0
let low = 0
let high = 0
let trial = 0
let preset = -1
let level = -1
let cmj = 0
let which = 0
let n = 0
let oh = -1
let od = -1
while which < 3
  let cmj = vmidc + (which - 1)*spanc/2
  alter vdac dc=$&cmj
  let low = -limit
  let high = limit
  let n = 0
  while n < 13
    let trial = (low + high)/2
    if n = 0
      let trial = low
    end
    if n = 1
      let trial = high
    end
    let v_pre = cmj - 50e-3
    let v_trial = cmj + trial
    alter @vheld[pwl] = [ 0 $&v_pre 600e-9 $&v_pre 601e-9 $&v_trial ]
    tran 1n 1.2u
    let preset = -1
    let level = -1
    meas tran preset find v(outp) at=0.55e-6
    meas tran level find v(outp) at=1.136e-6
    if preset lt 0 or level lt 0
      let misses = misses + 1
    end
    if preset gt half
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
    * each buffer's own offset, output minus input, settled before the trial latch
    let vhb = -1
    let vh = -1
    let vdb = -1
    let vd = -1
    meas tran vhb find v(held_b) at=0.95e-6
    meas tran vh find v(held) at=0.95e-6
    meas tran vdb find v(dac_b) at=0.95e-6
    meas tran vd find v(dac) at=0.95e-6
    if vhb = -1 or vh = -1 or vdb = -1 or vd = -1
      let misses = misses + 1
    end
    let oh = vhb - vh
    let od = vdb - vd
    destroy
    let n = n + 1
  end
  * the held input must exceed the DAC by the offset to decide high
  let offset_mv = (low + high)/2*1e3
  let buffer_h_mv = oh*1e3
  let buffer_d_mv = od*1e3
  if which = 0
    echo "offset_low_mv = $&offset_mv"
    echo "buffer_held_low_mv = $&buffer_h_mv"
    echo "buffer_dac_low_mv = $&buffer_d_mv"
  end
  if which = 1
    echo "offset_mid_mv = $&offset_mv"
    echo "buffer_held_mid_mv = $&buffer_h_mv"
    echo "buffer_dac_mid_mv = $&buffer_d_mv"
  end
  if which = 2
    echo "offset_high_mv = $&offset_mv"
    echo "buffer_held_high_mv = $&buffer_h_mv"
    echo "buffer_dac_high_mv = $&buffer_d_mv"
  end
  let which = which + 1
end
echo "search_misses = $&misses"
.endc
.end

comparator offset: bisection on INP - INN at 0.3, 0.6 and 0.9 V, one mismatch sample a run

.param ibias_ref=2.5u
.options method=gear reltol=1e-4

vavdd avdd 0 {vdd}
vbench bench 0 {vdd}
vdvdd dvdd 0 {vdd}

* bias current from a pmos mirror, as the comparator bench feeds it
iref mirror 0 {ibias_ref}
xmr mirror mirror bench bench sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo ibias mirror bench bench sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the reference's wiring and decoupling: without it the mirror's gate, a diode fed by an ideal source,
* stopped 2 of 40 seeds with 'timestep too small' at the trial latch edge, when the comparator's
* bias pin kicks it through xmo's drain capacitance
cmirror mirror bench 200f

* inputs: INP through 10 kohm onto the 0.5 pF hold capacitor, INN from a low-impedance amplifier
* the preset latch sits at -50 mV, far beyond any offset, and the trial level follows at 696 ns
vcm cm 0 dc 0.6
vdiff inp_source cm pwl(0 -50m 696n -50m 697n 0)
rinp inp_source inp 10k noisy=0
xhold inp 0 cap_cmim w=18.2u l=18.2u
rinn cm inn 1k noisy=0

* LAT and PD through kit inverters, each driven through 5 kohm and 100 fF
* the preset latch at 400 ns, the trial latch at 986 ns
vlat_b lat_drive 0 pulse({vdd} 0 400n 0.2n 0.2n 195n 586n 2)
rlat lat_drive lat_b 5k
clat lat_b 0 100f
xlat lat lat_b dvdd 0 sg13g2_inv_1
vpd_b pd_drive 0 {vdd}
rpd pd_drive pd_b 5k
cpd pd_b 0 100f
xpd pd pd_b dvdd 0 sg13g2_inv_1

xdut avdd 0 inp inn lat outp outn ibias pd comparator

* each output drives one standard-cell input
xloadp outp_load outp dvdd 0 sg13g2_inv_1
xloadn outn_load outn dvdd 0 sg13g2_inv_1

.csparam vddc={vdd}

.control
let half = vddc/2
let cms = vector(3)
let cms[0] = 0.3
let cms[1] = 0.6
let cms[2] = 0.9
let limit = 40e-3
let misses = 0
let worst = 0
let j = 0
let cmj = 0
let low = 0
let high = 0
let trial = 0
let n = 0
let offset = 0
let preset = -1
let level = -1

* eleven halvings of +-40 mV leave a 39 uV bracket
while j < 3
  let cmj = cms[j]
  alter vcm dc=$&cmj
  let low = -limit
  let high = limit
  let n = 0
  while n < 11
    let trial = (low + high)/2
    alter @vdiff[pwl] = [ 0 -50e-3 696e-9 -50e-3 697e-9 $&trial ]
    tran 1n 1.2u
    let preset = -1
    let level = -1
    meas tran preset find v(outp) at=0.55e-6
    meas tran level find v(outp) at=1.136e-6
    if preset = -1 or level = -1
      let misses = misses + 1
    end
    if preset gt half
      let misses = misses + 1
    end
    if level gt half
      let high = trial
    else
      let low = trial
    end
    destroy
    let n = n + 1
  end

  * a bracket still touching +-40 mV holds no threshold
  if high = limit or low = -limit
    let misses = misses + 1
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
  if abs(offset) gt worst
    let worst = abs(offset)
  end
  let j = j + 1
end

let offset_mv = worst
if misses gt 0
  let offset_mv = 99
end
echo "offset_mv = $&offset_mv"
echo "search_misses = $&misses"
.endc
.end

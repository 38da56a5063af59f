hold noise: the noise sampled onto the hold capacitor, from .noise in track (an estimate)
.csparam vddc={vdd}

vdd AVDD 0 {vdd}
vpd PD 0 0
vtrk TRK 0 {vdd}
* the input from 10 kohm at mid-rail, as the benches drive it; the source's noise is sampled too
vsrc SRC 0 dc 0.6 ac 1
rsrc SRC VIN 10k

xsh AVDD 0 VIN TRK VH PD sample_hold

.options method=gear reltol=1e-4
.control
* devices are silent in transient and ngspice has no periodic noise analysis: the noise on VH in
* track, integrated to far beyond the switch's bandwidth, is what the hold samples (kT/C and the
* switch's own share)
noise v(vh) vsrc dec 20 1 100g
let total = -1
let total = onoise_total
if total = -1
  echo "hold_noise: no integrated noise"
  quit 1
end
let hold_noise_uv = total*1e6
echo "hold_noise_uv = $&hold_noise_uv"
.endc
.end

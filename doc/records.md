<!-- written by flow/records.py (make records): edit the script, not this file -->
# Records

These records hold the figures that take too long for CI. The converter model runs at each corner with the parameters that the model bench simulates there, and with the conversion bench's trim of IREF and VMID. It gives the code-transition linearity of a slow ramp (256 points per LSB) and the spectrum of a 65536-point coherent sine. The 64 static levels of the DAC core and TIA, simulated by the same model bench, are set against the model's levels. The transistor benches dac_settling and powerdown give the settling and power-down curves, and the model bench's wake-up transient gives the wake-up curve.

Every figure below comes from the runs of `python3 flow/records.py` at commit f42ff80, 2026-12-23 10:36 UTC. No mismatch was drawn (`--samples 0`). The model's noise (comparator and hold capacitor) is an estimate from `.noise`.

## Runs

| bench | result | minutes | netlists | command |
|---|---|---|---|---|
| model | tt ran; slow ran; fast ran | 3.6 | extracted dac_core; schematic bias, comparator, hold_buffer, sample_hold, tia | `signoff sim signoff/delsar.toml model --corner tt,slow,fast --samples 0 -j 3 --out build/records/model` |
| dac_settling | tt ran; slow ran; fast ran | 0.8 | extracted dac_core; schematic bias, comparator, hold_buffer, sg13g2_inv_1, tia | `signoff sim signoff/delsar.toml dac_settling --corner tt,slow,fast --samples 0 -j 3 --out build/records/dac_settling` |
| powerdown | tt ran; slow ran; fast ran | 0.4 | extracted dac_core; schematic bias, comparator, hold_buffer, sample_hold, sg13g2_inv_1, tia | `signoff sim signoff/delsar.toml powerdown --corner tt,slow,fast --samples 0 -j 3 --out build/records/powerdown` |

signoff printed these verdicts on the rows of the three benches:

- `row model_agreement, met on the schematic: 0.0194266 LSB (at most 0.15) at fast; 3 values from 0.016384 to 0.019427`
- `row model_codes, met on the schematic: 0 codes (at most 0) at tt; 3 values from 0 to 0`
- `row sndr, met on the schematic: 36.2576 dB (at least 35) at fast; 3 values from 36.258 to 36.574`
- `row settling, met on the schematic: 0.102144 LSB (at most 0.5) at fast; 6 values from 0.021089 to 0.10214`
- `row pd_current, met on the schematic: 70.1948 nA (at most 200) at fast; 3 values from 0.99113 to 70.195`

## Static and ramp linearity

DNL and INL of the static levels are the largest magnitudes over the 64 levels, in LSB of their mean step and against the end-point line, untrimmed. The ramp figures are the same for the code transitions of the trimmed model, with DNL over codes 1 to 62. Bad codes are the missing plus the non-monotonic codes of the ramp.

| figure (LSB, codes) | view | limit | tt | slow | fast |
|---|---|---|---|---|---|
| DNL, static levels | extracted DAC core | at most 0.6 LSB (row dnl) | 0.0165 | 0.0132 | 0.0276 |
| DNL, static levels | model |  | 0.0004 | 0.0033 | 0.0084 |
| INL, static levels | extracted DAC core | at most 0.5 LSB (row inl, stretch) | 0.1058 | 0.0536 | 0.3739 |
| INL, static levels | model |  | 0.0086 | 0.0994 | 0.2531 |
| DNL agreement of the two | model and extracted DAC core | at most 0.15 LSB (row model_agreement) | 0.0168 | 0.0164 | 0.0194 |
| transition DNL, slow ramp | model |  | 0.0283 | 0.0364 | 0.0498 |
| transition INL, slow ramp | model |  | 0.0277 | 0.1223 | 0.2664 |
| bad codes, slow ramp | model | at most 0 codes (row model_codes) | 0 | 0 | 0 |

## Spectra and trim

A -1 dBFS sine is sampled coherently at 160 kS/s. The short record gives the model bench's own figure, and the long one has a prime number of cycles near 1 kHz. ENOB is (SNDR - 1.76 dB) / 6.02 dB. The trim is that of the conversion bench. IREF is scaled so that levels 0, 31, 32 and 63 step by one LSB on average, and VMID then centres them on their ideal places.

| figure | view | limit | tt | slow | fast |
|---|---|---|---|---|---|
| SNDR, 8192 points, 51 cycles (dB) | model | at least 35 dB (row sndr, stretch) | 36.57 | 36.52 | 36.26 |
| ENOB, 8192 points, 51 cycles (bits) | model |  | 5.78 | 5.77 | 5.73 |
| SNDR, 65536 points, 409 cycles (dB) | model |  | 36.56 | 36.51 | 36.27 |
| ENOB, 65536 points, 409 cycles (bits) | model |  | 5.78 | 5.77 | 5.73 |
| input-referred noise, .noise estimate (uV rms) | model |  | 434 | 494 | 509 |
| IREF trim factor | model |  | 0.9977 | 0.9469 | 1.0625 |
| VMID trim (V) | model |  | 0.6002 | 0.6008 | 0.5980 |

## Settling, wake-up and power-down

Settling is the largest |VDAC - static level| from 300 ns after the half unit and b4 turn on until the next latch, for each array. Wake-up is the time after power-down release until VDAC stays within 0.25 LSB of its final value, with the sink array's half unit and b4 on. The first-code error is the model's worst code error in the first conversion after release, at 6 inputs. Power-down current is the current into AVDD plus that into the IREF pin, with the reference left on.

| figure | view | limit | tt | slow | fast |
|---|---|---|---|---|---|
| settling at 300 ns, sink array (LSB) | extracted DAC core | at most 0.5 LSB (row settling) | 0.0221 | 0.0312 | 0.1021 |
| settling at 300 ns, source array (LSB) | extracted DAC core | at most 0.5 LSB (row settling) | 0.0271 | 0.0283 | 0.0211 |
| wake-up to 0.25 LSB (us) | extracted DAC core | no row | 1.48 | 1.88 | 1.84 |
| first-code error after release (LSB) | model | no row | 0 | 0 | 0 |
| power-down current (nA) | extracted DAC core | at most 200 nA (row pd_current, fast only) | 3.5 | 1.0 | 70.2 |
| of which the IREF pin (nA) | extracted DAC core |  | 0.38 | 0.01 | 12.41 |

## Plots

### Static DNL and INL

![Static DNL and INL](plots/static_linearity.png)

The 64 static levels of each corner as simulated (solid) and as the model gives them from the per-bit currents (dashed), untrimmed.

Made by `python3 flow/records.py` at commit f42ff80, 2026-12-23 10:36 UTC. Corners tt, slow, fast. View: extracted DAC core (solid) and model (dashed).

### Spectrum

![Spectrum](plots/spectrum.png)

The model's code spectrum at tt for a -1 dBFS sine of 998.5 Hz, 65536 points, with the trim.

Made by `python3 flow/records.py` at commit f42ff80, 2026-12-23 10:36 UTC. Corners tt. View: model.

### DAC settling

![DAC settling](plots/settling.png)

The half unit and b4 of each array turn on from all off (solid: sink array, dashed: source array). The vertical line marks 300 ns and the dotted lines the 0.5 LSB bounds of the settling row.

Made by `python3 flow/records.py` at commit f42ff80, 2026-12-23 10:36 UTC. Corners tt, slow, fast. View: extracted DAC core.

### Wake-up

![Wake-up](plots/wakeup.png)

VDAC after power-down release, with the sink array's half unit and b4 on. The grey band lies 0.25 LSB either side of the final value.

Made by `python3 flow/records.py` at commit f42ff80, 2026-12-23 10:36 UTC. Corners tt, slow, fast. View: extracted DAC core.

### Power-down current

![Power-down current](plots/pd_current.png)

The dashed line is the 200 nA limit of the pd_current row, which holds at the fast corner.

Made by `python3 flow/records.py` at commit f42ff80, 2026-12-23 10:36 UTC. Corners tt, slow, fast. View: extracted DAC core.

## Not run

Mismatch was not drawn, so the dnl_mismatch row and the comparator's offset over seeds are not part of these records. The whole channel (channel and conversion benches), the crossings and the slow transistor ramp over every code were not run here. The code-transition figures and the spectra come from the model alone, and the transistors are set against the model on the 64 static levels.

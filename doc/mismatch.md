# DNL over mismatch in the second range

The second range's row `narrow_dnl_mismatch` asks, as the specification's `dnl_mismatch` does in the
main range, that at least 38 of 40 mismatch seeds give a largest |DNL| of the 64 static levels of at
most 0.8 LSB, at tt. Its 40 runs of the static bench (bias, DAC core and TIA at IREF 5 uA, span
0.3 V) are kept out of CI so that CI stays near 30 minutes; the row stands in
`crossings/crossings.toml` and runs with `make narrow-dnl-mismatch`. The main range's `dnl_mismatch`
stays in every CI run.

## Result

Run on the circuits of commit bc8425a (the bias of the second range's wake-up and the TIA's mended
compensation), on 2026-12-23, as `signoff sim crossings/crossings.toml dac_static --corner tt --at
span=0.3 --samples 40 -j 7 --out build/narrow_mismatch`. Every seed ran to its end. The view is the
extracted DAC core with the bias and the TIA as schematics (signoff's words: "Schematic of bias,
tia"), the kit's mismatch models, one seed a sample.

| figure over 40 seeds | median | 95th percentile (38th of 40) | worst |
|---|---|---|---|
| largest \|DNL\| | 0.21 LSB | 0.53 LSB | 0.56 LSB |
| largest \|INL\| | 0.32 LSB | 0.84 LSB | 1.11 LSB |

All 40 seeds lie within 0.8 LSB of DNL: the row is met (share 1, at least 0.95), and the DNL's 95th
percentile is within the 0.6 LSB budget of the second range. The sub-units' mismatch grows at the
lower current density, as the plan expects; INL has no row over mismatch.

<!-- written by flow/decision_offset.py (make decision-offset): edit the script, not this file -->
# Decision path offset over mismatch

Every figure below comes from `python3 flow/decision_offset.py`, its runs at commit b73baaa, started 2026-12-24 06:46 UTC, at tt (1.2 V, 27 C). benches/decision_offset.sp bisects the held input against the DAC output through both input buffers into the comparator, as in the macro, at the held levels VMID - span/2, VMID and VMID + span/2; mismatch comes from the kit's mismatch models, samples 1 to 40 with seeds 1 to 40, the bench's bias mirrors included. Each trial latches 386 ns after its input step, so the figure is the settled threshold; devices are silent in a transient, so it holds no noise. The netlists that signoff simulated are named in each run's folder (comparator.spice, hold_buffer_pair.spice, kit, sg13g2_inv_1.spice).

DNL and INL come from the Python model, not from a transistor run of the whole converter; the DAC's own mismatch is left out here (rows dnl_mismatch and narrow_dnl_mismatch).

## Range VMID +- 300 mV (LSB 9.375 mV, IREF 10 uA nominal)

Runs: `signoff sim crossings/decision_offset.toml decision_offset --corner tt --samples 40 --at span=0.6 -j 4 --out /work/main/build/decision_offset/span_0p6/run` (exit 1); `signoff sim signoff/delsar.toml model --corner tt --samples 0 --at span=0.6 -j 1 --out /work/main/build/decision_offset/span_0p6/model` (exit 0, its parameters model_parameters.json). 37 of 40 samples ran to the end.

| sample that did not run to its end | reason |
|---|---|
| 23 | /work/main/build/decision_offset/span_0p6/run/spec/decision_offset/tt_span_0.6_sample_23/run.log: offset_high_mv printed 0 times, expected once |
| 24 | /work/main/build/decision_offset/span_0p6/run/spec/decision_offset/tt_span_0.6_sample_24/run.log: offset_high_mv printed 0 times, expected once |
| 33 | /work/main/build/decision_offset/span_0p6/run/spec/decision_offset/tt_span_0.6_sample_33/run.log: doAnalyses: TRAN:  Timestep too small; time = 9.95753e-07, timestep = 1.25e-21: trouble with node "ibias_h" |

signoff sim printed: `decision_offset tt span=0.6 mismatch: 3 of 40 runs failed: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/decision_offset/span_0p6/run/spec/decision_offset/tt_span_0.6_sample_23/run.log`

The path's offset is the held input's excess over the DAC output at which the comparator turns; each buffer's offset is its output minus its input. Mean and sigma are of the signed values, worst is the signed value of largest magnitude, median and 95th percentile are of the magnitude.

| figure | held level V | mean mV | sigma mV | worst mV | p95 of abs mV | sigma LSB | worst LSB | p95 of abs LSB |
|---|---|---|---|---|---|---|---|---|
| path offset | 0.30 | -0.784 | 5.505 | -12.754 | 9.395 | 0.587 | -1.360 | 1.002 |
| path offset | 0.60 | -0.867 | 5.610 | -13.066 | 9.707 | 0.598 | -1.394 | 1.035 |
| path offset | 0.90 | -1.049 | 9.536 | -21.426 | 19.527 | 1.017 | -2.285 | 2.083 |
| buffers' offset difference (dac - held) | 0.30 | -1.047 | 4.713 | 9.461 | 8.433 | 0.503 | 1.009 | 0.899 |
| buffers' offset difference (dac - held) | 0.60 | -1.139 | 4.962 | -9.971 | 8.783 | 0.529 | -1.064 | 0.937 |
| buffers' offset difference (dac - held) | 0.90 | -1.657 | 8.553 | 21.731 | 16.138 | 0.912 | 2.318 | 1.721 |
| comparator's part (path - difference) | 0.30 | 0.263 | 3.121 | -5.889 | 5.170 | 0.333 | -0.628 | 0.551 |
| comparator's part (path - difference) | 0.60 | 0.271 | 2.929 | -5.775 | 5.015 | 0.312 | -0.616 | 0.535 |
| comparator's part (path - difference) | 0.90 | 0.608 | 5.057 | -10.578 | 9.067 | 0.539 | -1.128 | 0.967 |
| path offset, change over the range (high - low) |  | -0.265 | 4.689 | 10.664 | 8.406 | 0.500 | 1.138 | 0.897 |
| path offset, bow (mid - mean of low and high) |  | 0.049 | 2.172 | -4.980 | 4.328 | 0.232 | -0.531 | 0.462 |

The converter in the model (tt block parameters, noise off) with each sample's three path offsets, trimmed as a part from its own transitions:

| figure | without mismatch | median | p95 | worst | budget (p95) |
|---|---|---|---|---|---|
| DNL, codes 1 to 62, LSB | 0.004 | 0.008 | 0.020 | 0.023 | under 0.8 |
| INL, 63 transitions against ideal, LSB | 0.107 | 0.146 | 0.496 | 0.631 | under 0.5 |

Budget: met in this range, over the 37 of 40 samples that ran to the end.

| seed | path 0.30 V mV | path 0.60 V mV | path 0.90 V mV | buffers' difference at mid mV | DNL LSB | INL LSB |
|---|---|---|---|---|---|---|
| 1 | -0.684 | -0.566 | -5.488 | 0.096 | 0.008 | 0.146 |
| 2 | 3.066 | 3.652 | 5.566 | 4.599 | 0.008 | 0.178 |
| 3 | -8.652 | -8.574 | -8.926 | -3.451 | 0.004 | 0.088 |
| 4 | -4.316 | -4.199 | -5.332 | -3.046 | 0.004 | 0.045 |
| 5 | -7.090 | -6.465 | -10.488 | -5.863 | 0.008 | 0.127 |
| 6 | -8.770 | -8.105 | -11.660 | -4.968 | 0.004 | 0.104 |
| 7 | 5.176 | 5.059 | 4.707 | 3.854 | 0.004 | 0.096 |
| 8 | 5.840 | 5.488 | 6.934 | 2.467 | 0.008 | 0.201 |
| 9 | 4.551 | 4.121 | 7.676 | 1.482 | 0.012 | 0.314 |
| 10 | -3.770 | -4.824 | -4.707 | -7.326 | 0.008 | 0.170 |
| 11 | 2.402 | 3.145 | 6.348 | 5.521 | 0.012 | 0.236 |
| 12 | -8.145 | -8.379 | -9.629 | -7.732 | 0.004 | 0.057 |
| 13 | 6.934 | 7.285 | 14.785 | 2.827 | 0.020 | 0.482 |
| 14 | -0.332 | -0.605 | 0.410 | -4.440 | 0.008 | 0.174 |
| 15 | 8.770 | 9.121 | 19.434 | 9.916 | 0.023 | 0.631 |
| 16 | -11.895 | -12.051 | -21.426 | -8.499 | 0.012 | 0.357 |
| 17 | -1.855 | -1.543 | -1.777 | -1.627 | 0.004 | 0.080 |
| 18 | 6.855 | 7.363 | 14.668 | 2.375 | 0.016 | 0.463 |
| 19 | 2.402 | 2.832 | 1.270 | 4.356 | 0.004 | 0.010 |
| 20 | -1.699 | -2.363 | -6.816 | -5.083 | 0.004 | 0.084 |
| 21 | -1.621 | -1.191 | 3.145 | 3.460 | 0.012 | 0.311 |
| 22 | -2.363 | -2.441 | -6.230 | 3.334 | 0.004 | 0.080 |
| 25 | 3.340 | 2.832 | 3.105 | 4.282 | 0.008 | 0.146 |
| 26 | -4.941 | -5.371 | -11.309 | -4.076 | 0.008 | 0.170 |
| 27 | -5.176 | -6.113 | -12.598 | -8.135 | 0.008 | 0.170 |
| 28 | -12.754 | -13.066 | -19.902 | -9.971 | 0.008 | 0.221 |
| 29 | -1.934 | -3.496 | -7.324 | -8.306 | 0.004 | 0.006 |
| 30 | -1.973 | -1.934 | 0.371 | -3.402 | 0.008 | 0.225 |
| 31 | -1.973 | -2.637 | -2.559 | -5.157 | 0.008 | 0.146 |
| 32 | -1.074 | -1.152 | -0.684 | -1.708 | 0.008 | 0.135 |
| 34 | -4.004 | -3.535 | -3.965 | -6.492 | 0.004 | 0.064 |
| 35 | 5.137 | 4.941 | 13.262 | 0.370 | 0.020 | 0.553 |
| 36 | 0.215 | -0.215 | -0.801 | 1.498 | 0.004 | 0.100 |
| 37 | -1.738 | -2.402 | -6.543 | -0.410 | 0.004 | 0.068 |
| 38 | 6.895 | 6.738 | 13.145 | 2.987 | 0.016 | 0.447 |
| 39 | -0.879 | -0.840 | -3.770 | -0.973 | 0.004 | 0.045 |
| 40 | 7.051 | 7.402 | 8.301 | 5.111 | 0.008 | 0.135 |

## Range VMID +- 150 mV (LSB 4.688 mV, IREF 5 uA nominal)

Runs: `signoff sim crossings/decision_offset.toml decision_offset --corner tt --samples 40 --at span=0.3 -j 4 --out /work/main/build/decision_offset/span_0p3/run` (exit 1); `signoff sim signoff/delsar.toml model --corner tt --samples 0 --at span=0.3 -j 1 --out /work/main/build/decision_offset/span_0p3/model` (exit 0, its parameters model_parameters.json). 39 of 40 samples ran to the end.

| sample that did not run to its end | reason |
|---|---|
| 21 | /work/main/build/decision_offset/span_0p3/run/spec/decision_offset/tt_span_0.3_sample_21/run.log: offset_high_mv printed 0 times, expected once |

signoff sim printed: `decision_offset tt span=0.3 mismatch: 1 of 40 runs failed: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/decision_offset/span_0p3/run/spec/decision_offset/tt_span_0.3_sample_21/run.log`

The path's offset is the held input's excess over the DAC output at which the comparator turns; each buffer's offset is its output minus its input. Mean and sigma are of the signed values, worst is the signed value of largest magnitude, median and 95th percentile are of the magnitude.

| figure | held level V | mean mV | sigma mV | worst mV | p95 of abs mV | sigma LSB | worst LSB | p95 of abs LSB |
|---|---|---|---|---|---|---|---|---|
| path offset | 0.45 | -0.518 | 6.641 | -14.277 | 11.340 | 1.417 | -3.046 | 2.419 |
| path offset | 0.60 | -0.537 | 6.624 | -14.316 | 11.238 | 1.413 | -3.054 | 2.398 |
| path offset | 0.75 | -0.537 | 6.726 | -14.473 | 11.367 | 1.435 | -3.088 | 2.425 |
| buffers' offset difference (dac - held) | 0.45 | -0.913 | 4.923 | -9.971 | 8.466 | 1.050 | -2.127 | 1.806 |
| buffers' offset difference (dac - held) | 0.60 | -0.935 | 4.975 | -10.094 | 8.562 | 1.061 | -2.153 | 1.827 |
| buffers' offset difference (dac - held) | 0.75 | -0.960 | 5.063 | 10.355 | 8.768 | 1.080 | 2.209 | 1.871 |
| comparator's part (path - difference) | 0.45 | 0.394 | 4.557 | -9.384 | 8.156 | 0.972 | -2.002 | 1.740 |
| comparator's part (path - difference) | 0.60 | 0.398 | 4.464 | -9.268 | 7.899 | 0.952 | -1.977 | 1.685 |
| comparator's part (path - difference) | 0.75 | 0.423 | 4.518 | -9.428 | 7.959 | 0.964 | -2.011 | 1.698 |
| path offset, change over the range (high - low) |  | -0.019 | 0.227 | -0.547 | 0.402 | 0.048 | -0.117 | 0.086 |
| path offset, bow (mid - mean of low and high) |  | -0.010 | 0.075 | -0.156 | 0.139 | 0.016 | -0.033 | 0.030 |

The converter in the model (tt block parameters, noise off) with each sample's three path offsets, trimmed as a part from its own transitions:

| figure | without mismatch | median | p95 | worst | budget (p95) |
|---|---|---|---|---|---|
| DNL, codes 1 to 62, LSB | 0.008 | 0.008 | 0.008 | 0.008 | under 0.8 |
| INL, 63 transitions against ideal, LSB | 0.182 | 0.182 | 0.213 | 0.217 | under 0.5 |

Budget: met in this range, over the 39 of 40 samples that ran to the end.

| seed | path 0.45 V mV | path 0.60 V mV | path 0.75 V mV | buffers' difference at mid mV | DNL LSB | INL LSB |
|---|---|---|---|---|---|---|
| 1 | -0.176 | -0.215 | -0.332 | -0.283 | 0.008 | 0.178 |
| 2 | 3.340 | 3.457 | 3.535 | 4.335 | 0.008 | 0.178 |
| 3 | -11.113 | -10.996 | -11.113 | -3.427 | 0.008 | 0.158 |
| 4 | -6.777 | -6.621 | -6.582 | -2.961 | 0.008 | 0.170 |
| 5 | -6.074 | -5.996 | -6.035 | -6.430 | 0.008 | 0.174 |
| 6 | -10.098 | -9.902 | -9.902 | -4.984 | 0.008 | 0.162 |
| 7 | 4.121 | 4.082 | 4.082 | 3.777 | 0.008 | 0.189 |
| 8 | 10.566 | 10.332 | 10.371 | 2.461 | 0.008 | 0.213 |
| 9 | 5.879 | 5.762 | 5.840 | 1.891 | 0.008 | 0.205 |
| 10 | -1.816 | -2.090 | -2.207 | -7.010 | 0.008 | 0.197 |
| 11 | 2.676 | 2.832 | 2.949 | 5.311 | 0.008 | 0.178 |
| 12 | -10.176 | -10.176 | -10.254 | -7.622 | 0.008 | 0.178 |
| 13 | 8.027 | 8.066 | 8.301 | 2.624 | 0.008 | 0.201 |
| 14 | 2.910 | 2.754 | 2.754 | -4.519 | 0.008 | 0.197 |
| 15 | 7.871 | 8.027 | 8.262 | 10.031 | 0.008 | 0.193 |
| 16 | -13.379 | -13.418 | -13.652 | -8.399 | 0.008 | 0.162 |
| 17 | -3.496 | -3.379 | -3.340 | -1.528 | 0.008 | 0.178 |
| 18 | 10.059 | 10.098 | 10.449 | 1.951 | 0.008 | 0.213 |
| 19 | 2.363 | 2.441 | 2.402 | 4.274 | 0.008 | 0.174 |
| 20 | -1.504 | -1.660 | -1.777 | -4.950 | 0.008 | 0.186 |
| 22 | -5.957 | -5.879 | -6.035 | 3.389 | 0.008 | 0.158 |
| 23 | 3.105 | 3.105 | 3.223 | 1.909 | 0.008 | 0.193 |
| 24 | -5.020 | -4.902 | -4.902 | -0.673 | 0.008 | 0.170 |
| 25 | 2.910 | 2.832 | 2.754 | 4.547 | 0.008 | 0.182 |
| 26 | -7.207 | -7.246 | -7.402 | -4.100 | 0.008 | 0.170 |
| 27 | -4.434 | -4.707 | -4.941 | -8.175 | 0.008 | 0.186 |
| 28 | -14.277 | -14.316 | -14.473 | -10.094 | 0.008 | 0.170 |
| 29 | -2.051 | -2.402 | -2.598 | -8.043 | 0.008 | 0.197 |
| 30 | -0.293 | -0.332 | -0.215 | -3.483 | 0.008 | 0.201 |
| 31 | -0.215 | -0.410 | -0.488 | -4.916 | 0.008 | 0.193 |
| 32 | -1.582 | -1.582 | -1.582 | -1.711 | 0.008 | 0.182 |
| 33 | 8.535 | 8.535 | 8.574 | 7.399 | 0.008 | 0.189 |
| 34 | -2.598 | -2.520 | -2.402 | -6.600 | 0.008 | 0.189 |
| 35 | 7.480 | 7.402 | 7.637 | 0.360 | 0.008 | 0.217 |
| 36 | -3.027 | -2.988 | -3.027 | 2.145 | 0.008 | 0.174 |
| 37 | -3.574 | -3.691 | -3.887 | -0.005 | 0.008 | 0.174 |
| 38 | 8.496 | 8.418 | 8.613 | 2.779 | 0.008 | 0.209 |
| 39 | -1.543 | -1.543 | -1.543 | -0.769 | 0.008 | 0.182 |
| 40 | 7.832 | 7.871 | 7.988 | 5.029 | 0.008 | 0.193 |

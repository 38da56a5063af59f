<!-- written by flow/decision_offset.py (make decision-offset): edit the script, not this file -->
# Decision path offset over mismatch

Every figure below comes from `python3 flow/decision_offset.py`, its runs at commit 388ad83, started 2026-12-24 15:00 UTC, at tt (1.2 V, 27 C). benches/decision_offset.sp bisects the held input against the DAC output through both input buffers into the comparator, as in the macro, at the held levels VMID - span/2, VMID and VMID + span/2; mismatch comes from the kit's mismatch models, samples 1 to 40 with seeds 1 to 40, the bench's bias mirrors included. Each trial latches 386 ns after its input step, so the figure is the settled threshold; devices are silent in a transient, so it holds no noise. The netlists that signoff simulated are named in each run's folder (comparator.spice, hold_buffer_pair.spice, kit, sg13g2_inv_1.spice).

DNL and INL come from the Python model, not from a transistor run of the whole converter; the DAC's own mismatch is left out here (rows dnl_mismatch and narrow_dnl_mismatch).

## Range VMID +- 300 mV (LSB 9.375 mV, IREF 10 uA nominal)

Runs: `signoff sim crossings/decision_offset.toml decision_offset --corner tt --samples 40 --at span=0.6 -j 3 --out /work/main/build/decision_offset/span_0p6/run` (exit 0); `signoff sim signoff/delsar.toml model --corner tt --samples 0 --at span=0.6 -j 1 --out /work/main/build/decision_offset/span_0p6/model` (exit 0, its parameters model_parameters.json). 40 of 40 samples ran to the end.

The path's offset is the held input's excess over the DAC output at which the comparator turns; each buffer's offset is its output minus its input. Mean and sigma are of the signed values, worst is the signed value of largest magnitude, median and 95th percentile are of the magnitude.

| figure | held level V | mean mV | sigma mV | worst mV | p95 of abs mV | sigma LSB | worst LSB | p95 of abs LSB |
|---|---|---|---|---|---|---|---|---|
| path offset | 0.30 | -1.327 | 5.723 | -14.980 | 10.137 | 0.610 | -1.598 | 1.081 |
| path offset | 0.60 | -1.375 | 5.786 | -15.137 | 10.496 | 0.617 | -1.615 | 1.120 |
| path offset | 0.90 | -2.235 | 9.067 | -22.871 | 16.115 | 0.967 | -2.440 | 1.719 |
| buffers' offset difference (dac - held) | 0.30 | -0.759 | 4.738 | 9.450 | 8.253 | 0.505 | 1.008 | 0.880 |
| buffers' offset difference (dac - held) | 0.60 | -0.845 | 4.963 | -9.969 | 8.570 | 0.529 | -1.063 | 0.914 |
| buffers' offset difference (dac - held) | 0.90 | -1.287 | 8.364 | 21.550 | 16.201 | 0.892 | 2.299 | 1.728 |
| comparator's part (path - difference) | 0.30 | -0.569 | 3.332 | -8.438 | 6.454 | 0.355 | -0.900 | 0.688 |
| comparator's part (path - difference) | 0.60 | -0.530 | 3.106 | -7.686 | 5.685 | 0.331 | -0.820 | 0.606 |
| comparator's part (path - difference) | 0.90 | -0.949 | 5.101 | 12.591 | 9.587 | 0.544 | 1.343 | 1.023 |
| path offset, change over the range (high - low) |  | -0.908 | 4.120 | 9.336 | 7.908 | 0.439 | 0.996 | 0.844 |
| path offset, bow (mid - mean of low and high) |  | 0.406 | 1.886 | -4.316 | 3.399 | 0.201 | -0.460 | 0.363 |

The converter in the model (tt block parameters, noise off) with each sample's three path offsets, trimmed as a part from its own transitions:

| figure | without mismatch | median | p95 | worst | budget (p95) |
|---|---|---|---|---|---|
| DNL, codes 1 to 62, LSB | 0.004 | 0.008 | 0.012 | 0.020 | under 0.8 |
| INL, 63 transitions against ideal, LSB | 0.111 | 0.133 | 0.344 | 0.561 | under 0.5 |

Budget: met in this range, over the 40 of 40 samples that ran to the end.

| seed | path 0.30 V mV | path 0.60 V mV | path 0.90 V mV | buffers' difference at mid mV | DNL LSB | INL LSB |
|---|---|---|---|---|---|---|
| 1 | 1.270 | 1.465 | -1.270 | 0.096 | 0.004 | 0.037 |
| 2 | 5.332 | 5.879 | 8.184 | 4.600 | 0.008 | 0.197 |
| 3 | -2.168 | -2.480 | 1.699 | -3.452 | 0.012 | 0.342 |
| 4 | -4.980 | -5.254 | -9.355 | -3.047 | 0.004 | 0.084 |
| 5 | -5.293 | -4.551 | -7.793 | -5.862 | 0.004 | 0.096 |
| 6 | -4.512 | -4.160 | -5.879 | -4.969 | 0.004 | 0.002 |
| 7 | 11.621 | 11.387 | 14.590 | 3.851 | 0.012 | 0.287 |
| 8 | 0.918 | 1.660 | 0.957 | 2.466 | 0.004 | 0.033 |
| 9 | 4.629 | 3.535 | 6.426 | 1.482 | 0.012 | 0.314 |
| 10 | -9.707 | -10.449 | -15.645 | -7.325 | 0.004 | 0.115 |
| 11 | 4.629 | 5.215 | 9.277 | 5.522 | 0.012 | 0.287 |
| 12 | -3.574 | -3.926 | -0.996 | -7.733 | 0.012 | 0.279 |
| 13 | -1.113 | -0.645 | 0.723 | 2.826 | 0.008 | 0.158 |
| 14 | -4.980 | -4.941 | -5.723 | -4.440 | 0.004 | 0.068 |
| 15 | 6.035 | 6.387 | 15.371 | 9.915 | 0.020 | 0.561 |
| 16 | -7.910 | -8.652 | -16.152 | -8.499 | 0.008 | 0.232 |
| 17 | -2.207 | -3.027 | -3.926 | -1.627 | 0.004 | 0.107 |
| 18 | -2.129 | -1.270 | -2.637 | 2.372 | 0.004 | 0.006 |
| 19 | 1.777 | 2.402 | 0.254 | 4.356 | 0.004 | 0.033 |
| 20 | -0.918 | -1.855 | -6.230 | -5.083 | 0.004 | 0.064 |
| 21 | 0.996 | 1.504 | 7.168 | 3.459 | 0.016 | 0.377 |
| 22 | 5.996 | 5.488 | 7.754 | 3.335 | 0.012 | 0.252 |
| 23 | -4.160 | -3.027 | -2.910 | 2.030 | 0.004 | 0.057 |
| 24 | -1.660 | -1.309 | -2.129 | -0.787 | 0.004 | 0.049 |
| 25 | 8.965 | 8.301 | 10.332 | 4.280 | 0.012 | 0.248 |
| 26 | 2.246 | 1.465 | -0.918 | -4.078 | 0.004 | 0.029 |
| 27 | -5.176 | -6.035 | -12.676 | -8.135 | 0.008 | 0.182 |
| 28 | -14.980 | -15.137 | -22.871 | -9.969 | 0.012 | 0.275 |
| 29 | -8.418 | -9.277 | -16.113 | -8.303 | 0.008 | 0.193 |
| 30 | -6.035 | -5.957 | -7.598 | -3.403 | 0.004 | 0.021 |
| 31 | -3.574 | -4.473 | -5.723 | -5.157 | 0.004 | 0.092 |
| 32 | -10.059 | -9.395 | -13.574 | -1.709 | 0.008 | 0.139 |
| 33 | 6.582 | 6.543 | 7.090 | 7.095 | 0.008 | 0.139 |
| 34 | -8.926 | -8.379 | -12.090 | -6.491 | 0.004 | 0.107 |
| 35 | -0.996 | -0.684 | 2.480 | 0.369 | 0.012 | 0.256 |
| 36 | -1.582 | -2.793 | -5.918 | 1.500 | 0.004 | 0.014 |
| 37 | -5.840 | -5.996 | -12.168 | -0.409 | 0.008 | 0.197 |
| 38 | 3.535 | 3.613 | 7.637 | 2.986 | 0.012 | 0.311 |
| 39 | -1.699 | -1.855 | -5.801 | -0.972 | 0.004 | 0.084 |
| 40 | 4.980 | 5.684 | 6.738 | 5.111 | 0.008 | 0.127 |

## Range VMID +- 150 mV (LSB 4.688 mV, IREF 5 uA nominal)

Runs: `signoff sim crossings/decision_offset.toml decision_offset --corner tt --samples 40 --at span=0.3 -j 3 --out /work/main/build/decision_offset/span_0p3/run` (exit 0); `signoff sim signoff/delsar.toml model --corner tt --samples 0 --at span=0.3 -j 1 --out /work/main/build/decision_offset/span_0p3/model` (exit 0, its parameters model_parameters.json). 40 of 40 samples ran to the end.

The path's offset is the held input's excess over the DAC output at which the comparator turns; each buffer's offset is its output minus its input. Mean and sigma are of the signed values, worst is the signed value of largest magnitude, median and 95th percentile are of the magnitude.

| figure | held level V | mean mV | sigma mV | worst mV | p95 of abs mV | sigma LSB | worst LSB | p95 of abs LSB |
|---|---|---|---|---|---|---|---|---|
| path offset | 0.45 | -1.922 | 7.378 | -18.184 | 14.809 | 1.574 | -3.879 | 3.159 |
| path offset | 0.60 | -1.916 | 7.313 | -18.105 | 14.498 | 1.560 | -3.863 | 3.093 |
| path offset | 0.75 | -1.933 | 7.381 | -18.262 | 14.506 | 1.575 | -3.896 | 3.095 |
| buffers' offset difference (dac - held) | 0.45 | -0.807 | 4.905 | -9.970 | 8.385 | 1.046 | -2.127 | 1.789 |
| buffers' offset difference (dac - held) | 0.60 | -0.827 | 4.958 | -10.093 | 8.479 | 1.058 | -2.153 | 1.809 |
| buffers' offset difference (dac - held) | 0.75 | -0.847 | 5.048 | 10.349 | 8.685 | 1.077 | 2.208 | 1.853 |
| comparator's part (path - difference) | 0.45 | -1.115 | 5.432 | -13.000 | 10.931 | 1.159 | -2.773 | 2.332 |
| comparator's part (path - difference) | 0.60 | -1.089 | 5.311 | 12.706 | 10.631 | 1.133 | 2.711 | 2.268 |
| comparator's part (path - difference) | 0.75 | -1.086 | 5.351 | 12.896 | 10.728 | 1.142 | 2.751 | 2.289 |
| path offset, change over the range (high - low) |  | -0.011 | 0.270 | 0.586 | 0.430 | 0.058 | 0.125 | 0.092 |
| path offset, bow (mid - mean of low and high) |  | 0.011 | 0.081 | -0.215 | 0.138 | 0.017 | -0.046 | 0.029 |

The converter in the model (tt block parameters, noise off) with each sample's three path offsets, trimmed as a part from its own transitions:

| figure | without mismatch | median | p95 | worst | budget (p95) |
|---|---|---|---|---|---|
| DNL, codes 1 to 62, LSB | 0.008 | 0.008 | 0.008 | 0.008 | under 0.8 |
| INL, 63 transitions against ideal, LSB | 0.186 | 0.182 | 0.209 | 0.229 | under 0.5 |

Budget: met in this range, over the 40 of 40 samples that ran to the end.

| seed | path 0.45 V mV | path 0.60 V mV | path 0.75 V mV | buffers' difference at mid mV | DNL LSB | INL LSB |
|---|---|---|---|---|---|---|
| 1 | 1.855 | 1.855 | 1.895 | -0.281 | 0.008 | 0.189 |
| 2 | 6.230 | 6.348 | 6.465 | 4.336 | 0.008 | 0.182 |
| 3 | -1.348 | -1.426 | -1.387 | -3.423 | 0.008 | 0.197 |
| 4 | -5.762 | -5.801 | -5.957 | -2.958 | 0.008 | 0.170 |
| 5 | -6.855 | -6.699 | -6.621 | -6.431 | 0.008 | 0.174 |
| 6 | -5.488 | -5.410 | -5.332 | -4.986 | 0.008 | 0.182 |
| 7 | 16.738 | 16.465 | 16.621 | 3.758 | 0.008 | 0.229 |
| 8 | 1.582 | 1.699 | 1.738 | 2.454 | 0.008 | 0.174 |
| 9 | 6.465 | 6.152 | 6.074 | 1.890 | 0.008 | 0.205 |
| 10 | -11.465 | -11.543 | -11.777 | -7.011 | 0.008 | 0.166 |
| 11 | 7.090 | 7.129 | 7.285 | 5.314 | 0.008 | 0.197 |
| 12 | -2.988 | -3.066 | -2.988 | -7.624 | 0.008 | 0.197 |
| 13 | -2.637 | -2.520 | -2.520 | 2.617 | 0.008 | 0.174 |
| 14 | -4.473 | -4.512 | -4.512 | -4.524 | 0.008 | 0.186 |
| 15 | 6.230 | 6.348 | 6.543 | 10.030 | 0.008 | 0.193 |
| 16 | -8.223 | -8.418 | -8.652 | -8.397 | 0.008 | 0.182 |
| 17 | -3.535 | -3.691 | -3.809 | -1.529 | 0.008 | 0.189 |
| 18 | -3.926 | -3.691 | -3.691 | 1.941 | 0.008 | 0.158 |
| 19 | -2.480 | -2.207 | -2.168 | 4.266 | 0.008 | 0.162 |
| 20 | -0.371 | -0.566 | -0.762 | -4.952 | 0.008 | 0.186 |
| 21 | -2.129 | -1.895 | -1.699 | 3.443 | 0.008 | 0.182 |
| 22 | 10.449 | 10.254 | 10.293 | 3.399 | 0.008 | 0.209 |
| 23 | -9.004 | -8.574 | -8.418 | 1.900 | 0.008 | 0.154 |
| 24 | -3.848 | -3.691 | -3.652 | -0.673 | 0.008 | 0.170 |
| 25 | 9.238 | 9.082 | 9.043 | 4.548 | 0.008 | 0.193 |
| 26 | 6.738 | 6.426 | 6.387 | -4.097 | 0.008 | 0.209 |
| 27 | -5.566 | -5.762 | -5.918 | -8.173 | 0.008 | 0.189 |
| 28 | -18.184 | -18.105 | -18.262 | -10.093 | 0.008 | 0.158 |
| 29 | -10.566 | -10.684 | -10.918 | -8.041 | 0.008 | 0.170 |
| 30 | -6.738 | -6.699 | -6.777 | -3.487 | 0.008 | 0.174 |
| 31 | -2.871 | -3.105 | -3.262 | -4.914 | 0.008 | 0.189 |
| 32 | -14.707 | -14.395 | -14.395 | -1.718 | 0.008 | 0.150 |
| 33 | 7.559 | 7.520 | 7.559 | 7.400 | 0.008 | 0.189 |
| 34 | -10.879 | -10.723 | -10.762 | -6.601 | 0.008 | 0.162 |
| 35 | -3.691 | -3.535 | -3.457 | 0.352 | 0.008 | 0.174 |
| 36 | -5.332 | -5.449 | -5.723 | 2.148 | 0.008 | 0.166 |
| 37 | -9.863 | -9.785 | -9.980 | -0.004 | 0.008 | 0.154 |
| 38 | 1.621 | 1.699 | 1.816 | 2.774 | 0.008 | 0.189 |
| 39 | -1.309 | -1.387 | -1.504 | -0.769 | 0.008 | 0.178 |
| 40 | 5.566 | 5.723 | 5.879 | 5.029 | 0.008 | 0.182 |

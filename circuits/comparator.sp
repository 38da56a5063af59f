.subckt comparator AVDD AVSS INP INN LAT OUTP OUTN IBIAS PD

* bias
XMB0 IBIAS IBIAS AVSS AVSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reference, long for matching
XMB1 bias_p IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of IBIAS into the pmos reference
XMB2 bias_p bias_p switched AVDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pmos reference at 1.25 uA, mirrored into the tails
XMB3 cascode bias_p switched AVDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ quarter of IBIAS
XMB4 cascode cascode AVSS AVSS sg13_lv_nmos w=0.2u l=6u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ narrow and long: vgs sits a drain margin above the sinks

* power-down
* the analog core hangs from one header, because the long nmos mirrors leak tens of nA when hot
XMH switched PD AVDD AVDD sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 20 mV drop at 14 uA, slow; l=0.3u leaks a tenth of minimum length
XMP0 pd_b PD AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum-size power-down switches
XMP1 pd_b PD AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 IBIAS PD AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP3 cascode PD AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4 bias_p pd_b switched AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* preamp, nmos pair
XM1 pre_n INP tail_n AVSS sg13_lv_nmos w=6u l=0.9u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2 uA at the w/l of 2u/0.3u (weak inversion, gm/id about 24); nine times its area: the pair alone gave 7.1 mV of offset sigma at 2u/0.3u, and the buffers drive its gate
XM2 pre_p INN tail_n AVSS sg13_lv_nmos w=6u l=0.9u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM3 tail_n IBIAS AVSS AVSS sg13_lv_nmos w=3.2u l=2u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ 4 uA

* preamp, pmos pair folded into the same loads
XM4 fold_n INP tail_p tail_p sg13_lv_pmos w=12u l=0.9u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 2 uA at the w/l of 4u/0.3u (gm/id about 21), nine times its area against offset; body on source keeps vsg low at the top of the range
XM5 fold_p INN tail_p tail_p sg13_lv_pmos w=12u l=0.9u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM6 tail_p bias_p switched AVDD sg13_lv_pmos w=6.4u l=1u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u $ 4 uA
XM7 fold_n IBIAS AVSS AVSS sg13_lv_nmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 3 uA, 1 uA above half the pmos tail; the length of the diode XMB0, so the ratio holds
XM8 fold_p IBIAS AVSS AVSS sg13_lv_nmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XM9 pre_n cascode fold_n AVSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ folding cascode; l=0.5u keeps its output resistance well above the 55 kohm load
XM10 pre_p cascode fold_p AVSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* preamp loads
XR1 switched pre_n AVSS rppd w=0.5u l=108u b=0 $ 55 kohm: gain 4 with both pairs on
XR2 switched pre_p AVSS rppd w=0.5u l=108u b=0
XC1 pre_n AVSS cap_cmim w=11.3u l=11.3u $ 200 fF: bandwidth and noise limit, 11 ns against a 391 ns track; at 100 fF the input buffers' noise took the decision path to 0.53 mV rms
XC2 pre_p AVSS cap_cmim w=11.3u l=11.3u

* followers
XM11 switched pre_p follow_p AVSS sg13_lv_nmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ narrow: large vgs sets the latch pair's vsg; four times the area of 0.3u/2u, since its vgs mismatch reaches the latch undivided
XM12 switched pre_n follow_n AVSS sg13_lv_nmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM13 follow_p IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.25 uA; the length of the diode XMB0, so the ratio holds
XM14 follow_n IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3 follow_p AVSS cap_cmim w=5u l=5u $ 38 fF: limits the followers' noise band
XC4 follow_n AVSS cap_cmim w=5u l=5u

* latch
XM15 latch_tail bias_p switched AVDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2.5 uA
XM16 latch_p follow_n latch_tail latch_tail sg13_lv_pmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ latch input pair driven by the followers; four times the area of 2u/0.3u against offset
XM17 latch_n follow_p latch_tail latch_tail sg13_lv_pmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM18 latch_p latch_n AVSS AVSS sg13_lv_nmos w=0.4u l=1u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ lower gm than the input pair, so the reset noise counts less
XM19 latch_n latch_p AVSS AVSS sg13_lv_nmos w=0.4u l=1u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM20 latch_p short latch_n AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset while LAT is low
XM21 latch_p latch_n head AVDD sg13_lv_pmos w=0.2u l=2u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ weak: full swing after the nmos pair has decided
XM22 latch_n latch_p head AVDD sg13_lv_pmos w=0.2u l=2u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XM23 head short switched AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ cuts the weak pmos pair while the latch is shorted
* no capacitor of their own on latch_p and latch_n: their drawn wiring gives each about 17 fF
* (extracted), more than the 14 fF that XC5 and XC6 gave against reset noise; with both, the
* decision at 0.5 mV and 1.25 uA of bias took over 20 ns at tt

* latch timing
* logic pmos at l=0.3u: minimum length leaks 2.5 nA/um at fast, 70 C
* the short follows LAT by three gates, so the gated set and reset are off before it
XM24 lat_b LAT AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM25 lat_b LAT AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM26 lat_d lat_b AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM27 lat_d lat_b AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM28 short lat_d AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM29 short lat_d AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gated set and reset
XM30 set_b LAT AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gated set and reset and the sr latch: minimum logic sizes, loads are a few fF
XM31 set_b latch_p AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* LAT gates the upper nmos and the latch node the lower: with the latch node's device on top, the
* inner node kept its last decision (0.14 or 0.40 V, slow) until the next LAT edge coupled it
* through that device's gate capacitance into the latch: offset -0.74 mV after a low decision and
* +0.37 mV after a high one (comparator bench by bisection, extracted, slow, 0.3 V, 1.25 uA)
XM32 set_b LAT set_s AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM33 set_s latch_p AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM34 reset_b LAT AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM35 reset_b latch_n AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM36 reset_b LAT reset_s AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM37 reset_s latch_n AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output sr latch
XM38 OUTP set_b AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM39 OUTP OUTN AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM40 OUTP OUTN outp_s AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM41 outp_s set_b AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM42 OUTN reset_b AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM43 OUTN OUTP AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM44 OUTN OUTP outn_s AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM45 outn_s reset_b outn_t AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* power-down sets OUTN, so the latch never rests metastable with LAT held low
XM46 OUTN pd_b AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM47 outn_t pd_b AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends comparator

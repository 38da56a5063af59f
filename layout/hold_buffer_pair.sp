hold buffer pair alone: systematic offset difference of the extracted pair under DAC-like steps
* both buffers biased as in the second range, 1.25 uA each into IBIAS from a pmos mirror, each
* output on its own feedback input and on one input of the comparator, as in the top; both inputs
* follow the same steps, one every 586 ns, held at 0.3, 0.6 and 0.9 V; the figure is the largest
* difference of the two outputs 300 ns after each step, where the latch decides
.csparam vddc={vdd}
.options method=gear reltol=1e-4

vdd AVDD 0 {vdd}
vpd PD 0 0
vlat LAT 0 0
iref mirror 0 1.25u
xmr mirror mirror AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1 IBIAS1 mirror AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 IBIAS2 mirror AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc IBC mirror AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the DAC-like input through 1 kohm to both buffers
vin src 0 pwl(0 0.6 586n 0.6 587n 0.3 1172n 0.3 1173n 0.6 1758n 0.6 1759n 0.9 2344n 0.9
+ 2345n 0.3 2930n 0.3 2931n 0.9 3516n 0.9 3517n 0.6)
rin src IN 1k noisy=0

xpair AVDD 0 IN OUT1 OUT1 IBIAS1 IN OUT2 OUT2 IBIAS2 PD hold_buffer_pair
.include $ROOT/circuits/comparator.sp
xcmp AVDD 0 OUT1 OUT2 LAT CMP CMPB IBC PD comparator
cw_out1 OUT1 0 20f
cw_out2 OUT2 0 20f

.control
save v(IN) v(OUT1) v(OUT2)
tran 1n 3.83u
let dif = v(out1) - v(out2)
* a sentinel that no difference takes marks a missed measure, which stops the run
let worst = 0
let k = 1
while k le 6
  let t = 586e-9*k + 300e-9
  let d = -1
  meas tran d find dif at=$&t
  if d = -1
    echo "hold_buffer_pair: no output at $&t s"
    quit 1
  end
  let dmv = d*1e3
  echo "step $&k: OUT1 - OUT2 = $&dmv mV"
  if abs(d) gt worst
    let worst = abs(d)
  end
  let k = k + 1
end
let offset_difference_mv = worst*1e3
echo "offset_difference_mv = $&offset_difference_mv"
.endc
.end

sar_ctrl on transistors: power-down release and two conversions with a fixed comparator pattern

.param period=390.625n
.csparam vddc={vdd}
.csparam half={period/2}

VDVDD DVDD 0 {vdd}
VDVSS DVSS 0 0

* CLK rises at period/4 + k period; PD falls at 2.55 periods, so R5 is the edge at 3.25 periods
VCLKIN clock_in 0 PULSE({vdd} 0 {period/4-1n} 2n 2n {period/2-2n} {period})
VPDIN power_down_in 0 PULSE(0 {vdd} {2.55*period-1n} 2n 2n 1 2)
XCLOCK CLK clock_in DVDD DVSS sg13g2_inv_1
XPOWERDOWN PD power_down_in DVDD DVSS sg13g2_inv_1

* a decision settles 20 ns after its latch edge and holds to the next one;
* first conversion sign +1, b4 to b0 = 1 0 1 1 0, r = 1 (code 55),
* second conversion sign -1 with the same bits (code 9)
VCMP CMP 0 PWL(0 0
+ {13.25*period+20n} 0 {13.25*period+21n} {vdd}
+ {16.75*period+20n} {vdd} {16.75*period+21n} 0
+ {18.25*period+20n} 0 {18.25*period+21n} {vdd}
+ {21.25*period+20n} {vdd} {21.25*period+21n} 0
+ {22.75*period+20n} 0 {22.75*period+21n} {vdd}
+ {29.25*period+20n} {vdd} {29.25*period+21n} 0
+ {32.75*period+20n} 0 {32.75*period+21n} {vdd}
+ {34.25*period+20n} {vdd} {34.25*period+21n} 0
+ {37.25*period+20n} 0 {37.25*period+21n} {vdd}
+ {38.75*period+20n} {vdd} {38.75*period+21n} 0)

XCONTROLLER CLK PD CMP LAT TRK PEN0 PEN1 PEN2 PEN3 PEN4 PEN5 NEN0 NEN1 NEN2 NEN3 NEN4 NEN5
+ D0 D1 D2 D3 D4 D5 DV DVDD DVSS sar_ctrl

* estimated wire loads of the outputs
cw_lat LAT 0 10f
cw_trk TRK 0 10f
cw_dv DV 0 10f
cw_pen0 PEN0 0 10f
cw_pen1 PEN1 0 10f
cw_pen2 PEN2 0 10f
cw_pen3 PEN3 0 10f
cw_pen4 PEN4 0 10f
cw_pen5 PEN5 0 10f
cw_nen0 NEN0 0 10f
cw_nen1 NEN1 0 10f
cw_nen2 NEN2 0 10f
cw_nen3 NEN3 0 10f
cw_nen4 NEN4 0 10f
cw_nen5 NEN5 0 10f
cw_d0 D0 0 10f
cw_d1 D1 0 10f
cw_d2 D2 0 10f
cw_d3 D3 0 10f
cw_d4 D4 0 10f
cw_d5 D5 0 10f

.control
save v(lat) v(trk) v(dv) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
save v(pen0) v(pen1) v(pen2) v(pen3) v(pen4) v(pen5) v(nen0) v(nen1) v(nen2) v(nen3) v(nen4) v(nen5)
tran 10n 16.05u
let threshold = vddc / 2

* expected outputs at sample m, halfway through each half period (time m period/2):
* pairs of first sample and value; R15 of the wake-up frame is sample 27
let samples = 82
compose steps_lat values 27 1 28 0 31 1 32 0 34 1 35 0 37 1 38 0 40 1 41 0 43 1 44 0 46 1 47 0 59 1 60 0 63 1 64 0 66 1 67 0 69 1 70 0 72 1 73 0 75 1 76 0 78 1 79 0
compose steps_trk values 11 1 25 0 47 1 57 0 79 1
compose steps_dv values 47 1 49 0 79 1 81 0
compose steps_nen values 28 33 32 49 35 41 38 45 41 47 44 45 47 0
compose steps_pen values 60 33 64 49 67 41 70 45 73 47 76 45 79 0
compose steps_d values 47 55 79 9

let errors = 0
let code = -1
let expected_moves = vector(21) * 0
let previous = vector(21) * 0
let m = 1
while m le samples
  let index = mean(time le m * half) * length(time) - 1
  let output = 0

  foreach node lat trk dv
    let steps = steps_$node
    let want = 0
    let pair = 0
    while pair lt length(steps)
      if steps[pair] le m
        let want = steps[pair + 1]
      end
      let pair = pair + 2
    end
    if (v($node)[index] gt threshold) ne want
      let errors = errors + 1
    end
    if want ne previous[output]
      let expected_moves[output] = expected_moves[output] + 1
      let previous[output] = want
    end
    let output = output + 1
  end

  foreach bus pen nen d
    let steps = steps_$bus
    let value = 0
    let pair = 0
    while pair lt length(steps)
      if steps[pair] le m
        let value = steps[pair + 1]
      end
      let pair = pair + 2
    end
    foreach bit 0 1 2 3 4 5
      let want = floor(value / 2^$bit) % 2
      if (v($bus$bit)[index] gt threshold) ne want
        let errors = errors + 1
      end
      if want ne previous[output]
        let expected_moves[output] = expected_moves[output] + 1
        let previous[output] = want
      end
      let output = output + 1
    end
  end

  * the code read at the first DV
  if (code lt 0) & (v(dv)[index] gt threshold)
    let code = 0
    foreach bit 0 1 2 3 4 5
      let code = code + 2^$bit * (v(d$bit)[index] gt threshold)
    end
  end
  let m = m + 1
end

* a glitch shows as more crossings of mid-supply than the samples expect
let output = 0
foreach node lat trk dv pen0 pen1 pen2 pen3 pen4 pen5 nen0 nen1 nen2 nen3 nen4 nen5 d0 d1 d2 d3 d4 d5
  let level = v($node) gt threshold
  let points = length(level)
  let moves = mean(abs(level[1, points - 1] - level[0, points - 2])) * (points - 1)
  let errors = errors + abs(moves - expected_moves[output])
  let output = output + 1
end

if code lt 0
  let errors = errors + 1
end
echo "code = $&code"
echo "errors = $&errors"
.endc

.end

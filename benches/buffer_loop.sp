buffer loop gain: the held level's input buffer opened by double injection at the amplifier output
.csparam vddc={vdd}

* supplies and reference current from a pmos source on its own supply, as in the tia loop bench
vdd AVDD 0 {vdd}
vref VREF 0 {vdd}
iset RS 0 10u
xps RS RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xpo IREF RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
vpd PD 0 0

xbias AVDD 0 IREF PD VBN VBP VCN VCP IBT IBC IBH IBD bias
* the DAC's references and the TIA's bias held at mid-supply, so their mirrors stay in saturation
vvbn VBN 0 {vdd/2}
vvbp VBP 0 {vdd/2}
vibt IBT 0 {vdd/2}

* held level and DAC level, set per run; the hold capacitor is an ac short beside the pair's gates
vh VH 0 0.6
vdac VDAC 0 0.6

* the comparator as the top drives it: the opened buffer on INP, the DAC side's buffer on INN
xcmp AVDD 0 VB VDB LAT CMP CMPB IBC PD comparator
vlat LAT 0 0
cw_vhb VB 0 20f
cw_vdb VDB 0 20f
cw_cmp CMP 0 20f
* with LAT high and both inputs alike the latch rests at its balanced point, as a decision at
* balance starts

* the drawn pair: the held level's buffer opened between its amplifier output A and its feedback
* input B, the DAC side's buffer with its output on its feedback input
xbuf AVDD 0 VH VB A IBH VDAC VDB VDB IBD PD hold_buffer_pair
vx VB A dc 0 ac 0
ii 0 A dc 0 ac 0

.options method=gear reltol=1e-4
.control
* every figure starts from a sentinel that no loop gives; a miss stops the run
set worst = 999
set fmin = 1e12
set fmax = 0
set lowgain = 999
set misses = 0
foreach iref 4.5e-6 10e-6 11.2e-6
  alter iset dc=$iref
  foreach level 0.3 0.6 0.9
    alter vh dc=$level
    alter vdac dc=$level
    foreach lat 0 1
      if $lat = 1
        alter vlat dc=vddc
      else
        alter vlat dc=0
      end
      alter vx ac=1
      alter ii ac=0
      ac dec 40 100 3g
      set first = $curplot
      alter vx ac=0
      alter ii ac=1
      ac dec 40 100 3g
      set second = $curplot
      * i(vx) flows from B to A: B's side takes -i(vx), the amplifier's side 1 + i(vx)
      let tv = -{$first}.v(a)/{$first}.v(vb)
      let ti = -(1 + i(vx))/i(vx)
      let t = (tv*ti - 1)/(tv + ti + 2)
      let tdb = db(t)
      let tph = 180/pi*cph(t)
      * first and last crossings of 0 dB, each with its phase
      let fc1 = -1
      let fcl = -1
      let ph1 = -999
      let phl = -999
      meas ac fc1 when tdb=0 cross=1
      meas ac fcl when tdb=0 cross=last
      if (fc1 = -1) or (fcl = -1)
        echo "buffer_loop: no crossover at iref $iref, level $level, lat $lat"
        quit 1
      end
      meas ac ph1 find tph at=fc1
      meas ac phl find tph at=fcl
      if (ph1 = -999) or (phl = -999)
        echo "buffer_loop: no phase at the crossover, iref $iref, level $level, lat $lat"
        quit 1
      end
      let pm = 180 + min(ph1, phl)
      let dcgain = tdb[0]
      let fc1_mhz = fc1/1e6
      let fcl_mhz = fcl/1e6
      echo "iref $iref, level $level V, lat $lat: crossover $&fc1_mhz to $&fcl_mhz MHz, pm $&pm deg, loop gain at 100 Hz $&dcgain dB"
      if pm < $worst
        set worst = "$&pm"
      end
      if fc1 < $fmin
        set fmin = "$&fc1"
      end
      if fcl > $fmax
        set fmax = "$&fcl"
      end
      if dcgain < $lowgain
        set lowgain = "$&dcgain"
      end
      destroy $first
      destroy $second
    end
  end
end
let fmin_mhz = $fmin/1e6
let fmax_mhz = $fmax/1e6
echo "phase_margin_deg = $worst"
echo "crossover_min_mhz = $&fmin_mhz"
echo "crossover_max_mhz = $&fmax_mhz"
echo "loop_gain_db = $lowgain"
.endc
.end

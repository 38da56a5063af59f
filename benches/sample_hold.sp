sample and hold: tracking, pedestal, droop and input feedthrough over six frames after power-down
.param tc=390.625n tf={16*tc}
.param r9={9*tc} r14={14*tc}
.param t_release=4u
* span selects the input range, 0.6 or 0.3 V, and so the lsb of the figures
.param span=0.6
.csparam lsbc={span/64}
.param t_stop={7*tf + r9}
.csparam vddc={vdd}
.csparam tcc={tc}
.csparam tfc={tf}
.csparam r9c={r9}
.csparam r14c={r14}
.csparam treleasec={t_release}
.csparam tstopc={t_stop}

vdd AVDD 0 {vdd}
vdvdd DVDD 0 {vdd}

* track and power-down through kit inverters, as the controller drives them; each inverter is
* driven through 5 kOhm and 100 fF, a real source impedance (an inverter driven straight from an
* ideal source stalled the solver at ss with bcs passives)
* tracking from R9 to R14 of frames 1 to 6; TRK stays low through power-down
vtrkb TRKS 0 pwl(0 {vdd}
+ {1*tf+r9} {vdd} {1*tf+r9+2n} 0 {1*tf+r14} 0 {1*tf+r14+2n} {vdd}
+ {2*tf+r9} {vdd} {2*tf+r9+2n} 0 {2*tf+r14} 0 {2*tf+r14+2n} {vdd}
+ {3*tf+r9} {vdd} {3*tf+r9+2n} 0 {3*tf+r14} 0 {3*tf+r14+2n} {vdd}
+ {4*tf+r9} {vdd} {4*tf+r9+2n} 0 {4*tf+r14} 0 {4*tf+r14+2n} {vdd}
+ {5*tf+r9} {vdd} {5*tf+r9+2n} 0 {5*tf+r14} 0 {5*tf+r14+2n} {vdd}
+ {6*tf+r9} {vdd} {6*tf+r9+2n} 0 {6*tf+r14} 0 {6*tf+r14+2n} {vdd})
rtrk TRKS TRKB 5k
ctrk TRKB 0 100f
xtrk TRK TRKB DVDD 0 sg13g2_inv_1
vpdb PDS 0 pwl(0 0 {t_release} 0 {t_release+2n} {vdd})
rpd PDS PDB 5k
cpd PDB 0 100f
xpd PD PDB DVDD 0 sg13g2_inv_1
cw_trk TRK 0 20f
cw_pd PD 0 20f

* input from 10 kohm with 20 ns edges, changing at R0 of each frame:
* 0.3, 0.9, 0.3, 0.9, 0.9, 0.6 V in frames 1 to 6
vsrc SRC 0 pwl(0 0.6
+ {1*tf} 0.6 {1*tf+20n} 0.3
+ {2*tf} 0.3 {2*tf+20n} 0.9
+ {3*tf} 0.9 {3*tf+20n} 0.3
+ {4*tf} 0.3 {4*tf+20n} 0.9
+ {6*tf} 0.9 {6*tf+20n} 0.6)
rsrc SRC VIN 10k

xdut AVDD 0 VIN TRK VH PD sample_hold
* comparator input gates and the top-level wire
cgate VH 0 10f
cw_vh VH 0 20f

.options method=gear reltol=1e-4
.control
save v(vh) v(src) v(trk) i(vdd)
tran 1n $&tstopc 0 2n
let lsb = lsbc
let half = vddc/2

* a failed measure keeps its old value, so each starts from an impossible -1
let ipd = -1
meas tran ipd avg i(vdd) from=1u to=3.9u
if ipd = -1
  echo "sample_hold: no power-down current"
  quit 1
end
let pd_na = -ipd*1e9
echo "pd_current_na = $&pd_na"

let iact = -1
let t_last = 7*tfc
meas tran iact avg i(vdd) from=$&tfc to=$&t_last
if iact = -1
  echo "sample_hold: no supply current"
  quit 1
end
let supply = -iact*1e6
echo "supply_ua = $&supply"

* each hold k: held error against the source, pedestal at the hold edge, droop outside the
* input step window, and the step at R0 of the next frame
let track = 0
let pedestal = 0
let droop = 0
let feed = 0
let k = 1
while k <= 6
  let t_hold = -1
  meas tran t_hold when v(trk)=half fall=$&k
  let expected = k*tfc + r14c
  if t_hold < 0 or abs(t_hold - expected) > 10n
    echo "sample_hold: hold $&k at $&t_hold, schedule expects $&expected"
    quit 1
  end
  let t_after = t_hold + 100n
  let t_pre = (k + 1)*tfc - 5n
  let t_post = (k + 1)*tfc + 300n
  let t_end = (k + 1)*tfc + r9c - 5n
  let v_before = -1
  let v_source = -1
  let v_after = -1
  let v_pre = -1
  let v_post = -1
  let v_end = -1
  meas tran v_before find v(vh) at=$&t_hold
  meas tran v_source find v(src) at=$&t_hold
  meas tran v_after find v(vh) at=$&t_after
  meas tran v_pre find v(vh) at=$&t_pre
  meas tran v_post find v(vh) at=$&t_post
  meas tran v_end find v(vh) at=$&t_end
  if v_before < 0 or v_source < 0 or v_after < 0 or v_pre < 0 or v_post < 0 or v_end < 0
    echo "sample_hold: a level of hold $&k is missing"
    quit 1
  end
  let e_track = (v_before - v_source)/lsb
  let e_pedestal = (v_after - v_before)/lsb
  let e_droop = (v_pre - v_after + v_end - v_post)/lsb
  let e_feed = (v_post - v_pre)/lsb
  echo "hold $&k at $&v_source V: track $&e_track, pedestal $&e_pedestal, droop $&e_droop, step $&e_feed lsb"
  if abs(e_track) > track
    let track = abs(e_track)
  end
  if abs(e_pedestal) > pedestal
    let pedestal = abs(e_pedestal)
  end
  if abs(e_droop) > droop
    let droop = abs(e_droop)
  end
  if abs(e_feed) > feed
    let feed = abs(e_feed)
  end
  let k = k + 1
end
echo "track_error_lsb = $&track"
echo "pedestal_lsb = $&pedestal"
echo "droop_lsb = $&droop"
echo "feedthrough_lsb = $&feed"
.endc
.end

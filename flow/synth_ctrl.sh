#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/ctrl
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
ports="CLK PD CMP LAT TRK PEN0 PEN1 PEN2 PEN3 PEN4 PEN5 NEN0 NEN1 NEN2 NEN3 NEN4 NEN5 D0 D1 D2 D3 D4 D5 DV DVDD DVSS"

for tool in yosys python3 iverilog vvp; do
  command -v $tool > /dev/null || { echo "synth_ctrl: $tool not found" >&2; exit 1; }
done
[ -f "$liberty" ] || { echo "synth_ctrl: no Liberty at $liberty" >&2; exit 1; }

rm -rf "$out"
mkdir -p "$out"
cd "$root"

# abc hangs where TMPDIR is long
export TMPDIR=/tmp

# scan, delay, clock-gate and filler cells stay out; single drive strength keeps the netlist small
avoid=$(printf -- '-dont_use %s ' 'sg13g2_sdf*' 'sg13g2_*lgcp*' 'sg13g2_dlygate*' sg13g2_sighold \
  sg13g2_antennanp 'sg13g2_fill*' 'sg13g2_decap*' 'sg13g2_*_2' 'sg13g2_*_4' 'sg13g2_*_8' 'sg13g2_*_16')

yosys -q -l "$out/yosys.log" -p "
  read_liberty -lib $liberty
  read_slang rtl/sar_ctrl.sv --top sar_ctrl
  hierarchy -check -top sar_ctrl
  synth -top sar_ctrl -flatten
  dfflibmap -liberty $liberty $avoid
  opt
  abc -liberty $liberty $avoid
  opt_clean
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  insbuf -buf sg13g2_buf_1 A X
  opt_clean -purge
  check -assert -noinit
  tee -o $out/stat.txt stat -liberty $liberty
  write_json $out/sar_ctrl.json
  write_verilog -noattr -noexpr $out/sar_ctrl.v
"

python3 flow/synth_spice.py "$out/sar_ctrl.json" "$cells/spice/sg13g2_stdcell.spice" \
  "$out/sar_ctrl.spice" "$out/sar_ctrl_cells.txt" --ports "$ports"

# the netlist must pass both logic benches on the kit's cell models
models="$cells/verilog/sg13g2_stdcell.v $cells/verilog/sg13g2_udp.v"
for bench in sar_ctrl_tb sar_ctrl_reset_tb; do
  iverilog -g2012 -Wno-timescale -o "$out/$bench.vvp" "benches/logic/$bench.sv" "$out/sar_ctrl.v" $models \
    > "$out/$bench.compile.log" 2>&1 || { echo "synth_ctrl: $bench does not compile on the netlist" >&2; exit 1; }
  vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1 || { echo "synth_ctrl: $bench stopped on the netlist" >&2; exit 1; }
done
bad=$(grep -hE "^(failures|unknown_outputs|reset_failures) = " "$out"/sar_ctrl*_tb.log | grep -vc " = 0$" || true)
figures=$(grep -hcE "^(failures|unknown_outputs|reset_failures) = " "$out"/sar_ctrl*_tb.log | paste -sd+ | bc)
if [ "$bad" != 0 ] || [ "$figures" != 3 ]; then
  grep -h "" "$out"/sar_ctrl*_tb.log >&2
  echo "synth_ctrl: the netlist fails the logic benches" >&2
  exit 1
fi

# the netlist on the kit's cell models inside the wrapper that the whole-channel benches load
# through d_cosim; the kit's models are taken as they are, so only their own lines may warn
iverilog -g2012 -Wall -Wno-timescale -s sar_ctrl_cosim -o "$out/sar_ctrl_cosim.vvp" \
  benches/logic/sar_ctrl_cosim.sv "$out/sar_ctrl.v" $models > "$out/sar_ctrl_cosim.compile.log" 2>&1 \
  || { cat "$out/sar_ctrl_cosim.compile.log" >&2; echo "synth_ctrl: the co-simulated netlist does not compile" >&2; exit 1; }
if grep -v "^$cells/verilog/" "$out/sar_ctrl_cosim.compile.log" >&2; then
  echo "synth_ctrl: the co-simulated netlist compiles with warnings" >&2
  exit 1
fi
# d_cosim drives the ports of the one top module
roots=$(grep -c '^S_[0-9a-fx]* \.scope module, "[^"]*" "[^"]*" [0-9]* [0-9]*;$' "$out/sar_ctrl_cosim.vvp" || true)
if [ ! -s "$out/sar_ctrl_cosim.vvp" ] || [ "$roots" != 1 ] \
  || ! grep -q '\.scope module, "sar_ctrl_cosim" "sar_ctrl_cosim"' "$out/sar_ctrl_cosim.vvp"; then
  echo "synth_ctrl: $out/sar_ctrl_cosim.vvp has not sar_ctrl_cosim as its one top module" >&2
  exit 1
fi

cat "$out/sar_ctrl_cells.txt"

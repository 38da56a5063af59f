#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/logic

fail() {
  echo "logic: $*" >&2
  exit 1
}

for tool in iverilog vvp; do
  command -v $tool > /dev/null || fail "$tool not found"
done

rm -rf "$out"
mkdir -p "$out"
cd "$root"

# bench, then the figures it must print
run_bench() {
  local name=$1
  shift
  iverilog -g2012 -Wall -Wno-timescale -o "$out/$name.vvp" "benches/logic/$name.sv" rtl/sar_ctrl.sv \
    > "$out/$name.compile.log" 2>&1 || fail "$name does not compile (see $out/$name.compile.log)"
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 || fail "$name stopped (see $out/$name.log)"
  local line
  while IFS= read -r line; do
    case $line in
      "miss: "*) echo "$name: ${line#miss: }" >&2 ;;
      *)
        local known=0 figure
        for figure in "$@"; do
          [[ $line =~ ^$figure\ =\ [0-9]+$ ]] && known=1
        done
        [ $known = 1 ] || fail "$name printed a line not understood: $line"
        ;;
    esac
  done < "$out/$name.log"
  for figure in "$@"; do
    [ "$(grep -c "^$figure = " "$out/$name.log")" = 1 ] || fail "$name printed no single $figure"
  done
}

value() {
  sed -n "s/^$2 = \([0-9]*\)$/\1/p" "$out/$1.log"
}

run_bench sar_ctrl_tb failures
run_bench sar_ctrl_reset_tb unknown_outputs reset_failures

echo "failures = $(( $(value sar_ctrl_tb failures) + $(value sar_ctrl_reset_tb reset_failures) ))"
echo "unknown_outputs = $(value sar_ctrl_reset_tb unknown_outputs)"

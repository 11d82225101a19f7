#!/usr/bin/env bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# name of the testbench, and the figure that it must print once
benches=(sequencer_tb:failures sequencer_reset_tb:unknown_outputs)

for bench in "${benches[@]}"; do
  top=${bench%%:*}
  figure=${bench##*:}
  rm -f "$out/$top.vvp" "$out/$top.log"
  iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" rtl/sequencer.sv "rtl/tb/$top.sv"

  # the testbenches stop themselves by clock count; the wall-clock limit only guards a hang
  if ! timeout 120 vvp -n "$out/$top.vvp" > "$out/$top.log" 2>&1; then
    cat "$out/$top.log" >&2
    echo "$top: simulation failed" >&2
    exit 1
  fi

  lines=$(grep -E "^$figure = [0-9]+$" "$out/$top.log" || true)
  if [ "$(printf '%s' "$lines" | grep -c .)" != 1 ]; then
    cat "$out/$top.log" >&2
    echo "$top: no single $figure line" >&2
    exit 1
  fi
  grep -v -E "^[a-z_]+ = " "$out/$top.log" >&2 || true
  echo "$lines"
done

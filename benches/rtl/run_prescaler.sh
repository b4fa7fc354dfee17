#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/rtl_prescaler}
mkdir -p "$out"

for tool in iverilog vvp; do
  if ! command -v "$tool" > /dev/null; then
    echo "run_prescaler: $tool not found" >&2
    exit 1
  fi
done

iverilog -g2012 -s prescaler_tb -o "$out/prescaler_tb.vvp" "$root/rtl/prescaler.sv" "$root/benches/rtl/prescaler_tb.sv"
vvp -n "$out/prescaler_tb.vvp" | tee "$out/prescaler_tb.log"

if ! grep -Eq '^prescaler_failures = [0-9]+$' "$out/prescaler_tb.log"; then
  echo "run_prescaler: no prescaler_failures line" >&2
  exit 1
fi

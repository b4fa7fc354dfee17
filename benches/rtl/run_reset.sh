#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/rtl_reset}
mkdir -p "$out"

for tool in iverilog vvp; do
  if ! command -v "$tool" > /dev/null; then
    echo "run_reset: $tool not found" >&2
    exit 1
  fi
done

iverilog -g2012 -s reset_tb -o "$out/reset_tb.vvp" "$root"/rtl/*.sv "$root/benches/rtl/reset_tb.sv"
vvp -n "$out/reset_tb.vvp" | tee "$out/reset_tb.log"

if ! grep -Eq '^unknown_outputs = [0-9]+$' "$out/reset_tb.log"; then
  echo "run_reset: no unknown_outputs line" >&2
  exit 1
fi

#!/usr/bin/env bash
# usage: run_icarus.sh TOP FIGURE SOURCE...
set -euo pipefail

top=$1 figure=$2
shift 2
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/$top}
mkdir -p "$out"

for tool in iverilog vvp; do
  if ! command -v "$tool" > /dev/null; then
    echo "run_icarus: $tool not found" >&2
    exit 1
  fi
done

iverilog -g2012 -s "$top" -o "$out/$top.vvp" "$@"
vvp -n "$out/$top.vvp" | tee "$out/$top.log"

if ! grep -Eq "^$figure = [0-9]+\$" "$out/$top.log"; then
  echo "run_icarus: $top printed no $figure line" >&2
  exit 1
fi

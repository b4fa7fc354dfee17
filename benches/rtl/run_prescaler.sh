#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
exec bash "$root/benches/rtl/run_icarus.sh" prescaler_tb prescaler_failures "$root/rtl/prescaler.sv" "$root/benches/rtl/prescaler_tb.sv"

#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
exec bash "$root/benches/rtl/run_icarus.sh" reset_tb unknown_outputs "$root"/rtl/*.sv "$root/benches/rtl/reset_tb.sv"

#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
cd "$root"

build="${1:?usage: build_bench.sh BUILD_DIR}"
mkdir -p "$build"
build="$(cd "$build" && pwd)"

for tool in verilator g++ make; do
  command -v "$tool" >/dev/null || { echo "build_bench: $tool is not installed" >&2; exit 1; }
done

# One thread, and -O2 without -march=native, which gcc 12 miscompiles.
verilator --cc --exe --build --no-timing -O2 --build-jobs 1 \
  -CFLAGS "-O2 -std=c++17" -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
  --top-module trim_core -Mdir "$build/obj" -o trim_bench \
  rtl/*.sv benches/rtl/trim_bench.cpp >"$build/build.log" 2>&1 \
  || { tail -n 30 "$build/build.log" >&2; echo "build_bench: build failed" >&2; exit 1; }
[[ -x "$build/obj/trim_bench" ]] || { echo "build_bench: no binary in $build/obj" >&2; exit 1; }
echo "$build/obj/trim_bench"

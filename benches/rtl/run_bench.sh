#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
cd "$root"

build="${SIGNOFF_DIR:-build/rtl_bench}"
mkdir -p "$build"
build="$(cd "$build" && pwd)"
cases=tests/cases
corners=(typical slow_cold fast_hot synthetic mismatch_low mismatch_mid mismatch_high)
for corner in "${corners[@]}"; do rm -f "$build/$corner.log" "$build/$corner.exit"; done
started=$SECONDS

for corner in "${corners[@]}"; do
  [[ -s "$cases/trim_table_$corner.txt" ]] || { echo "rtl_bench: $cases/trim_table_$corner.txt is missing" >&2; exit 1; }
done

# BUILD
bench=$(bash benches/rtl/build_bench.sh "$build")

for corner in "${corners[@]}"; do
  "$bench" --check-table --table "$cases/trim_table_$corner.txt" >/dev/null || exit 1
done

# CHECKER SELF-TEST
"$bench" --selftest >"$build/selftest.log" 2>&1 || true
if ! grep -q '^selftest_failures = ' "$build/selftest.log"; then
  cat "$build/selftest.log" >&2
  echo "rtl_bench: the checker self-test printed no result" >&2
  exit 1
fi
selftest_failures=$(sed -n 's/^selftest_failures = //p' "$build/selftest.log")
grep ' result=fail' "$build/selftest.log" || true
echo "checker self-test: $selftest_failures failures"

# RUNS
# Six runs at a time, each on one table with its resonator errors; every run ends with a
# summary line. signoff starts the logic benches after its analog runs, beside the flow's two
# cores only, so the runs would otherwise set the tail of CI. The mismatch tables are swept in 50 ppm steps, so the crossing falls at many
# places between two fine codes.
runs=(
  "typical sweep,unreachable,boundary,control,selfcheck -1000:1000:100"
  "slow_cold sweep,unreachable,boundary,control -1000:1000:100"
  "fast_hot sweep,unreachable,boundary,control -1000:1000:100"
  "synthetic sweep,ends,steps -1000:1000:100"
  "mismatch_low sweep -1000:1000:50"
  "mismatch_mid sweep -1000:1000:50"
  "mismatch_high sweep -1000:1000:50"
)
run_one() {
  local corner=$1 groups=$2 errors=$3 code=0
  "$bench" --table "$cases/trim_table_$corner.txt" --label "$corner" --cases "$groups" --errors "$errors" \
    >"$build/$corner.log" 2>&1 || code=$?
  echo "$code" >"$build/$corner.exit"
}
pids=()
for run in "${runs[@]}"; do
  read -r corner groups errors <<<"$run"
  if (( ${#pids[@]} == 6 )); then
    wait "${pids[0]}"
    pids=("${pids[@]:1}")
  fi
  run_one "$corner" "$groups" "$errors" &
  pids+=($!)
done
for pid in "${pids[@]}"; do wait "$pid"; done

failures=$selftest_failures
failing=()
(( selftest_failures == 0 )) || failing+=("checker_selftest")
for run in "${runs[@]}"; do
  read -r corner groups _ <<<"$run"
  log="$build/$corner.log"
  summary=$(grep "^summary $corner " "$log" || true)
  if [[ "$(cat "$build/$corner.exit")" != 0 || -z "$summary" ]]; then
    tail -n 20 "$log" >&2
    echo "rtl_bench: the run on $corner crashed or printed no summary" >&2
    exit 1
  fi
  grep -E '^(case|selfcheck) ' "$log"
  counted=$(grep -c '^case ' "$log" || true)
  failed=$(grep -c '^case .* result=fail' "$log" || true)
  if [[ "$summary" != "summary $corner cases=$counted failures=$failed" ]]; then
    echo "rtl_bench: $corner printed $counted cases and $failed failures against '$summary'" >&2
    exit 1
  fi
  failures=$(( failures + failed ))
  while read -r name; do failing+=("$name"); done < <(sed -n 's/^case \([^ ]*\) .*result=fail.*/\1/p' "$log")

  # The deliberately wrong expectation must be seen to fail
  if [[ "$groups" == *selfcheck* ]]; then
    if grep -q '^selfcheck .* result=fail' "$log"; then
      echo "selfcheck: the deliberately wrong expectation failed, as it must"
    else
      failures=$(( failures + 1 ))
      failing+=("$corner/selfcheck_not_failed")
    fi
  fi
done

# PRESCALER
if [[ -f benches/rtl/run_prescaler.sh ]]; then
  prescaler_log="$build/prescaler.log"
  if ! bash benches/rtl/run_prescaler.sh >"$prescaler_log" 2>&1; then
    cat "$prescaler_log" >&2
    echo "rtl_bench: the prescaler bench did not run" >&2
    exit 1
  fi
  prescaler=$(sed -n 's/^prescaler_failures = \([0-9][0-9]*\)$/\1/p' "$prescaler_log")
  [[ -n "$prescaler" ]] || { cat "$prescaler_log" >&2; echo "rtl_bench: no prescaler_failures line" >&2; exit 1; }
  echo "prescaler_failures = $prescaler"
  failures=$(( failures + prescaler ))
  (( prescaler == 0 )) || failing+=("prescaler")
else
  echo "prescaler: benches/rtl/run_prescaler.sh is not in the tree, counted as a failure"
  failures=$(( failures + 1 ))
  failing+=("prescaler_bench_missing")
fi

echo "run time: $(( SECONDS - started )) s"
for name in "${failing[@]}"; do echo "failing: $name"; done
echo "failures = $failures"

#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done

# Yosys's abc hangs where TERM is unset and TMPDIR is long, so both are set here
scratch=$(mktemp -d /tmp/flow.XXXXXX)
trap 'rm -rf "$scratch"' EXIT
export TMPDIR=$scratch TERM=${TERM:-dumb}

# STOCK FLOW
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# FIGURES
python3 "$root/flow/flow_reports.py" "$work"
